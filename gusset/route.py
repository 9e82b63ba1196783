"""Current-sized router"""

import heapq
import math
import time
from dataclasses import dataclass, field

import klayout.db as db

from gusset import draw, tech

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")
HORIZONTAL = (True, False, True, False)
SPACE = {"Metal1": tech.rule("M1.e"), "Metal2": tech.rule("Mn.e"),
         "Metal3": tech.rule("Mn.e"), "Metal4": tech.rule("Mn.e")}

# Search costs in grid pitches
STEP_COST = 1.0
WRONG_WAY_COST = 2.0
VIA_COST = 4.0
WIDE_VIA_FACTOR = 10.0

# One grid serves all four layers because 0.45 um holds a minimum wire and the wide-line space
# of the worst of them (Metal1 0.16 + 0.22 by M1.e, Metal2 to Metal4 0.20 + 0.24 by Mn.e).
# Two minimum wires of one net on neighbouring tracks are then legal on every layer, and a via
# lands on the same node in the layers above and below.
PITCH = 0.45

# Stub search around a pin, in pitches, and the stubs offered to the search
STUB_REACH = 4
STUB_CHOICES = 6

# Rounds of same-net fill and mending
TIDY_ROUNDS = 4

# Pins up to this long (um) keep the layer above free of other nets
RESERVED_PIN = 2.0


class RouteError(ValueError):
    pass


@dataclass
class Pin:
    metal: str
    box: db.DBox


@dataclass
class Job:
    name: str
    net: str
    current: float
    pins: list
    width: float = 0.0      # least wire width (um), for a net whose resistance matters beyond its current


@dataclass
class JobResult:
    name: str
    net: str
    lengths: dict = field(default_factory=dict)   # um of wire per metal, stubs included
    vias: dict = field(default_factory=dict)      # cuts per via layer
    widths: dict = field(default_factory=dict)    # um per metal drawn
    seconds: float = 0.0


@dataclass
class Result:
    jobs: dict = field(default_factory=dict)
    seconds: float = 0.0


def _dbu(value):
    return int(round(value / tech.DBU))


def _even(value):
    """A size in um rounded up to a whole number of 10 nm, in database units, so that a shape
    centred on a grid node keeps both edges on the 5 nm drawing grid."""
    return 10 * math.ceil(round(value / tech.DBU, 6) / 10)


def _um(value):
    return value * tech.DBU


def _place(box):
    centre = box.center()
    return f"({_um(centre.x):.3f}, {_um(centre.y):.3f})"


def _finite(*values):
    return all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values)


def _apart(cuts):
    """A job's cuts without the landings whose cuts would come closer than the cut space to an
    earlier landing's on the same level. Such landings lie on overlapping pads, so the earlier
    landing joins the same two metals."""
    kept = []
    taken = {}
    for number in sorted({number for _, _, number in cuts}):
        landing = [(level, box) for level, box, found in cuts if found == number]
        clash = False
        for level, box in landing:
            space = _dbu(draw.cut_rules(tech.VIAS[LAYERS[level]])[1])
            if not (taken.get(level, db.Region()) & db.Region(box.enlarged(space, space))).is_empty():
                clash = True
        if clash:
            continue
        for level, box in landing:
            taken.setdefault(level, db.Region()).insert(box)
            kept.append((level, box, number))
    return kept


def _short(pin):
    """A pin no longer than RESERVED_PIN on its long side."""
    return max(pin.box.width(), pin.box.height()) <= RESERVED_PIN + 1e-9


def _cut_reach(level):
    """How far a landing pad's edge may come to a cut of its via level, in database units: the cut
    space less the endcap, because the pad's own cuts sit that far inside it."""
    _, space, _, enclosure = draw.cut_rules(tech.VIAS[LAYERS[level]])
    return _dbu(space) - _dbu(enclosure)


def _validate(jobs):
    if not jobs:
        raise RouteError("no jobs given")
    names = set()
    for job in jobs:
        if not isinstance(job, Job):
            raise RouteError(f"{job!r} is not a route.Job")
        label = f"net {job.net} (job {job.name})"
        if not isinstance(job.name, str) or not job.name or not isinstance(job.net, str) or not job.net:
            raise RouteError(f"{label}: a job needs a name and a net")
        if job.name in names:
            raise RouteError(f"{label}: the job name is used twice")
        names.add(job.name)
        if not _finite(job.width) or job.width < 0:
            raise RouteError(f"{label}: width {job.width!r} must be a number of um, zero or more")
        if not _finite(job.current) or job.current < 0:
            raise RouteError(f"{label}: current {job.current!r} must be a number of amperes, zero or more")
        if not isinstance(job.pins, (list, tuple)) or len(job.pins) < 2:
            raise RouteError(f"{label}: a job joins two pins or more")
        for index, pin in enumerate(job.pins):
            if not isinstance(pin, Pin) or not isinstance(pin.box, db.DBox):
                raise RouteError(f"{label}: pin {index} is not a route.Pin with a DBox")
            if pin.metal not in LAYERS:
                known = "is outside Metal1 to Metal4" if pin.metal in tech.METALS else "is not a metal"
                raise RouteError(f"{label}: pin {index} layer {pin.metal!r} {known}")
            box = pin.box
            if not _finite(box.left, box.bottom, box.right, box.top) or box.width() <= 0 or box.height() <= 0:
                raise RouteError(f"{label}: pin {index} box {box} is empty or not finite")


