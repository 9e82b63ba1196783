"""Common-centroid MIM capacitor array"""

from dataclasses import dataclass, field

import klayout.db as db

from gusset import device, pattern, tech
from gusset.circuit import Circuit
from gusset.draw import box, label, metal, pad_size, via_array, via_stack
from gusset.primitives.generated import Generated, GeneratorError

PCELL = "cmim"
COMMON = "COM"
BULK = "VSS"
RESERVED = {COMMON, BULK, pattern.DUMMY}
KEYWORDS = ("units", "w", "l", "rows")
PIN_METAL = "Metal4"
TRACK_METAL = "Metal3"

# the correlator's C_h (8u x 8u a side) as four 4u units, and two other sizes
SIZES = {
    "cmim_hold": {"units": 4, "w": "4u", "l": "4u", "rows": 2},
    "cmim_x2": {"units": 2, "w": "8u", "l": "8u", "rows": 2},
    "cmim_x8": {"units": 8, "w": "3u", "l": "3u", "rows": 4},
}

# The top-plate tab is TM1.a wide and must land on the PCell's top plate, which is narrower
# than that on units under 2.5u (1.26 um at 2u).
SIDE_MIN = 2.5

# Metal5 plates over 10 um with a run over 10 um need Mn.f, so every gap gets it
PLATE_GAP = tech.rule("Mn.f")


class ArrayError(GeneratorError):
    pass


@dataclass
class ArraySpec:
    """Groups of cmim units in a grid, ring of dummies around it."""
    name: str
    units: dict                     # group -> unit count
    w: str
    l: str
    rows: int
    columns: int
    grid: list = field(default_factory=list)   # rows of group names, bottom row first

    def params(self):
        return {"w": self.w, "l": self.l}

    def ports(self):
        return list(self.units) + [COMMON, BULK]

    def dummies(self):
        return 2 * (self.rows + self.columns) + 4


def _count(name, group, count):
    if isinstance(count, bool) or not isinstance(count, int):
        raise ArrayError(f"{name}: unit count {count!r} of group {group} is not a whole number")
    if count <= 0:
        raise ArrayError(f"{name}: unit count {count} of group {group} must be positive")
    return count


def _groups(name, units):
    if isinstance(units, dict):
        groups = dict(units)
    else:
        groups = {"A": units, "B": units}
    if len(groups) != 2:
        raise ArrayError(f"{name}: a cmim array draws exactly two groups, not {len(groups)}")
    for group, count in groups.items():
        if not isinstance(group, str) or not group.isidentifier():
            raise ArrayError(f"{name}: group name {group!r} is not a usable net name")
        if group in RESERVED:
            raise ArrayError(f"{name}: group name {group!r} is kept; {', '.join(sorted(RESERVED))} "
                             "cannot name a group")
        _count(name, group, count)
    return groups


def _side(name, keyword, value):
    if not isinstance(value, str):
        raise ArrayError(f"{name}: give {keyword} as a string such as '4u', not {value!r}")
    try:
        side = device.to_um(value)
    except device.DeviceError as error:
        raise ArrayError(f"{name}: {error}") from None
    steps = side / (2 * tech.rule("grid"))
    if abs(steps - round(steps)) > 1e-6:
        raise ArrayError(f"{name}: {keyword} = {value} puts the unit centre off the "
                         f"{tech.rule('grid') * 1000:.0f} nm grid; use a multiple of 10 nm")
    if side < SIDE_MIN:
        raise ArrayError(f"{name}: {keyword} = {value} is under {SIDE_MIN} um, where the top-plate "
                         "tab no longer lands on the PCell's plate")
    return side


def _centred(grid, group):
    """True when the group's centroid is the grid centre, in whole half-pitches."""
    rows, columns = len(grid), len(grid[0])
    cells = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == group]
    return (sum(2 * row - (rows - 1) for row, _ in cells) == 0
            and sum(2 * column - (columns - 1) for _, column in cells) == 0)


def _checkerboard(names, rows, columns):
    return [[names[(row + column) % 2] for column in range(columns)] for row in range(rows)]


