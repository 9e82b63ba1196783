"""Common-centroid MIM capacitor array"""

from dataclasses import dataclass, field

import klayout.db as db

from gusset import device, pattern, tech
from gusset.circuit import Circuit
from gusset.draw import box, label, metal, pad_size, via_array, via_stack
from gusset.primitives.generated import Generated, GeneratorError
from gusset.primitives.hbt_row import most_cuts

PCELL = "cmim"
COMMON = "COM"
BULK = "VSS"
RESERVED = {COMMON, BULK, pattern.DUMMY}
KEYWORDS = ("units", "w", "l", "rows")
PIN_METAL = "Metal4"
TRACK_METAL = "Metal3"
GROUP_COUNTS = (2, 4)

# Four groups of equal count tile this Latin square, bottom row first. Each group then holds one
# corner, two edge slots and one inner slot of every 4 x 4 block, one slot in every row and
# column, and its centroid is the block centre.
LATIN = [[0, 3, 2, 1],
         [1, 2, 3, 0],
         [2, 1, 0, 3],
         [3, 0, 1, 2]]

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
    if len(groups) not in GROUP_COUNTS:
        raise ArrayError(f"{name}: a cmim array draws two or four groups, not {len(groups)}")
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


def _centred(grid, group, count):
    """True when the grid holds count units of the group and their centroid is the grid centre,
    in whole half-pitches."""
    rows, columns = len(grid), len(grid[0])
    cells = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == group]
    return (len(cells) == count
            and sum(2 * row - (rows - 1) for row, _ in cells) == 0
            and sum(2 * column - (columns - 1) for _, column in cells) == 0)


def _checkerboard(names, rows, columns):
    return [[names[(row + column) % 2] for column in range(columns)] for row in range(rows)]


def _latin(names, rows, columns):
    return [[names[LATIN[row % 4][column % 4]] for column in range(columns)] for row in range(rows)]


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

    # try a checkerboard or the Latin square first, then the folded row order
    names = list(units)
    alike = len(set(units.values())) == 1
    candidates = []
    if len(names) == 2 and alike and (rows + columns) % 2 == 0:
        candidates.append(_checkerboard(names, rows, columns))
    if len(names) == 4 and alike and rows % 4 == 0 and columns % 4 == 0:
        candidates.append(_latin(names, rows, columns))
    try:
        candidates.append(_folded(pattern.common_centroid(units), rows, columns))
    except pattern.PatternError:
        odd = [group for group, count in units.items() if count % 2]
        raise ArrayError(f"{name}: groups {', '.join(odd)} have odd unit counts; the grid can centre "
                         "at most one odd group, in its middle slot") from None
    for grid in candidates:
        if all(_centred(grid, group, count) for group, count in units.items()):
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
    """An array of units per group (an int for A and B, or a dict of two or four groups), w x l
    each, in rows.

    Groups of unequal count are placed too, each still centred in x and in y; at most one
    group may have an odd count, and it takes the middle slot of an odd grid. Four groups of
    equal count in a grid of 4 x 4 blocks tile the Latin square LATIN.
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

    # dummies are D1, D2 and so on, unless a group (such as one named D) already holds those names
    taken = {instance.name for instance in result.instances}
    prefix = next(prefix for prefix in ("D", "DUMMY", "DUMMY_")
                  if not any(f"{prefix}{index + 1}" in taken for index in range(spec.dummies())))
    for index in range(spec.dummies()):
        result.add(f"{prefix}{index + 1}", PCELL, spec.params(), {"PLUS": BULK, "MINUS": BULK},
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

    def origin(self, row, column):
        return column * self.pitch_x, row * self.pitch_y

    def centre(self, row, column):
        x, y = self.origin(row, column)
        return x + self.mim.center().x, y + self.mim.center().y


def _track_width():
    return max(tech.wire_width(TRACK_METAL, 0.0), pad_size("Via3"))


def _track_pitch():
    return tech.snap_up(_track_width() + tech.rule("Mn.e"))


def _stub_width():
    """Metal4 stubs take the width of their via pads, so that no notch under Mn.b opens between two pads."""
    return max(tech.wire_width(PIN_METAL, 0.0), pad_size("Via4"), pad_size("Via3"))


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
    if len(spec.units) == 4:
        # raise the island until three more tracks fit under its centre, clear of the lower plate
        lowest = bottom.top + _track_width() / 2 + 3 * _track_pitch()
        tab_bottom = max(tab_bottom, tech.snap_up(lowest - tech.rule("TV1.a") / 2 - tech.rule("TV1.d")))
    via_bottom = tab_bottom + tech.rule("TV1.d")
    via_top = via_bottom + tech.rule("TV1.a")
    half = tech.rule("TV1.a") / 2 + tech.rule("TV1.c")
    centre = mim.center().x
    island = box(centre - half, via_bottom - tech.rule("TV1.c"), centre + half, via_top + tech.rule("TV1.c"))
    gap_y = island.top + tech.rule("Mn.e") - bottom.top
    pitch_y = tech.snap_up(bottom.height() + gap_y)
    return Frame(mim, bottom, top, pitch_x, pitch_y, tab_bottom, island)


def _top_plate_down(cell, tab, island_y, count, island=None):
    """A TopMetal1 tab with TopVia1 cuts across it at island_y, and the Metal5 island under them;
    an island not given is the cuts' outline with its enclosure. Returns the island."""
    cut_reach = tech.rule("TV1.a") / 2 + tech.rule("TV1.d") + tech.rule("grid")
    metal(cell, "TopMetal1", tab)
    cuts = via_array(cell, "TopVia1", box(tab.left, island_y - cut_reach, tab.right, island_y + cut_reach), count)
    if island is None:
        outline = db.DBox()
        for cut in cuts:
            outline += cut
        enclosure = tech.rule("TV1.c")
        island = box(outline.left - enclosure, outline.bottom - enclosure, outline.right + enclosure,
                     outline.top + enclosure)
    metal(cell, "Metal5", island)
    return island