def _pin_box(pin):
    return db.Box(_dbu(pin.box.left), _dbu(pin.box.bottom), _dbu(pin.box.right), _dbu(pin.box.top))


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def _mirror_box(box, axis):
    return db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def _span(first, second, half):
    """A box of width 2 * half that covers the straight or diagonal run between two points."""
    (x1, y1), (x2, y2) = first, second
    return db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _outward(box):
    """A box grown to the drawing grid."""
    grid = _dbu(tech.rule("grid"))
    return db.Box(box.left // grid * grid, box.bottom // grid * grid,
                  -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def _inside(value, low, high, half):
    """value moved so that a run of width 2 * half centred on it overlaps low to high by its
    whole width, or covers the span where the span is narrower."""
    first, last = sorted((low + half, high - half))
    return min(max(value, first), last)


def _facing(pair):
    """Whether the two edges of a Manhattan edge pair overlap when seen across the gap."""
    first, second = pair.first, pair.second
    if first.dy() == 0:
        spans = [sorted((edge.x1, edge.x2)) for edge in (first, second)]
    else:
        spans = [sorted((edge.y1, edge.y2)) for edge in (first, second)]
    return min(spans[0][1], spans[1][1]) > max(spans[0][0], spans[1][0])


def _either(first, second):
    joined = int.from_bytes(first, "little") | int.from_bytes(second, "little")
    return bytearray(joined.to_bytes(len(first), "little"))


# Connectivity
def _layer_index(layout, name):
    return layout.find_layer(*tech.layer(name))


def _extract(cell):
    """Nets of the flattened cell: Metal1 to TopMetal2 joined through their cuts. The layers are
    flattened first, so that every net is a net of the top cell, with one cluster id."""
    l2n = db.LayoutToNetlist(cell.name, cell.layout().dbu)
    metals = {}
    for level, metal in enumerate(tech.METALS):
        metals[metal] = _flat(cell, f"{metal}.drawing")
        l2n.register(metals[metal], metal)
        l2n.connect(metals[metal])
        if level:
            cut_name = tech.VIAS[tech.METALS[level - 1]]
            cut = _flat(cell, f"{cut_name}.drawing")
            metals[cut_name] = cut
            l2n.register(cut, cut_name)
            l2n.connect(cut)
            l2n.connect(metals[tech.METALS[level - 1]], cut)
            l2n.connect(cut, metals[metal])
    l2n.extract_netlist()
    return l2n, metals


def _flat(cell, name):
    """A copy of one layer of the flattened cell. Region(iterator) would stay tied to the
    layout and take in the shapes that the router draws later, so the shapes are copied."""
    region = db.Region()
    index = _layer_index(cell.layout(), name)
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region


def _pin_nets(l2n, metals, flat, pin):
    """The extracted nets that a pin's box touches, by cluster id."""
    found = {}
    touched = flat[pin.metal] & db.Region(_pin_box(pin))
    for polygon in touched.each():
        piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region().each()))
        points = list(piece.each_point_hull())
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        net = l2n.probe_net(metals[pin.metal], db.DPoint(_um(x), _um(y)))
        if net is not None:
            found[net.cluster_id] = net
    return found


def check(cell, jobs):
    """Refuse an open, a short, or a routed wire or via landing too small for its job's current."""
    _validate(jobs)
    l2n, metals = _extract(cell)
    flat = {metal: _flat(cell, f"{metal}.drawing") for metal in LAYERS}

    # map pins to extracted nets
    holders = {}
    reach = {}
    for job in jobs:
        for index, pin in enumerate(job.pins):
            nets = _pin_nets(l2n, metals, flat, pin)
            if not nets:
                raise RouteError(f"net {job.net} (job {job.name}): open, pin {index} on {pin.metal} "
                                 f"at {_place(_pin_box(pin))} touches no metal")
            for cluster in nets:
                holders.setdefault(cluster, set()).add(job.net)
            reach.setdefault(job.net, []).append((job, index, pin, set(nets)))

    # find shorts, then opens
    for cluster in sorted(holders):
        if len(holders[cluster]) > 1:
            first, second = sorted(holders[cluster])[:2]
            raise RouteError(f"short between net {first} and net {second}")
    for net, pins in reach.items():
        common = set(pins[0][3])
        for job, index, pin, nets in pins[1:]:
            common &= nets
            if not common:
                first = pins[0]
                raise RouteError(f"net {net}: open, pin {index} of job {job.name} at {_place(_pin_box(pin))} "
                                 f"is not joined to pin {first[1]} of job {first[0].name}")

    _measure(cell, jobs)