def _folded(order, rows, columns):
    """A palindromic order laid column by column, which makes the grid point-symmetric."""
    grid = [[None] * columns for _ in range(rows)]
    for index, group in enumerate(order):
        grid[index % rows][index // rows] = group
    return grid


def arrange(name, units, rows):
    """Group of every grid slot, each group centred in x and in y."""
    total = sum(units.values())
    if isinstance(rows, bool) or not isinstance(rows, int) or rows <= 0:
        raise ArrayError(f"{name}: rows = {rows!r} must be a positive whole number")
    if total % rows:
        raise ArrayError(f"{name}: {total} units do not fill {rows} rows")
    columns = total // rows
    if columns < 2:
        raise ArrayError(f"{name}: {total} units in {rows} rows leave one column; the group lines "
                         "cross between two columns, so use fewer rows")

    # try a checkerboard first, then the folded row order
    names = list(units)
    candidates = []
    if units[names[0]] == units[names[1]] and (rows + columns) % 2 == 0:
        candidates.append(_checkerboard(names, rows, columns))
    try:
        candidates.append(_folded(pattern.common_centroid(units), rows, columns))
    except pattern.PatternError:
        odd = [group for group, count in units.items() if count % 2]
        raise ArrayError(f"{name}: groups {', '.join(odd)} have odd unit counts; the grid can centre "
                         "at most one odd group, in its middle slot") from None
    for grid in candidates:
        if all(_centred(grid, group) for group in names):
            return grid, columns
    raise ArrayError(f"{name}: no arrangement of {units} in {rows} rows centres every group")


def _rows(name, units):
    """The squarest grid that centres every group."""
    total = sum(units.values())
    divisors = [rows for rows in range(1, total + 1) if total % rows == 0]
    divisors.sort(key=lambda rows: (abs(rows - total / rows), rows > total / rows))
    first_error = None
    for rows in divisors:
        try:
            arrange(name, units, rows)
        except ArrayError as error:
            first_error = first_error or error
            continue
        return rows
    raise first_error


def spec(name, **sizes):
    """An array of units per group (an int for A and B, or a dict of two groups), w x l each, in rows.

    Groups of unequal count are placed too, each still centred in x and in y; at most one
    group may have an odd count, and it takes the middle slot of an odd grid.
    """
    unknown = sorted(set(sizes) - set(KEYWORDS))
    if unknown:
        raise ArrayError(f"{name}: unknown size {', '.join(unknown)}; a cmim array takes "
                         f"{', '.join(KEYWORDS)}")
    missing = [keyword for keyword in ("units", "w", "l") if keyword not in sizes]
    if missing:
        raise ArrayError(f"{name}: no {', '.join(missing)} given")
    units = _groups(name, sizes["units"])
    width = _side(name, "w", sizes["w"])
    length = _side(name, "l", sizes["l"])
    if width * length > tech.rule("MIM.g"):
        raise ArrayError(f"{name}: a {width} x {length} um unit is over the {tech.rule('MIM.g'):g} um2 "
                         "that one MIM may cover (MIM.g)")
    rows = sizes.get("rows")
    if rows is None:
        rows = _rows(name, units)
    grid, columns = arrange(name, units, rows)
    return ArraySpec(name, units, sizes["w"], sizes["l"], rows, columns, grid)


def circuit(spec):
    """One instance a unit, group by group, and the dummies shorted to VSS."""
    result = Circuit(spec.name, spec.ports(), BULK)
    for group, count in spec.units.items():
        for index in range(count):
            result.add(f"{group}{index + 1}", PCELL, spec.params(), {"PLUS": group, "MINUS": COMMON},
                       device=group)
    for index in range(spec.dummies()):
        result.add(f"D{index + 1}", PCELL, spec.params(), {"PLUS": BULK, "MINUS": BULK},
                   device="dummy", dummy=True)
    result.currents = {net: 0.0 for net in result.nets()}
    result.check()
    return result


@dataclass
class Frame:
    """Where a unit's plates and its channel lie, in the unit's own coordinates (um)."""
    mim: object          # DBox of the MIM
    bottom: object       # DBox of the Metal5 plate
    top: object          # DBox of the TopMetal1 plate
    pitch_x: float
    pitch_y: float
    tab_bottom: float    # lowest edge of the top-plate tab, in the lower unit's coordinates
    island: object       # DBox of the Metal5 island, in the lower unit's coordinates


def frame(library, spec):
    cell = library.cell(PCELL, spec.params())
    terminals = device.find_terminals(library.layout, cell, PCELL)
    bottom = terminals["MINUS"][0]
    top = terminals["PLUS"][0]
    mim = db.DBox(0, 0, device.to_um(spec.w), device.to_um(spec.l))
    if top.width() < tech.rule("TM1.a"):
        raise ArrayError(f"{spec.name}: the PCell's top plate is {top.width():.2f} um wide, under the "
                         f"{tech.rule('TM1.a')} um tab")

    # space plates so that neighbouring top plates keep TM1.b
    gap_x = max(PLATE_GAP, tech.rule("TM1.b") - (bottom.right - top.right) - (top.left - bottom.left))
    pitch_x = tech.snap_up(bottom.width() + gap_x)

    # stack tab, TopVia1 and island above the lower unit, clear of its MIM and top plate
    tab_bottom = tech.snap_up(max(mim.top + tech.rule("MIM.e"), top.top + tech.rule("TM1.b")))
    via_bottom = tab_bottom + tech.rule("TV1.d")
    via_top = via_bottom + tech.rule("TV1.a")
    half = tech.rule("TV1.a") / 2 + tech.rule("TV1.c")
    centre = mim.center().x
    island = box(centre - half, via_bottom - tech.rule("TV1.c"), centre + half, via_top + tech.rule("TV1.c"))
    gap_y = island.top + tech.rule("Mn.e") - bottom.top
    pitch_y = tech.snap_up(bottom.height() + gap_y)
    return Frame(mim, bottom, top, pitch_x, pitch_y, tab_bottom, island)


def draw(layout, library, spec):
    """Place the grid and its dummy ring, bring every plate down to Metal4 and label the ports."""
    cell = layout.create_cell(spec.name)
    unit = frame(library, spec)
    rows, columns = spec.rows, spec.columns
    groups = list(spec.units)
    currents = circuit(spec).currents

    def origin(row, column):
        return column * unit.pitch_x, row * unit.pitch_y

    def centre(row, column):
        x, y = origin(row, column)
        return x + unit.mim.center().x, y + unit.mim.center().y

    def group_at(row, column):
        if 0 <= row < rows and 0 <= column < columns:
            return spec.grid[row][column]
        return pattern.DUMMY

    # place units, dummies in a ring one unit deep
    placed = {}
    units = {}
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            x, y = origin(row, column)
            placed[row, column] = library.place(cell, PCELL, spec.params(), x, y)
            units.setdefault(group_at(row, column), []).append(
                placed[row, column].instance.dbbox().center())

    # draw each unit's tab, TopVia1 and island in the channel below it
    tab_width = tech.rule("TM1.a")
    for (row, column) in placed:
        group = group_at(row, column)
        net = BULK if group == pattern.DUMMY else group
        x, y = origin(row, column)
        below = y - unit.pitch_y
        middle = x + unit.mim.center().x
        tab = box(middle - tab_width / 2, below + unit.tab_bottom, middle + tab_width / 2,
                  y + unit.top.bottom + tab_width / 2)
        metal(cell, "TopMetal1", tab)
        island = unit.island.moved(x, below)
        cut_reach = tech.rule("TV1.a") / 2 + tech.rule("TV1.d") + tech.rule("grid")
        via_array(cell, "TopVia1", box(tab.left, island.center().y - cut_reach, tab.right,
                                       island.center().y + cut_reach), tech.cut_count("TopVia1", currents[net]))
        metal(cell, "Metal5", island)

        # short a dummy's island to its own plate, and to the dummy below
        if group == pattern.DUMMY:
            foot = island.bottom
            if group_at(row - 1, column) == pattern.DUMMY and row > -1:
                foot = below + unit.bottom.top
            metal(cell, "Metal5", box(island.left, foot, island.right, y + unit.bottom.bottom))

    # join the dummies of the top and bottom rows on Metal5
    strap = pad_size("Via4")
    for row in (-1, rows):
        for column in range(-1, columns):
            x, y = origin(row, column)
            level = y + unit.mim.center().y
            metal(cell, "Metal5", box(x + unit.bottom.right, level - strap / 2,
                                      x + unit.pitch_x + unit.bottom.left, level + strap / 2))

    # find the gaps between columns, where the common lines run
    gap_width = unit.pitch_x - unit.bottom.width()
    gaps = [tech.snap(origin(0, column)[0] + unit.bottom.left - gap_width / 2) for column in range(columns + 1)]

    # place a spine outside each dummy column, the first group's on the left
    track_width = max(tech.wire_width(TRACK_METAL, 0.0), pad_size("Via3"))
    first, second = groups
    spine_x = {first: tech.snap(origin(0, -1)[0] + unit.bottom.left - gap_width - track_width / 2),
               second: tech.snap(origin(0, columns)[0] + unit.bottom.right + gap_width + track_width / 2)}
    reach = {first: (spine_x[first] - track_width / 2, centre(0, columns - 1)[0] + track_width / 2),
             second: (centre(0, 0)[0] - track_width / 2, spine_x[second] + track_width / 2)}

    # The two lines of a channel swap tracks at the middle gap, so that each group runs as long
    # beside the lower plates as the other. The line that dips to Metal2 there alternates by channel.
    twist = gaps[columns // 2]
    jumper_width = max(tech.wire_width("Metal2", 0.0), pad_size("Via2"))
    offset = tech.snap_up(track_width / 2 + pad_size("Via2") / 2 + tech.rule("Mn.e"))
    # Stubs take the width of their via pads, so that no notch under Mn.b opens between two pads
    stub_width = max(tech.wire_width(PIN_METAL, 0.0), pad_size("Via4"), pad_size("Via3"))
    levels = {group: [] for group in groups}
    for row in range(rows):
        below = origin(row - 1, 0)[1]
        upper = below + unit.island.center().y
        lower = tech.snap(below + (unit.bottom.top + unit.island.bottom) / 2)
        jumper = groups[row % 2]
        straight = groups[1 - row % 2]
        sides = {straight: (lower, upper), jumper: (upper, lower)}

        # draw the straight line, which jogs up on Metal3
        left, right = reach[straight]
        metal(cell, TRACK_METAL, box(left, lower - track_width / 2, twist + track_width / 2, lower + track_width / 2))
        metal(cell, TRACK_METAL, box(twist - track_width / 2, lower - track_width / 2,
                                     twist + track_width / 2, upper + track_width / 2))
        metal(cell, TRACK_METAL, box(twist - track_width / 2, upper - track_width / 2, right, upper + track_width / 2))

        # draw the jumper, which passes under it on Metal2
        left, right = reach[jumper]
        metal(cell, TRACK_METAL, box(left, upper - track_width / 2, twist - offset + track_width / 2,
                                     upper + track_width / 2))
        via_stack(cell, twist - offset, upper, "Metal2", TRACK_METAL, currents[jumper])
        metal(cell, "Metal2", box(twist - offset - jumper_width / 2, lower - jumper_width / 2,
                                  twist - offset + jumper_width / 2, upper + jumper_width / 2))
        metal(cell, "Metal2", box(twist - offset - jumper_width / 2, lower - jumper_width / 2,
                                  twist + offset + jumper_width / 2, lower + jumper_width / 2))
        via_stack(cell, twist + offset, lower, "Metal2", TRACK_METAL, currents[jumper])
        metal(cell, TRACK_METAL, box(twist + offset - track_width / 2, lower - track_width / 2, right,
                                     lower + track_width / 2))

        # join each line to its spine
        for group in groups:
            height = sides[group][spine_x[group] > twist]
            levels[group].append(height)
            via_stack(cell, spine_x[group], height, TRACK_METAL, PIN_METAL, currents[group])

        # drop each island to its group's line
        for column in range(columns):
            group = spec.grid[row][column]
            middle = centre(row, column)[0]
            height = sides[group][middle > twist]
            via_stack(cell, middle, upper, PIN_METAL, "Metal5", currents[group])
            if height != upper:
                metal(cell, PIN_METAL, box(middle - stub_width / 2, height, middle + stub_width / 2, upper))
            via_stack(cell, middle, height, TRACK_METAL, PIN_METAL, currents[group])

    # run the spines
    spines = {}
    for group in groups:
        x = spine_x[group]
        spines[group] = box(x - track_width / 2, min(levels[group]) - track_width / 2,
                            x + track_width / 2, max(levels[group]) + track_width / 2)
        metal(cell, PIN_METAL, spines[group])

    # tie every active bottom plate to the common lines on both sides
    line_width = max(tech.wire_width(PIN_METAL, currents[COMMON]), pad_size("Via4"))
    margin = (unit.mim.left - unit.bottom.left) / 2
    for row in range(rows):
        for column in range(columns):
            x, y = origin(row, column)
            level = y + unit.mim.center().y
            for pad_x, gap_x in ((x + unit.bottom.left + margin, gaps[column]),
                                 (x + unit.bottom.right - margin, gaps[column + 1])):
                via_stack(cell, pad_x, level, PIN_METAL, "Metal5", currents[COMMON])
                metal(cell, PIN_METAL, box(pad_x, level - stub_width / 2, gap_x, level + stub_width / 2))

    # run common lines down to a bus under the bottom dummy row
    bus_top = origin(-2, 0)[1] + unit.bottom.top
    bus = box(gaps[0] - line_width / 2, bus_top - line_width, gaps[-1] + line_width / 2, bus_top)
    metal(cell, PIN_METAL, bus)
    line_top = centre(rows - 1, 0)[1] + stub_width / 2
    for gap_x in gaps:
        metal(cell, PIN_METAL, box(gap_x - line_width / 2, bus.bottom, gap_x + line_width / 2, line_top))

    # bring the dummy ring down at the top row's middle strap
    middle_x = gaps[columns // 2]
    middle_y = centre(rows, 0)[1]
    via_stack(cell, middle_x, middle_y, PIN_METAL, "Metal5", currents[BULK])
    half = pad_size("Via4") / 2
    bulk_pad = box(middle_x - half, middle_y - half, middle_x + half, middle_y + half)

    # label the ports
    pins = {group: (PIN_METAL, spines[group]) for group in groups}
    pins[COMMON] = (PIN_METAL, bus)
    pins[BULK] = (PIN_METAL, bulk_pad)
    for net, (metal_name, pin_box) in pins.items():
        label(cell, metal_name, net, pin_box.center().x, pin_box.center().y, pin_box)
    return Generated(cell, pins, units, [])
