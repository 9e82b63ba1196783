"""Matched rppd resistor pair"""

import itertools
import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from gusset import device, pattern, tech
from gusset.circuit import Circuit
from gusset.draw import box, label, metal, pad_size, via_stack
from gusset.primitives.generated import Generated, GeneratorError
from gusset.primitives.guard_ring import substrate_ring

RESISTORS = ("A", "B")
PORTS = ["A1", "A2", "B1", "B2", "VSS"]

# Sizes signed off on their own. The first is the stage 1 load of the correlator: four 100 ohm
# segments of the load's 4 um width make R_L (400 ohm) at its 1 mA.
SIZES = {
    "rppd_array": {"segments": 4, "w": "4u", "l": "1.27u", "current": 1e-3},
    "rppd_array_x6": {"segments": 6, "w": "2u", "l": "2u", "current": 0.2e-3},
    "rppd_array_x8": {"segments": 8, "w": "0.5u", "l": "2.16u", "current": 20e-6},
}

MAX_SEGMENTS = 16
MIN_SIZE = 0.5                 # um, the rppd PCell's least w and l
CURRENT_PER_WIDTH = 1.2        # mA per um of width, the rppd PCell's Imax

SEGMENT_GAP = 0.6              # between neighbouring PCell outlines
TRACK_GAP = 0.4                # PCell pad row to the first join track
RING_GAP = 0.6                 # wiring or PCell outline to the ring's hole
JOIN_METAL = "Metal3"
STRAP_METAL = "Metal2"
PIN_METAL = "Metal2"


class RppdArrayError(GeneratorError):
    pass


@dataclass
class RppdSpec:
    """Two matched resistors, each a series chain of equal rppd segments."""
    name: str
    segments: int
    w: str
    l: str
    current: float                    # A, through each resistor
    nets: dict                        # port -> net of the user
    order: list = field(default_factory=list)

    def __post_init__(self):
        self.order = pattern.with_dummies(order(self.segments))

    @property
    def ports(self):
        found = []
        for port in PORTS:
            if self.nets[port] not in found:
                found.append(self.nets[port])
        return found

    @property
    def bulk(self):
        return self.nets["VSS"]

    def params(self):
        return {"w": self.w, "l": self.l, "b": "0"}


# Row order

def order(segments):
    """Row order of A and B, each centred on the row, with B the mirror image of A.

    Slots i and 2n-1-i form a pair, and A takes one slot of every pair, so the row read
    backwards swaps A and B. A's centroid is the row centre when the distances of its slots
    from the centre, signed, add up to zero; of the orders that do, the one that alternates
    most is taken (A B B A B A A B for four segments). No such order exists for an odd count
    or for two segments, so those are refused.
    """
    _check_count("segments", segments)
    if segments % 2 or segments < 4:
        raise RppdArrayError(f"{segments} segments a resistor cannot centre both A and B in one mirrored "
                             "row; give an even count of at least 4")
    if segments > MAX_SEGMENTS:
        raise RppdArrayError(f"{segments} segments a resistor is over the limit of {MAX_SEGMENTS}")
    last = 2 * segments - 1
    best = None

    # try every choice of the pairs in which A takes the far slot, A keeping the first slot
    for far in itertools.product((False, True), repeat=segments - 1):
        row = [""] * (last + 1)
        for pair, take_far in enumerate((False,) + far):
            near_slot, far_slot = pair, last - pair
            row[far_slot if take_far else near_slot] = "A"
            row[near_slot if take_far else far_slot] = "B"
        offset = sum(2 * slot - last for slot, name in enumerate(row) if name == "A")
        if offset:
            continue
        changes = sum(first != second for first, second in zip(row, row[1:]))
        if best is None or changes > best[0]:
            best = (changes, row)
    return best[1]