def _measure(cell, jobs):
    layout = cell.layout()
    routed = layout.cell(f"{cell.name}_route")
    if routed is None:
        return
    by_name = {job.name: job for job in jobs}
    wires = {}
    landings = {}

    # sort routed shapes by job
    for metal in LAYERS + tuple(tech.VIAS[metal] for metal in LAYERS[:-1]):
        index = _layer_index(layout, f"{metal}.drawing")
        if index is None:
            continue
        for shape in routed.shapes(index).each():
            name = shape.property("job")
            if name not in by_name:
                raise RouteError(f"a routed shape on {metal} at {_place(shape.bbox())} belongs to no job given "
                                 f"(job {name!r})")
            if metal in LAYERS:
                wires.setdefault((name, metal), db.Region()).insert(shape.polygon)
            else:
                key = (name, metal, shape.property("landing"))
                landings.setdefault(key, []).append(shape.bbox())

    # measure widths
    for (name, metal), region in sorted(wires.items()):
        job = by_name[name]
        needed = _dbu(tech.wire_width(metal, job.current))
        for pair in region.width_check(needed).each():
            raise RouteError(f"net {job.net} (job {name}): {metal} is {_um(pair.distance()):.3f} um wide "
                             f"at {_place(pair.bbox())}, under the {_um(needed):.3f} um that "
                             f"{job.current * 1e3:.3f} mA needs")

    # count cuts per landing
    for (name, cut, _), boxes in sorted(landings.items(), key=lambda item: item[0][:2]):
        job = by_name[name]
        needed = tech.cut_count(cut, job.current)
        if len(boxes) < needed:
            outline = db.Box()
            for box in boxes:
                outline += box
            raise RouteError(f"net {job.net} (job {name}): the {cut} landing at {_place(outline)} holds "
                             f"{len(boxes)} cuts, under the {needed} that {job.current * 1e3:.3f} mA needs")


@dataclass
class _Plan:
    job: Job
    current: float
    widths: list                # dbu per metal
    pads: list                  # dbu per via level
    counts: list                # cuts per via level
    foreign: list = None        # Region per metal
    wire: bytearray = None      # blocked nodes per metal
    via: bytearray = None       # blocked nodes per via level
    base: list = None           # dbu per metal that the current alone needs


