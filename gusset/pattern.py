"""Matched unit orders"""

DUMMY = "X"


class PatternError(ValueError):
    pass


def _check_groups(groups):
    if not groups:
        raise PatternError("no groups given")
    for name, count in groups.items():
        if not isinstance(name, str) or not name:
            raise PatternError(f"group name {name!r} is not a non-empty string")
        if name == DUMMY:
            raise PatternError(f"group name {DUMMY!r} is kept for dummies")
        if isinstance(count, bool) or not isinstance(count, int):
            raise PatternError(f"group {name}: unit count {count!r} is not an integer")
        if count <= 0:
            raise PatternError(f"group {name}: unit count {count} must be positive")


def common_centroid(groups):
    """Palindromic row order: every group's centroid is the row centre.

    Half of each group is laid out in snake order (forward, then backward), and the
    half is mirrored, so two groups of four give A B B A A B B A and four groups of
    two give A B C D D C B A. A group with an odd count puts its odd unit in the
    middle, so at most one group may be odd.
    """
    _check_groups(groups)
    odd = [name for name in groups if groups[name] % 2]
    if len(odd) > 1:
        raise PatternError(f"groups {', '.join(odd)} have odd unit counts; "
                           "one row can centre at most one of them")
    half = _snake_half(groups)
    return half + odd + list(reversed(half))


def odd_pair(groups):
    """Palindromic order of the even parts, with the odd units of exactly two groups side by side
    in the middle.

    Every even group stays centred. The first odd group's middle unit sits half a pitch left of
    the centre and the second's half a pitch right, so a group of n units has its centroid
    0.5 / n pitch off the centre, and two single units sit one pitch apart.
    """
    _check_groups(groups)
    odd = [name for name in groups if groups[name] % 2]
    if len(odd) != 2:
        raise PatternError(f"an odd pair needs exactly two groups of odd unit count, not {len(odd)}"
                           + (f" ({', '.join(odd)})" if odd else ""))
    half = _snake_half(groups)
    return half + odd + list(reversed(half))


def _snake_half(groups):
    """Half of each group's even part, laid forward, then backward, and so on."""
    names = list(groups)
    remaining = {name: groups[name] // 2 for name in names}
    half = []
    forward = True
    while any(remaining.values()):
        order = names if forward else list(reversed(names))
        for name in order:
            if remaining[name]:
                half.append(name)
                remaining[name] -= 1
        forward = not forward
    return half


def check_order(order, groups):
    """An explicit row order, refused unless it holds exactly each group's unit count and has
    dummies only at its ends; returns it as a list."""
    _check_groups(groups)
    if isinstance(order, str) or not isinstance(order, (list, tuple)):
        raise PatternError(f"order {order!r} is not a list of group names")
    shown = " ".join(map(str, order))
    unknown = sorted({repr(name) for name in order if not isinstance(name, str)
                      or name != DUMMY and name not in groups})
    if unknown:
        raise PatternError(f"order {shown} names no group {', '.join(unknown)}; "
                           f"it may hold {', '.join(groups)} and {DUMMY} for a dummy")
    for name, count in groups.items():
        found = sum(1 for slot in order if slot == name)
        if found != count:
            raise PatternError(f"order {shown} holds {found} units of {name}, not {count}")
    units = [slot for slot, name in enumerate(order) if name != DUMMY]
    inner = [slot for slot in range(units[0], units[-1] + 1) if order[slot] == DUMMY]
    if inner:
        raise PatternError(f"order {shown} has a dummy in slot {inner[0]}; dummies go at the ends only")
    return list(order)


def interdigitated(groups):
    """Round-robin row order (A B A B ...), for arrays whose pitch sets the match."""
    _check_groups(groups)
    remaining = dict(groups)
    order = []
    while any(remaining.values()):
        for name in groups:
            if remaining[name]:
                order.append(name)
                remaining[name] -= 1
    return order


def with_dummies(order, count=1):
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise PatternError(f"dummy count {count!r} must be a non-negative integer")
    return [DUMMY] * count + list(order) + [DUMMY] * count


def centroids(order, pitch=1):
    """Centroid of every group, in units of pitch from the first slot."""
    if pitch <= 0:
        raise PatternError(f"pitch {pitch} must be positive")
    sums = {}
    counts = {}
    for slot, name in enumerate(order):
        if name == DUMMY:
            continue
        sums[name] = sums.get(name, 0) + slot * pitch
        counts[name] = counts.get(name, 0) + 1
    return {name: sums[name] / counts[name] for name in sums}


def row_centre(order, pitch=1):
    return (len(order) - 1) * pitch / 2


def centroid(order, group, pitch=1):
    found = centroids(order, pitch)
    if group not in found:
        raise PatternError(f"group {group!r} is not in the order {' '.join(order)}")
    return found[group]


def slots(order, group):
    if group not in order or group == DUMMY and DUMMY not in order:
        raise PatternError(f"group {group!r} is not in the order {' '.join(order)}")
    return [slot for slot, name in enumerate(order) if name == group]