def _check_count(what, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RppdArrayError(f"{what} {value!r} is not an integer")
    if value <= 0:
        raise RppdArrayError(f"{what} {value} must be positive")


# Spec

def _matched(what, value, check):
    """One value for both resistors, given once or as {"A": ..., "B": ...}."""
    if isinstance(value, dict):
        unknown = set(value) - set(RESISTORS)
        if unknown:
            raise RppdArrayError(f"{what}: no resistor named {', '.join(sorted(map(str, unknown)))}; "
                                 f"the array holds {' and '.join(RESISTORS)}")
        missing = [name for name in RESISTORS if name not in value]
        if missing:
            raise RppdArrayError(f"{what}: no value for resistor {', '.join(missing)}")
        for name in RESISTORS:
            check(f"{what} of {name}", value[name])
        first, second = (value[name] for name in RESISTORS)
        if first != second:
            raise RppdArrayError(f"{what}: A has {first} and B has {second}; the two resistors "
                                 "of a matched pair must be equal")
        return first
    check(what, value)
    return value


def _check_length(what, value):
    if not isinstance(value, str):
        raise RppdArrayError(f"{what}: give a length as a string such as '2u', not {value!r}")
    length = device.to_um(value)
    if length < MIN_SIZE - 1e-9:
        raise RppdArrayError(f"{what} {value} is under the rppd minimum of {MIN_SIZE} um")
    steps = length / tech.rule("grid")
    if abs(steps - round(steps)) > 1e-6:
        raise RppdArrayError(f"{what} {value} is not on the {tech.rule('grid') * 1000:.0f} nm grid")


def spec(name="rppd_array", segments=4, w="4u", l="1.27u", current=1e-3, nets=None):
    """A matched pair of resistors, segments rppd segments of w x l each, carrying current (A)."""
    if not isinstance(name, str) or not name:
        raise RppdArrayError(f"cell name {name!r} is not a non-empty string")
    segments = _matched("segments", segments, _check_count)
    w = _matched("w", w, _check_length)
    l = _matched("l", l, _check_length)
    if isinstance(current, bool) or not isinstance(current, (int, float)) \
            or not math.isfinite(current) or current <= 0:
        raise RppdArrayError(f"current {current!r} must be a positive number of amperes")
    limit = CURRENT_PER_WIDTH * device.to_um(w) / tech.CURRENT_MARGIN
    if current * 1e3 > limit + 1e-12:
        raise RppdArrayError(f"{current * 1e3:g} mA is over the {limit:.3g} mA that a {w} wide rppd "
                             f"carries with a margin of {tech.CURRENT_MARGIN}")
    nets = dict(nets or {})
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise RppdArrayError(f"{name}: no port named {', '.join(sorted(map(str, unknown)))}; "
                             f"the ports are {', '.join(PORTS)}")
    for port, net in nets.items():
        if not isinstance(net, str) or not net:
            raise RppdArrayError(f"{name}: port {port} is renamed to {net!r}, not a net name")
        if re.fullmatch(r"[AB]_J\d+", net):
            raise RppdArrayError(f"{name}: port {port} is renamed to {net}, a name kept for the joins")
    order(segments)
    return RppdSpec(name, segments, w, l, float(current), {port: nets.get(port, port) for port in PORTS})


# Circuit

def chains(spec):
    """Each resistor's segments in series order: (slot, bottom net, top net) a segment.

    A runs left to right and starts at its first segment's bottom pad, so its joins take
    the top and bottom pads in turn. B is A turned half a revolution about the array centre:
    it runs right to left and starts at a top pad.
    """
    found = {}
    for resistor in RESISTORS:
        slots = [slot for slot, name in enumerate(spec.order) if name == resistor]
        if resistor == "B":
            slots.reverse()
        nets = [spec.nets[f"{resistor}1"]]
        nets += [f"{resistor}_J{index}" for index in range(1, len(slots))]
        nets.append(spec.nets[f"{resistor}2"])
        chain = []
        for index, slot in enumerate(slots):
            start, end = nets[index], nets[index + 1]
            starts_low = (index % 2 == 0) == (resistor == "A")
            chain.append((slot, start, end) if starts_low else (slot, end, start))
        found[resistor] = chain
    return found


def circuit(spec):
    """One rppd instance a segment, in row order, dummies tied to the bulk net at both ends."""
    result = Circuit(spec.name, spec.ports, spec.bulk)
    by_slot = {}
    for resistor, chain in chains(spec).items():
        for index, (slot, bottom, top) in enumerate(chain, start=1):
            by_slot[slot] = (f"{resistor}_{index}", resistor, bottom, top)
    dummy = 0
    for slot, name in enumerate(spec.order):
        if name == pattern.DUMMY:
            dummy += 1
            result.add(f"D{dummy}", "rppd", spec.params(), {"PLUS": spec.bulk, "MINUS": spec.bulk},
                       device="dummy", dummy=True)
            continue
        instance, resistor, bottom, top = by_slot[slot]
        result.add(instance, "rppd", spec.params(), {"PLUS": bottom, "MINUS": top}, device=resistor)

    # give every net of a chain the resistor's current
    currents = {spec.bulk: 0.0}
    for resistor in RESISTORS:
        for port in (f"{resistor}1", f"{resistor}2"):
            net = spec.nets[port]
            currents[net] = currents.get(net, 0.0) + spec.current
        for index in range(1, spec.segments):
            currents[f"{resistor}_J{index}"] = spec.current
    result.currents = currents
    result.check()
    return result


# Layout

def join_tracks(spec):
    """Track of every join of A, counted outward from its pad row from 1.

    B's joins are A's turned half a revolution, so a join of A on the top side shares its
    side with B's images of A's bottom joins. Tracks are shared out over both together, and
    each image keeps its original's track, so the two resistors see the same wiring.
    """
    chain = chains(spec)["A"]
    last = len(spec.order) - 1
    joins = []
    for index in range(len(chain) - 1):
        left, right = sorted((chain[index][0], chain[index + 1][0]))
        side = "top" if index % 2 == 0 else "bottom"
        joins.append((side, left, right))

    # the top side holds A's top joins and the images of its bottom joins
    spans = []
    for number, (side, left, right) in enumerate(joins):
        if side == "top":
            spans.append((left, right, number))
        else:
            spans.append((last - right, last - left, number))
    tracks = {}
    ends = []
    for left, right, number in sorted(spans):
        for track, end in enumerate(ends):
            if end < left:
                ends[track] = right
                tracks[number] = track + 1
                break
        else:
            ends.append(right)
            tracks[number] = len(ends)
    return [(side, left, right, tracks[number]) for number, (side, left, right) in enumerate(joins)]


def draw(layout, library, spec):
    """Place the row, join each resistor in series, ring it and label the ports."""
    cell = layout.create_cell(spec.name)
    params = spec.params()
    outline = library.cell("rppd", params).dbbox()
    pitch = tech.snap_up(outline.width() + SEGMENT_GAP)

    # place segments
    placed = []
    units = {}
    for slot, name in enumerate(spec.order):
        unit = library.place(cell, "rppd", params, slot * pitch, 0.0)
        placed.append(unit)
        units.setdefault(name, []).append(unit.instance.dbbox().center())
    row = cell.dbbox()

    # draw A's wiring apart, then copy it in twice, as drawn and turned half a revolution
    scratch = layout.create_cell(f"{spec.name}_half")
    wiring, joins = _draw_half(scratch, spec, placed)
    turn = db.Trans(db.Trans.R180, round((row.left + row.right) / tech.DBU),
                    round((row.bottom + row.top) / tech.DBU))
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            cell.shapes(index).insert(shape)
            cell.shapes(index).insert(shape, turn)
    layout.delete_cell(scratch.cell_index())
    image = db.DCplxTrans(1.0, 180, False, row.left + row.right, row.bottom + row.top)
    reach = wiring + wiring.transformed(image)
    tracks = {}
    for number, track_box in enumerate(joins, start=1):
        tracks[f"A_J{number}"] = (JOIN_METAL, track_box)
        tracks[f"B_J{number}"] = (JOIN_METAL, track_box.transformed(image))

    # ring the row and its wiring, and tie the dummies to it
    inner = db.DBox(min(row.left, reach.left) - RING_GAP, min(row.bottom, reach.bottom) - RING_GAP,
                    max(row.right, reach.right) + RING_GAP, max(row.top, reach.top) + RING_GAP)
    ring = substrate_ring(cell, inner, spec.bulk)
    for slot, name in enumerate(spec.order):
        if name == pattern.DUMMY:
            _tie_dummy(cell, placed[slot], ring)

    # label the ports on their pads
    pins = {}
    pads = {}
    for resistor, chain in chains(spec).items():
        terminal = "PLUS" if resistor == "A" else "MINUS"
        for port, (slot, _, _) in ((f"{resistor}1", chain[0]), (f"{resistor}2", chain[-1])):
            net = spec.nets[port]
            pad = placed[slot].terminal(terminal)[0]
            label(cell, PIN_METAL, net, pad.center().x, pad.center().y, pad)
            pins[net] = (PIN_METAL, pad)
            pads[port] = (PIN_METAL, pad)
    side = ring.side("left")
    label(cell, "Metal1", spec.bulk, side.center().x, side.center().y, side)
    pins[spec.bulk] = ("Metal1", side)
    return Generated(cell, pins, units, [ring], tracks, buses=pads)


def _draw_half(cell, spec, placed):
    """A's port pads, straps and joins; returns the box that they cover and each join's track."""
    chain = chains(spec)["A"]
    current = spec.current
    strap_width = tech.wire_width(STRAP_METAL, current)
    join_cut = tech.VIAS[STRAP_METAL]
    track_width = max(tech.wire_width(JOIN_METAL, current), pad_size(join_cut, tech.cut_count(join_cut, current)))
    track_pitch = tech.snap_up(track_width + tech.rule("Mn.e"))
    covered = db.DBox()
    joins = []

    # drop Via1 onto every pad of A, which is all that a port pad gets
    pad_edge = {}
    for slot, _, _ in chain:
        for terminal in ("PLUS", "MINUS"):
            pad = placed[slot].terminal(terminal)[0]
            via_stack(cell, pad.center().x, pad.center().y, "Metal1", STRAP_METAL, current,
                      width=pad.width(), height=pad.height())
            reach = pad_size("Via1", tech.cut_count("Via1", current)) / 2
            low, high = min(pad.bottom, pad.center().y - reach), max(pad.top, pad.center().y + reach)
            pad_edge[(slot, terminal)] = (low, high)
            covered += db.DBox(pad.left, low, pad.right, high)

    # run a strap out from both pads of each join to its track, and the track between them
    for index, (side, left, right, track) in enumerate(join_tracks(spec)):
        terminal = "MINUS" if side == "top" else "PLUS"
        ends = (chain[index][0], chain[index + 1][0])
        if side == "top":
            edge = max(pad_edge[(slot, terminal)][1] for slot in ends)
            y = edge + TRACK_GAP + track_width / 2 + (track - 1) * track_pitch
        else:
            edge = min(pad_edge[(slot, terminal)][0] for slot in ends)
            y = edge - TRACK_GAP - track_width / 2 - (track - 1) * track_pitch
        y = tech.snap(y)
        xs = []
        for slot in ends:
            pad = placed[slot].terminal(terminal)[0]
            x = pad.center().x
            xs.append(x)
            metal(cell, STRAP_METAL, box(x - strap_width / 2, pad.center().y, x + strap_width / 2, y))
            via_stack(cell, x, y, STRAP_METAL, JOIN_METAL, current, width=strap_width, height=track_width)
        half = max(strap_width, track_width) / 2
        track_box = box(min(xs) - half, y - track_width / 2, max(xs) + half, y + track_width / 2)
        metal(cell, JOIN_METAL, track_box)
        covered += track_box
        joins.append(track_box)
    return covered, joins


def _tie_dummy(cell, unit, ring):
    """Metal1 from each pad of a dummy to the ring side beyond it."""
    width = tech.wire_width("Metal1", 0.0)
    for terminal, side_name in (("PLUS", "bottom"), ("MINUS", "top")):
        pad = unit.terminal(terminal)[0]
        x, y = pad.center().x, ring.side(side_name).center().y
        metal(cell, "Metal1", box(x - width / 2, min(pad.center().y, y), x + width / 2, max(pad.center().y, y)))