class _Router:
    def __init__(self, cell, jobs, area, mirrored, axis_x, keepout):
        self.layout = cell.layout()
        self.jobs = jobs
        self.pitch = _dbu(PITCH)
        self.mirrored = list(mirrored)
        self.partner = {}
        self.pair_of = {}
        self._read_pairs(axis_x)
        self._make_grid(area, axis_x)
        self.keepout = [db.Region() for _ in LAYERS]
        for entry in keepout:
            if len(entry) != 2 or not isinstance(entry[1], db.DBox):
                raise RouteError(f"keepout {entry!r} is not a (metal or None, DBox) pair")
            metal, box = entry
            if metal is not None and metal not in LAYERS:
                raise RouteError(f"keepout layer {metal!r} is not one of Metal1 to Metal4")
            for level, name in enumerate(LAYERS):
                if metal in (None, name):
                    self.keepout[level].insert(draw.box(box.left, box.bottom, box.right, box.top).to_itype(tech.DBU))

        # read existing nets under the pins
        self.l2n, self.metals = _extract(cell)
        self.existing = [_flat(cell, f"{metal}.drawing") for metal in LAYERS]
        self.cuts = [_flat(cell, f"{tech.VIAS[metal]}.drawing") for metal in LAYERS[:-1]]
        flat = dict(zip(LAYERS, self.existing))
        own = {}
        for job in jobs:
            nets = own.setdefault(job.net, {})
            for pin in job.pins:
                nets.update(_pin_nets(self.l2n, self.metals, flat, pin))
        self.own_shapes = {}
        for net, nets in own.items():
            shapes = [db.Region() for _ in LAYERS]
            for cluster in sorted(nets):
                for level, metal in enumerate(LAYERS):
                    shapes[level] += self.l2n.shapes_of_net(nets[cluster], self.metals[metal], True)
            self.own_shapes[net] = [region.merged() for region in shapes]
        self.routed = {}
        self.scratch = db.Layout()
        self.scratch.dbu = tech.DBU
        self.scratch_cell = self.scratch.create_cell("via")

    def _read_pairs(self, axis_x):
        by_name = {job.name: job for job in self.jobs}
        for pair in self.mirrored:
            if len(pair) != 2 or pair[0] not in by_name or pair[1] not in by_name or pair[0] == pair[1]:
                raise RouteError(f"mirrored pair {pair!r} does not name two jobs")
            first, second = pair
            if first in self.pair_of or second in self.pair_of:
                raise RouteError(f"job {first if first in self.pair_of else second} is in two mirrored pairs")
            self.partner[first] = by_name[second]
            self.pair_of[first] = self.pair_of[second] = pair
        if not self.mirrored:
            self.axis = None
            return
        if axis_x is None or not _finite(axis_x) or abs(tech.snap(axis_x) - axis_x) > 1e-6:
            raise RouteError(f"mirrored jobs need axis_x on the 5 nm grid, not {axis_x!r}")
        self.axis = _dbu(axis_x)
        for first, second in self.mirrored:
            mine = sorted((pin.metal, _edges(_mirror_box(_pin_box(pin), self.axis))) for pin in by_name[first].pins)
            theirs = sorted((pin.metal, _edges(_pin_box(pin))) for pin in by_name[second].pins)
            if mine != theirs:
                raise RouteError(f"the pins of job {second} are not the mirror image of the pins of job {first} "
                                 f"about x = {axis_x}")

    def _make_grid(self, area, axis_x):
        if not isinstance(area, db.DBox) or not _finite(area.left, area.right, area.bottom, area.top) \
                or area.width() <= 0 or area.height() <= 0:
            raise RouteError(f"routing area {area!r} is empty")
        left, bottom = _dbu(tech.snap_up(area.left)), _dbu(tech.snap_up(area.bottom))
        right, top = _dbu(area.right), _dbu(area.top)
        if self.axis is not None:
            # align a grid line with the axis
            if not left <= self.axis <= right:
                raise RouteError(f"axis x = {axis_x} lies outside the routing area")
            left = self.axis - (self.axis - left) // self.pitch * self.pitch
        self.x0, self.y0 = left, bottom
        self.nx = (right - left) // self.pitch + 1
        self.ny = (top - bottom) // self.pitch + 1
        self.plane = self.nx * self.ny
        self.axis_column = None if self.axis is None else (self.axis - left) // self.pitch

    def node(self, index):
        level, rest = divmod(index, self.plane)
        row, column = divmod(rest, self.nx)
        return level, column, row

    def point(self, column, row):
        return self.x0 + column * self.pitch, self.y0 + row * self.pitch

    # Sizes and obstacles
    def _plan(self, job, current):
        try:
            widths = [_even(tech.wire_width(metal, current)) for metal in LAYERS]
            counts = [tech.cut_count(tech.VIAS[metal], current) for metal in LAYERS[:-1]]
        except tech.TechError as error:
            raise RouteError(f"net {job.net} (job {job.name}): {error}") from None
        pads = [max(_even(draw.pad_size(tech.VIAS[LAYERS[level]], counts[level])), widths[level], widths[level + 1])
                for level in range(len(LAYERS) - 1)]

        # A wire widened for its resistance keeps the landing pads of its current, so that it still
        # lands on a narrow pin.
        plan = _Plan(job, current, [max(width, _even(job.width)) for width in widths], pads, counts, base=widths)
        plan.foreign = self._foreign(job)
        plan.wire, plan.via = self._blocked(plan)
        return plan

    def _foreign(self, job, extra=None):
        regions = []
        for level, metal in enumerate(LAYERS):
            region = self.existing[level] - self.own_shapes[job.net][level]
            for net, shapes in self.routed.items():
                if net != job.net:
                    region += shapes[level]
            for other in self.jobs:
                if other.net != job.net:
                    for pin in other.pins:
                        if pin.metal == metal:
                            region.insert(_pin_box(pin))

                        # A short pin is reached by a via from above, so other nets keep off
                        # the layer above it.
                        elif level and pin.metal == LAYERS[level - 1] and _short(pin):
                            region.insert(_pin_box(pin))
            if extra is not None:
                region += extra[level]
            regions.append((region + self.keepout[level]).merged())
        return regions

    def _blocked(self, plan):
        """Nodes that cannot carry the job's wire or via. A node is free when every foreign shape
        lies the wide space, half the wire or pad and half the pitch away, so that a straight
        wire between two free neighbours keeps the space."""
        wire = bytearray(len(LAYERS) * self.plane)
        via = bytearray((len(LAYERS) - 1) * self.plane)
        half = self.pitch // 2
        pieces = [[piece.bbox() for piece in region.decompose_trapezoids_to_region().each()]
                  for region in plan.foreign]
        for level, metal in enumerate(LAYERS):
            self._mark(wire, level, pieces[level], _dbu(SPACE[metal]) + plan.widths[level] // 2 + half)
        for level in range(len(LAYERS) - 1):
            for metal_level in (level, level + 1):
                grow = _dbu(SPACE[LAYERS[metal_level]]) + plan.pads[level] // 2 + half
                self._mark(via, level, pieces[metal_level], grow)

            # Cuts of any net, those already routed included, keep the cut space from a new
            # landing, because a cut that overlaps another in part is no legal cut.
            boxes = [piece.bbox() for piece in self.cuts[level].each()]
            self._mark(via, level, boxes, _cut_reach(level) + plan.pads[level] // 2)
        return wire, via

    def _mark(self, array, level, boxes, grow):
        """Block every node closer than grow to a box (distance measured per axis)."""
        ones = b"\x01" * self.nx
        for box in boxes:
            first = max(0, -((-(box.left - grow + 1 - self.x0)) // self.pitch))
            last = min(self.nx - 1, (box.right + grow - 1 - self.x0) // self.pitch)
            low = max(0, -((-(box.bottom - grow + 1 - self.y0)) // self.pitch))
            high = min(self.ny - 1, (box.top + grow - 1 - self.y0) // self.pitch)
            if first > last:
                continue
            for row in range(low, high + 1):
                start = level * self.plane + row * self.nx
                array[start + first:start + last + 1] = ones[:last - first + 1]

    def _mirrored(self, array, levels):
        """The array seen through the axis; nodes whose image falls off the grid are blocked."""
        out = bytearray(b"\x01" * len(array))
        twice = 2 * self.axis_column
        first, last = max(0, twice - self.nx + 1), min(self.nx - 1, twice)
        for row in range(levels * self.ny):
            start = row * self.nx
            source = array[start + twice - last:start + twice - first + 1]
            out[start + first:start + last + 1] = source[::-1]
        return out

    def _axis_band(self, plan):
        """Keep a job off the axis when its mirror image belongs to another net."""
        for level, metal in enumerate(LAYERS):
            self._band(plan.wire, level, _dbu(SPACE[metal]) // 2 + plan.widths[level] // 2)
        for level in range(len(LAYERS) - 1):
            space = max(_dbu(SPACE[LAYERS[level]]), _dbu(SPACE[LAYERS[level + 1]]))
            self._band(plan.via, level, space // 2 + plan.pads[level] // 2)

    def _band(self, array, level, reach):
        for column in range(self.nx):
            if abs(self.x0 + column * self.pitch - self.axis) < reach:
                for row in range(self.ny):
                    array[level * self.plane + row * self.nx + column] = 1

    # Pins
    def _access(self, plan, pin, clear):
        """Grid nodes that can reach a pin, each with its cost and stub: nodes inside the pin and
        vias up from it, or else the nearest few nodes with a clear stub and the vias up."""
        level = LAYERS.index(pin.metal)
        box = _pin_box(pin)
        half = plan.widths[level] // 2
        reach = STUB_REACH * self.pitch
        window = box.enlarged(2 * reach, 2 * reach)
        inside, candidates = {}, []
        for column, row in self._nodes_near(box, reach, reach):
            index = level * self.plane + row * self.nx + column
            if plan.wire[index]:
                continue
            x, y = self.point(column, row)
            near_x, near_y = min(max(x, box.left), box.right), min(max(y, box.bottom), box.top)
            distance = abs(x - near_x) + abs(y - near_y)
            if distance == 0:
                inside[index] = (0.0, None)
            elif distance <= reach:
                candidates.append((distance, y, x, index))
        vias = self._vias_up(plan, level, box, clear, window) if level + 1 < len(LAYERS) else {}
        if inside:
            return {**inside, **vias}

        # Land the stub a full width inside the pin, because a stub that only clips the pin's
        # edge or corner leaves a neck narrower than the wire.
        found = {}
        for distance, y, x, index in sorted(candidates):
            end_x = _inside(x, box.left, box.right, half)
            end_y = _inside(y, box.bottom, box.top, half)
            stub = _outward(_span((x, y), (end_x, end_y), half))
            if clear(level, stub, window):
                found[index] = (distance / self.pitch * STEP_COST, (level, stub, distance, None))
                if len(found) == STUB_CHOICES:
                    break
        found.update(vias)
        if not found:
            raise RouteError(f"net {plan.job.net} (job {plan.job.name}): pin on {pin.metal} at {_place(box)} "
                             f"has no legal grid node with a clear stub or via within {_um(reach):.2f} um")
        return found

    def _nodes_near(self, box, reach_x, reach_y):
        """Columns and rows of the grid nodes within reach of a box."""
        columns = range(max(0, -((-(box.left - reach_x - self.x0)) // self.pitch)),
                        min(self.nx - 1, (box.right + reach_x - self.x0) // self.pitch) + 1)
        rows = range(max(0, -((-(box.bottom - reach_y - self.y0)) // self.pitch)),
                     min(self.ny - 1, (box.top + reach_y - self.y0) // self.pitch) + 1)
        return [(column, row) for row in rows for column in columns]

    def _vias_up(self, plan, level, box, clear, window):
        """Vias from a pin up to a grid node on the layer above, for a pin hemmed in on its own
        layer (a bus between buses). The pad sits on the pin's middle line, slides along the pin
        and is checked exactly, because no wire leaves it on the pin's layer. The stub on the
        layer above runs across the pin from the node to the middle line, then along it."""
        grid = _dbu(tech.rule("grid"))
        pad_half = plan.pads[level] // 2
        upper_half = plan.widths[level + 1] // 2
        reach = STUB_REACH * self.pitch
        lengthwise = box.width() >= box.height()
        if lengthwise:
            low, high, middle = box.left, box.right, (box.bottom + box.top) // 2
            nodes = self._nodes_near(box, self.pitch, reach)
        else:
            low, high, middle = box.bottom, box.top, (box.left + box.right) // 2
            nodes = self._nodes_near(box, reach, self.pitch)
        middle = middle // grid * grid
        first, last = -(-(low + pad_half) // grid) * grid, (high - pad_half) // grid * grid
        if first > last:
            first = last = (low + high) // 2 // grid * grid

        # cost of the stub on the layer above, by that layer's preferred direction
        with_grain = STEP_COST / self.pitch
        against = (STEP_COST + WRONG_WAY_COST) / self.pitch
        across_cost, along_cost = with_grain, against
        if lengthwise == HORIZONTAL[level + 1]:
            across_cost, along_cost = against, with_grain

        options = []
        for column, row in nodes:
            index = (level + 1) * self.plane + row * self.nx + column
            if plan.wire[index]:
                continue
            x, y = self.point(column, row)
            along, across = (x, y) if lengthwise else (y, x)
            centre = min(max(along, first), last)
            cost = VIA_COST + abs(across - middle) * across_cost + abs(along - centre) * along_cost
            options.append((cost, abs(along - (low + high) // 2), along, across, index, centre))

        def place(along, across):
            return (along, across) if lengthwise else (across, along)

        found = {}
        for cost, _, along, across, index, centre in sorted(options):
            pad = _span(place(centre, middle), place(centre, middle), pad_half)
            upper = [_span(place(along, across), place(along, middle), upper_half),
                     _span(place(along, middle), place(centre, middle), upper_half)]
            if clear(level, pad, window) and all(clear(level + 1, shape, window) for shape in [pad] + upper) \
                    and self._cut_clear(level, pad):
                distance = abs(across - middle) + abs(along - centre)
                found[index] = (cost, (level, pad, distance, upper))
                if len(found) == STUB_CHOICES:
                    break
        return found

    def _cut_clear(self, level, pad):
        """Whether a landing pad keeps the cut space to every cut on its via level."""
        reach = _cut_reach(level)
        return (self.cuts[level] & db.Region(pad.enlarged(reach, reach))).is_empty()

    def _clearance(self, plans):
        """A test that a stub keeps the wide space to every foreign shape, for a job and its mirror,
        and to its own image where the image is another net."""
        nearby = {}
        apart = len(plans) > 1 and plans[0][0].job.net != plans[1][0].job.net

        def clear(level, stub, window):
            space = _dbu(SPACE[LAYERS[level]])

            # keep the space to the stub's own image where the image is another net
            if apart and 2 * max(self.axis - stub.right, stub.left - self.axis) < space:
                return False
            for number, (plan, mirror) in enumerate(plans):
                shape, area = stub, window
                if mirror:
                    shape, area = _mirror_box(stub, self.axis), _mirror_box(window, self.axis)
                key = (number, level, area.left, area.bottom, area.right, area.top)
                if key not in nearby:
                    nearby[key] = plan.foreign[level] & db.Region(area)
                if not (nearby[key] & db.Region(shape.enlarged(space, space))).is_empty():
                    return False
            return True
        return clear

    # Search
    def _search(self, plan, sources, targets):
        nx, plane = self.nx, self.plane
        wire, via = plan.wire, plan.via
        spots = [self.node(index) for index in targets]
        low_level, high_level = min(s[0] for s in spots), max(s[0] for s in spots)
        low_x, high_x = min(s[1] for s in spots), max(s[1] for s in spots)
        low_y, high_y = min(s[2] for s in spots), max(s[2] for s in spots)

        def estimate(index):
            level, column, row = self.node(index)
            return (max(low_x - column, 0, column - high_x) + max(low_y - row, 0, row - high_y)) * STEP_COST \
                + max(low_level - level, 0, level - high_level) * VIA_COST

        # A wire widened for its resistance keeps the cuts of its current, so its vias cost more
        via_cost = VIA_COST * (WIDE_VIA_FACTOR if plan.job.width > 0 else 1)

        best, parent, heap = {}, {}, []
        for index, cost in sorted(sources.items()):
            best[index], parent[index] = cost, None
            heapq.heappush(heap, (cost + estimate(index), index, cost))
        while heap:
            _, index, cost = heapq.heappop(heap)
            if index < 0:
                path = [-1 - index]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            if cost > best[index]:
                continue
            if index in targets:
                heapq.heappush(heap, (cost + targets[index], -1 - index, cost + targets[index]))

            level, rest = divmod(index, plane)
            row, column = divmod(rest, nx)
            along = STEP_COST if HORIZONTAL[level] else STEP_COST + WRONG_WAY_COST
            across = STEP_COST + WRONG_WAY_COST if HORIZONTAL[level] else STEP_COST
            steps = []
            if column > 0:
                steps.append((index - 1, along, wire))
            if column < nx - 1:
                steps.append((index + 1, along, wire))
            if row > 0:
                steps.append((index - nx, across, wire))
            if row < self.ny - 1:
                steps.append((index + nx, across, wire))
            if level < len(LAYERS) - 1 and not via[level * plane + rest]:
                steps.append((index + plane, via_cost, None))
            if level > 0 and not via[(level - 1) * plane + rest]:
                steps.append((index - plane, via_cost, None))
            for neighbour, step, blocked in steps:
                if blocked is not None and blocked[neighbour]:
                    continue
                total = cost + step
                if total < best.get(neighbour, math.inf):
                    best[neighbour], parent[neighbour] = total, index
                    heapq.heappush(heap, (total + estimate(neighbour), neighbour, total))
        return None

    def _nearest(self, boxes, waiting, joined, tree):
        """The waiting pin closest to the joined pins and the paths so far; ties go to the lower index."""
        def gap(box, other):
            return max(box.left - other.right, 0, other.left - box.right) \
                + max(box.bottom - other.top, 0, other.bottom - box.top)

        points = [db.Box(*self.point(*self.node(index)[1:]), *self.point(*self.node(index)[1:])) for index in tree]
        return min(waiting, key=lambda pin: (min(gap(boxes[pin], other)
                                                 for other in [boxes[k] for k in joined] + points), pin))

    def _tree(self, plan, clear):
        """Paths and stubs that join every pin of a job, nearest pin first."""
        job = plan.job
        access = [self._access(plan, pin, clear) for pin in job.pins]
        boxes = [_pin_box(pin) for pin in job.pins]
        joined, tree, paths, stubs = [0], set(), [], {}
        waiting = list(range(1, len(job.pins)))
        while waiting:
            pin = self._nearest(boxes, waiting, joined, tree)

            # search from the pin to the tree
            targets = {index: 0.0 for index in tree}
            for other in joined:
                for index, (cost, _) in access[other].items():
                    targets[index] = min(cost, targets.get(index, math.inf))
            path = self._search(plan, {index: cost for index, (cost, _) in access[pin].items()}, targets)
            if path is None:
                raise RouteError(f"net {job.net} (job {job.name}): no route from pin {pin} at {_place(boxes[pin])} "
                                 f"to the rest of the job")

            # keep the stubs at both ends
            start, end = path[0], path[-1]
            if access[pin][start][1] is not None:
                stubs[(pin, start)] = access[pin][start][1]
            if end not in tree:
                owner = min((access[other][end][0], other) for other in joined if end in access[other])[1]
                if access[owner][end][1] is not None:
                    stubs[(owner, end)] = access[owner][end][1]
            tree.update(path)
            paths.append(path)
            joined.append(pin)
            waiting.remove(pin)

            # A joined pin takes no second stub, which could meet the first in a narrow neck.
            for other in joined:
                access[other] = {index: entry for index, entry in access[other].items() if entry[1] is None}
        return paths, list(stubs.values())

    # Drawing
    def _shapes(self, plan, paths, stubs):
        """Wire, pad and stub regions per metal and the cuts per via level, with drawn lengths."""
        regions = [db.Region() for _ in LAYERS]
        lengths = [0] * len(LAYERS)
        landings = set()
        for path in paths:
            nodes = [self.node(index) for index in path]
            runs, run = [], [nodes[0]]
            for node in nodes[1:]:
                if node[0] == run[-1][0]:
                    run.append(node)
                else:
                    runs.append(run)
                    landings.add((min(node[0], run[-1][0]), node[1], node[2]))
                    run = [node]
            runs.append(run)
            for run in runs:
                level, half = run[0][0], plan.widths[run[0][0]] // 2
                corners = [run[0]] + [run[k] for k in range(1, len(run) - 1)
                                      if (run[k][1] - run[k - 1][1], run[k][2] - run[k - 1][2])
                                      != (run[k + 1][1] - run[k][1], run[k + 1][2] - run[k][2])] + [run[-1]]
                for first, second in zip(corners, corners[1:]):
                    x1, y1 = self.point(first[1], first[2])
                    x2, y2 = self.point(second[1], second[2])
                    regions[level].insert(db.Box(min(x1, x2) - half, min(y1, y2) - half,
                                                 max(x1, x2) + half, max(y1, y2) + half))
                    lengths[level] += abs(x1 - x2) + abs(y1 - y2)

        via_stubs = []
        for level, stub, distance, upper in stubs:
            regions[level].insert(stub)
            if upper is None:
                lengths[level] += distance
                continue
            regions[level + 1].insert(stub)
            for piece in upper:
                regions[level + 1].insert(piece)
            lengths[level + 1] += distance
            via_stubs.append((level, stub))

        # draw via landings
        cuts = []
        for number, (level, column, row) in enumerate(sorted(landings)):
            x, y = self.point(column, row)
            half = plan.pads[level] // 2
            pad = db.Box(x - half, y - half, x + half, y + half)
            regions[level].insert(pad)
            regions[level + 1].insert(pad)
            cut = tech.VIAS[LAYERS[level]]
            for box in draw.via_array(self.scratch_cell, cut, pad.to_dtype(tech.DBU), plan.counts[level]):
                cuts.append((level, box.to_itype(tech.DBU), number))
        for number, (level, pad) in enumerate(via_stubs, start=len(landings)):
            cut = tech.VIAS[LAYERS[level]]
            for box in draw.via_array(self.scratch_cell, cut, pad.to_dtype(tech.DBU), plan.counts[level]):
                cuts.append((level, box.to_itype(tech.DBU), number))
        self.scratch_cell.clear()
        return [region.merged() for region in regions], _apart(cuts), lengths

    def _fill(self, plan, regions):
        """Close gaps under the wide space between a job's shapes and its own net, which the
        kit's deck would flag as same-net space errors."""
        grid = _dbu(tech.rule("grid"))
        filled = []
        for level, region in enumerate(regions):
            space = _dbu(SPACE[LAYERS[level]])
            own = self.own_shapes[plan.job.net][level] + self.routed.get(plan.job.net, [db.Region()] * 4)[level]
            union = (region + own.interacting(region.sized(space))).merged()
            gaps = (union.sized(space // 2).sized(-(space // 2)) - union).interacting(region)

            # Sizing up and down leaves a gap between two corners open, so fill the box
            # between the corners as well.
            closed = (union + gaps).merged()
            for pair in closed.space_check(space).each():
                if _facing(pair):
                    continue
                gaps += (db.Region(_outward(pair.bbox())) - closed).interacting(region)
            filled.append((region + gaps).merged())
        return filled

    def _mend(self, plan, regions):
        """Widen joints narrower than the wire, such as shapes that meet only at a corner, and
        necks under the minimum width where the route meets its own pins and wires."""
        grid = _dbu(tech.rule("grid"))
        mended = []
        for level, region in enumerate(regions):
            width = plan.base[level]
            others = self.own_shapes[plan.job.net][level] + self.routed.get(plan.job.net, [db.Region()] * 4)[level]
            smallest = _dbu(tech.WIRE_LIMITS[LAYERS[level]].min_width)
            for _ in range(3):
                pairs = list(region.width_check(width).each())
                pairs += [pair for pair in (region + others).width_check(smallest).each()
                          if not region.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty()]
                if not pairs:
                    break
                for pair in pairs:
                    box, centre = pair.bbox(), pair.bbox().center()
                    left = min(box.left, centre.x - width // 2) // grid * grid
                    bottom = min(box.bottom, centre.y - width // 2) // grid * grid
                    right = -(-max(box.right, centre.x + width // 2) // grid) * grid
                    top = -(-max(box.top, centre.y + width // 2) // grid) * grid
                    region = region + db.Region(db.Box(left, bottom, right, top))
                region = region.merged()
            mended.append(region)
        return mended

    def _fault(self, job, regions, foreign):
        """Why a job's shapes would break the wide space to a foreign shape, or None."""
        for level, region in enumerate(regions):
            metal = LAYERS[level]
            overlap = region & foreign[level]
            if not overlap.is_empty():
                return (f"net {job.net} (job {job.name}): the route on {metal} overlaps a foreign shape "
                        f"at {_place(overlap.bbox())}")
            for pair in region.separation_check(foreign[level], _dbu(SPACE[metal])).each():
                return (f"net {job.net} (job {job.name}): the route on {metal} is "
                        f"{_um(pair.distance()):.3f} um from a foreign shape at {_place(pair.bbox())}")
        return None

    def _tidy(self, plan, shapes, image, flip, fill):
        """One round of same-net fill and mending, for the job and, seen through the axis, for its image."""
        steps = [self._fill, self._mend] if fill else [self._mend]
        for step in steps:
            shapes = step(plan, shapes)
            if image is not None:
                flipped = step(image, [region.transformed(flip) for region in shapes])
                shapes = [(region + other.transformed(flip)).merged() for region, other in zip(shapes, flipped)]
        return shapes

    def _finish(self, plan, regions, image, flip):
        """Final shapes of a job and of its mirror image. Fill and mending take turns until
        neither changes the shapes, because a mending box can open a new gap next to its own
        net. The same-net fill is dropped where it, or the mending after it, would come too
        close to a foreign shape."""
        fault = None
        for fill in (True, False):
            shapes = regions
            for _ in range(TIDY_ROUNDS):
                tidied = self._tidy(plan, shapes, image, flip, fill)
                settled = all((old ^ new).is_empty() for old, new in zip(shapes, tidied))
                shapes = tidied
                if settled:
                    break
            fault = self._fault(plan.job, shapes, plan.foreign)
            if fault is None and image is not None:
                images = [region.transformed(flip) for region in shapes]
                extra = shapes if image.job.net != plan.job.net else None
                fault = self._fault(image.job, images, self._foreign(image.job, extra))
            if fault is None:
                return shapes
        raise RouteError(fault)

    def _insert(self, target, job, regions, cuts):
        layout = self.layout
        wires = layout.properties_id({"job": job.name})
        for level, region in enumerate(regions):
            shapes = target.shapes(layout.layer(*tech.layer(f"{LAYERS[level]}.drawing")))
            for polygon in region.each():
                shapes.insert(polygon.bbox() if polygon.is_box() else polygon, wires)
        for level, box, number in cuts:
            index = layout.layer(*tech.layer(f"{tech.VIAS[LAYERS[level]]}.drawing"))
            target.shapes(index).insert(box, layout.properties_id({"job": job.name, "landing": number}))
            self.cuts[level].insert(box)
        shapes = self.routed.setdefault(job.net, [db.Region() for _ in LAYERS])
        for level, region in enumerate(regions):
            shapes[level] += region

    def _report(self, plan, job, regions, cuts, lengths, start):
        result = JobResult(job.name, job.net)
        for level, metal in enumerate(LAYERS):
            if not regions[level].is_empty():
                result.lengths[metal] = round(_um(lengths[level]), 6)
                result.widths[metal] = _um(plan.widths[level])
        for level, _, _ in cuts:
            cut = tech.VIAS[LAYERS[level]]
            result.vias[cut] = result.vias.get(cut, 0) + 1
        result.seconds = time.perf_counter() - start
        return result

    def run(self, target):
        result = Result()
        for job in self.jobs:
            # skip a mirror image, drawn with its template
            if job.name in self.pair_of and job.name not in self.partner:
                continue
            start = time.perf_counter()
            mirror = self.partner.get(job.name)
            current = max(job.current, mirror.current) if mirror else job.current
            plan = self._plan(job, current)
            plans = [(plan, False)]

            # add the mirror's obstacles
            if mirror is not None:
                image = self._plan(mirror, current)
                plan.wire = _either(plan.wire, self._mirrored(image.wire, len(LAYERS)))
                plan.via = _either(plan.via, self._mirrored(image.via, len(LAYERS) - 1))
                if mirror.net != job.net:
                    self._axis_band(plan)
                plans.append((image, True))

            # route and draw
            paths, stubs = self._tree(plan, self._clearance(plans))
            regions, cuts, lengths = self._shapes(plan, paths, stubs)
            flip = None if mirror is None else db.Trans(db.Trans.M90, 2 * self.axis, 0)
            regions = self._finish(plan, regions, image if mirror else None, flip)
            self._insert(target, job, regions, cuts)
            result.jobs[job.name] = self._report(plan, job, regions, cuts, lengths, start)

            # draw the mirror image
            if mirror is not None:
                start = time.perf_counter()
                images = [region.transformed(flip) for region in regions]
                image_cuts = [(level, box.transformed(flip), number) for level, box, number in cuts]
                self._insert(target, mirror, images, image_cuts)
                result.jobs[mirror.name] = self._report(plan, mirror, images, image_cuts, lengths, start)
        return result


def route(cell, jobs, area, mirrored=(), axis_x=None, keepout=()):
    """Route every job in cell within area into the child cell {cell.name}_route and check the result.

    A job that cannot be routed leaves the cell as it was. A result that fails check() is kept
    in the cell, so that it can be viewed.
    """
    start = time.perf_counter()
    _validate(jobs)
    layout = cell.layout()
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise RouteError(f"layout database unit {layout.dbu} um differs from the kit's {tech.DBU} um")
    name = f"{cell.name}_route"
    if layout.cell(name) is not None:
        raise RouteError(f"cell {name} already exists; route a cell once")

    router = _Router(cell, jobs, area, mirrored, axis_x, keepout)
    target = layout.create_cell(name)
    cell.insert(db.CellInstArray(target.cell_index(), db.Trans()))
    try:
        result = router.run(target)
    except RouteError:
        layout.delete_cell(target.cell_index())
        raise
    check(cell, jobs)
    result.seconds = time.perf_counter() - start
    return result