def draw(layout, library, spec):
    """Place the grid and its dummy ring, bring every plate down to Metal4 and label the ports."""
    cell = layout.create_cell(spec.name)
    unit = frame(library, spec)
    rows, columns = spec.rows, spec.columns
    groups = list(spec.units)
    currents = circuit(spec).currents

    def group_at(row, column):
        if 0 <= row < rows and 0 <= column < columns:
            return spec.grid[row][column]
        return pattern.DUMMY

    # place units, dummies in a ring one unit deep
    placed = {}
    units = {}
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            x, y = unit.origin(row, column)
            placed[row, column] = library.place(cell, PCELL, spec.params(), x, y)
            units.setdefault(group_at(row, column), []).append(
                placed[row, column].instance.dbbox().center())

    # draw each unit's tab, TopVia1 and island in the channel below it
    tab_width = tech.rule("TM1.a")
    for (row, column) in placed:
        group = group_at(row, column)
        net = BULK if group == pattern.DUMMY else group
        x, y = unit.origin(row, column)
        below = y - unit.pitch_y
        middle = x + unit.mim.center().x
        tab = box(middle - tab_width / 2, below + unit.tab_bottom, middle + tab_width / 2,
                  y + unit.top.bottom + tab_width / 2)
        island = unit.island.moved(x, below)
        _top_plate_down(cell, tab, island.center().y, tech.cut_count("TopVia1", currents[net]), island)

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
            x, y = unit.origin(row, column)
            level = y + unit.mim.center().y
            metal(cell, "Metal5", box(x + unit.bottom.right, level - strap / 2,
                                      x + unit.pitch_x + unit.bottom.left, level + strap / 2))

    # find the gaps between columns, where the common lines run
    gap_width = unit.pitch_x - unit.bottom.width()
    gaps = [tech.snap(unit.origin(0, column)[0] + unit.bottom.left - gap_width / 2) for column in range(columns + 1)]

    # bring every island to its group's spine
    if len(groups) == 2:
        spines = _two_lines(cell, spec, unit, gaps, currents)
    else:
        spines = _four_lines(cell, spec, unit, gaps, currents)
    stub_width = _stub_width()

    # tie every active bottom plate to the common lines on both sides
    line_width = max(tech.wire_width(PIN_METAL, currents[COMMON]), pad_size("Via4"))
    margin = (unit.mim.left - unit.bottom.left) / 2
    for row in range(rows):
        for column in range(columns):
            x, y = unit.origin(row, column)
            level = y + unit.mim.center().y
            for pad_x, gap_x in ((x + unit.bottom.left + margin, gaps[column]),
                                 (x + unit.bottom.right - margin, gaps[column + 1])):
                via_stack(cell, pad_x, level, PIN_METAL, "Metal5", currents[COMMON])
                metal(cell, PIN_METAL, box(pad_x, level - stub_width / 2, gap_x, level + stub_width / 2))

    # run common lines down to a bus under the bottom dummy row
    bus_top = unit.origin(-2, 0)[1] + unit.bottom.top
    bus = box(gaps[0] - line_width / 2, bus_top - line_width, gaps[-1] + line_width / 2, bus_top)
    metal(cell, PIN_METAL, bus)
    line_top = unit.centre(rows - 1, 0)[1] + stub_width / 2
    for gap_x in gaps:
        metal(cell, PIN_METAL, box(gap_x - line_width / 2, bus.bottom, gap_x + line_width / 2, line_top))

    # bring the dummy ring down at the top row's middle strap
    middle_x = gaps[columns // 2]
    middle_y = unit.centre(rows, 0)[1]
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


def _two_lines(cell, spec, unit, gaps, currents):
    """Two group lines in each channel, crossing at the middle gap, each joined to its spine;
    returns the spines."""
    rows, columns = spec.rows, spec.columns
    groups = list(spec.units)
    gap_width = unit.pitch_x - unit.bottom.width()
    track_width = _track_width()
    stub_width = _stub_width()

    # place a spine outside each dummy column, the first group's on the left
    first, second = groups
    spine_x = {first: tech.snap(unit.origin(0, -1)[0] + unit.bottom.left - gap_width - track_width / 2),
               second: tech.snap(unit.origin(0, columns)[0] + unit.bottom.right + gap_width + track_width / 2)}
    reach = {first: (spine_x[first] - track_width / 2, unit.centre(0, columns - 1)[0] + track_width / 2),
             second: (unit.centre(0, 0)[0] - track_width / 2, spine_x[second] + track_width / 2)}

    # The two lines of a channel swap tracks at the middle gap, so that each group runs as long
    # beside the lower plates as the other. The line that dips to Metal2 there alternates by channel.
    twist = gaps[columns // 2]
    jumper_width = max(tech.wire_width("Metal2", 0.0), pad_size("Via2"))
    offset = tech.snap_up(track_width / 2 + pad_size("Via2") / 2 + tech.rule("Mn.e"))
    levels = {group: [] for group in groups}
    for row in range(rows):
        below = unit.origin(row - 1, 0)[1]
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
            middle = unit.centre(row, column)[0]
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
    return spines


def _four_lines(cell, spec, unit, gaps, currents):
    """Four group lines in each channel, one track each, and two spines outside each dummy column;
    returns the spines.

    The tracks lie at the island's centre and at whole track pitches under it, and each channel
    turns the groups one track further, so that over the four rows of the Latin square every group
    takes every track once. Each line and each spine has the same length: the line of an inner
    spine runs one track pitch further past its last unit than the line of the outer spine.
    """
    rows, columns = spec.rows, spec.columns
    groups = list(spec.units)
    gap_width = unit.pitch_x - unit.bottom.width()
    track_width = _track_width()
    pitch = _track_pitch()
    stub_width = _stub_width()

    # place the first and third groups' spines on the left, the others on the right
    inner_left = tech.snap(unit.origin(0, -1)[0] + unit.bottom.left - gap_width - track_width / 2)
    inner_right = tech.snap(unit.origin(0, columns)[0] + unit.bottom.right + gap_width + track_width / 2)
    spine_x = {groups[0]: inner_left, groups[2]: inner_left - pitch,
               groups[1]: inner_right, groups[3]: inner_right + pitch}
    on_left = {groups[0], groups[2]}
    length = max(unit.centre(0, columns - 1)[0] - (inner_left - pitch),
                 inner_right + pitch - unit.centre(0, 0)[0]) + track_width

    levels = {group: [] for group in groups}
    for row in range(rows):
        below = unit.origin(row - 1, 0)[1]
        upper = below + unit.island.center().y
        height = {group: tech.snap(upper - ((index + row) % len(groups)) * pitch)
                  for index, group in enumerate(groups)}

        # draw each line present in the row and join it to its spine
        for group in groups:
            if not any(slot == group for slot in spec.grid[row]):
                continue
            x, y = spine_x[group], height[group]
            start = x - track_width / 2 if group in on_left else x + track_width / 2 - length
            metal(cell, TRACK_METAL, box(start, y - track_width / 2, start + length, y + track_width / 2))
            levels[group].append(y)
            via_stack(cell, x, y, TRACK_METAL, PIN_METAL, currents[group])

        # drop each island to its group's line
        for column in range(columns):
            group = spec.grid[row][column]
            middle = unit.centre(row, column)[0]
            y = height[group]
            via_stack(cell, middle, upper, PIN_METAL, "Metal5", currents[group])
            if y != upper:
                metal(cell, PIN_METAL, box(middle - stub_width / 2, y, middle + stub_width / 2, upper))
            via_stack(cell, middle, y, TRACK_METAL, PIN_METAL, currents[group])

    # run every spine over the same span, from the lowest track to the highest
    every = [level for group in groups for level in levels[group]]
    spines = {}
    for group in groups:
        x = spine_x[group]
        spines[group] = box(x - track_width / 2, min(every) - track_width / 2, x + track_width / 2,
                            max(every) + track_width / 2)
        metal(cell, PIN_METAL, spines[group])
    return spines


# Single capacitors

SINGLE_PORTS = ["PLUS", "MINUS"]


@dataclass
class SingleSpec:
    """One cmim, unmatched, with both plates on Metal4."""
    name: str
    w: str
    l: str

    def params(self):
        return {"w": self.w, "l": self.l}


def single_spec(name, w, l):
    """A single cmim of w x l, with the same side limits as an array's unit."""
    if not isinstance(name, str) or not name:
        raise ArrayError(f"cell name {name!r} is not a non-empty string")
    width = _side(name, "w", w)
    length = _side(name, "l", l)
    if width * length > tech.rule("MIM.g"):
        raise ArrayError(f"{name}: a {width} x {length} um capacitor is over the {tech.rule('MIM.g'):g} um2 "
                         "that one MIM may cover (MIM.g)")
    return SingleSpec(name, w, l)


def single_circuit(spec):
    """The capacitor alone. A cap_cmim has no bulk terminal, so MINUS stands as the circuit's bulk."""
    result = Circuit(spec.name, list(SINGLE_PORTS), "MINUS")
    result.add("C1", PCELL, spec.params(), {"PLUS": "PLUS", "MINUS": "MINUS"}, device="C")
    result.currents = {net: 0.0 for net in SINGLE_PORTS}
    result.check()
    return result


def draw_single(layout, library, spec):
    """One cmim with its top plate on a Metal4 bar below it (PLUS) and its bottom plate on a Metal4
    frame along its left, top and right margins (MINUS); no ring.

    The top plate drops as in an array, through a TopMetal1 tab, TopVia1, a Metal5 island and
    Via4, but the tab is as wide as the plate and every level holds as many cuts as fit. The
    bottom plate drops through a column of Via4 in each side margin, outside the MIM. The cuts of
    a 36.5u capacitor add 0.15 ohm on its top plate and 0.05 ohm on its bottom plate, where one
    cut a level would add 11 ohm.
    """
    cell = layout.create_cell(spec.name)
    placed = library.place(cell, PCELL, spec.params(), 0.0, 0.0)
    bottom = placed.terminal("MINUS")[0]
    top = placed.terminal("PLUS")[0]
    mim = db.DBox(0, 0, device.to_um(spec.w), device.to_um(spec.l))

    # drop the top plate to an island a wide space under the bottom plate
    island_y = bottom.bottom - PLATE_GAP - tech.rule("TV1.c") - tech.rule("TV1.a") / 2
    tab = box(top.left, island_y - tech.rule("TV1.a") / 2 - tech.rule("TV1.d"), top.right,
              top.bottom + tech.rule("TM1.a") / 2)
    band = 2 * (tech.rule("TV1.a") / 2 + tech.rule("TV1.d") + tech.rule("grid"))
    plus = _top_plate_down(cell, tab, island_y, most_cuts("TopVia1", round(tab.width(), 6), round(band, 6)))
    metal(cell, PIN_METAL, plus)
    via_array(cell, "Via4", plus, most_cuts("Via4", round(plus.width(), 6), round(plus.height(), 6)))

    # drop the bottom plate in both side margins and join them over the top margin
    for strip in (box(bottom.left, bottom.bottom, mim.left, bottom.top),
                  box(mim.right, bottom.bottom, bottom.right, bottom.top)):
        metal(cell, PIN_METAL, strip)
        via_array(cell, "Via4", strip, most_cuts("Via4", round(strip.width(), 6), round(strip.height(), 6)))
    minus = box(bottom.left, mim.top, bottom.right, bottom.top)
    metal(cell, PIN_METAL, minus)

    # label the ports
    pins = {"PLUS": (PIN_METAL, plus), "MINUS": (PIN_METAL, minus)}
    for net, (metal_name, pin_box) in pins.items():
        label(cell, metal_name, net, pin_box.center().x, pin_box.center().y, pin_box)
    return Generated(cell, pins, {}, [])
