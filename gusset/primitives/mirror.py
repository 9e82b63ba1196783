"""Matched current mirror"""

import math
from dataclasses import dataclass, field

from gusset import device, pattern, tech
from gusset.circuit import Circuit
from gusset.draw import add, box, gate_contact_heights, label, layer_index, metal, pad_size, single_cut, via_stack
from gusset.primitives import guard_ring
from gusset.primitives.generated import Generated, GeneratorError

REFERENCE = "IN"

# PCells the mirror draws, each with its rail (source and body) and ring
RAILS = {"nmos": "VSS", "nmosHV": "VSS", "pmosHV": "VDD"}
RINGS = {"nmos": "substrate_ring", "nmosHV": "substrate_ring", "pmosHV": "nwell_ring"}

# Shortest channel (SG13G2 Layout Rules, Section 5.8, Gat.a, Gat.a3 and Gat.a4)
MIN_LENGTH = {"nmos": 0.13, "nmosHV": 0.45, "pmosHV": 0.40}

# The drain's Via1 pad must fit on the finger's own Metal1 strip
MIN_WIDTH = 0.40

UNIT_FINGERS = "1"
BUS_METAL = "Metal3"
BUS_GAP = 0.5          # gate strap to the first bus
RAIL_GAP = 0.3         # Activ to the rail
RING_GAP = 0.6         # PCell outline, rail or last bus to the ring's hole

# The rail is wider than its current needs. The curvature of its potential along the row is
# the one drop that the common-centroid order does not cancel.
RAIL_WIDTH = 2.0

SIZES = {
    "mirror_n": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 4, "outputs": [4], "current": 50e-6},
    "mirror_n_x3": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 2, "outputs": [6], "current": 50e-6},
    # stage 2 CMFB diode (4u/1u) and both output sinks (36u/1u)
    "mirror_n_x9": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 2, "outputs": [18, 18],
                    "current": 50e-6},
    # PGATE diode and the tail source (20u/0.5u each)
    "mirror_p": {"pcell": "pmosHV", "w": "5u", "l": "0.5u", "reference": 4, "outputs": [4], "current": 50e-6},
    # Stage 2 load: 15u/0.5u diode and 45u/0.5u output. Fingers of 2.5 um make both groups even,
    # where the correlator's 5 um fingers would give two odd groups (3 and 9).
    "mirror_p_x3": {"pcell": "pmosHV", "w": "2.5u", "l": "0.5u", "reference": 6, "outputs": [18],
                    "current": 150e-6},
    # PGATE diode and the replica source (80u/0.5u)
    "mirror_p_x4": {"pcell": "pmosHV", "w": "5u", "l": "0.5u", "reference": 4, "outputs": [16],
                    "current": 50e-6},
}


class MirrorError(GeneratorError):
    pass


@dataclass
class MirrorSpec:
    name: str
    pcell: str
    unit: dict                        # PCell parameters of one finger
    groups: dict                      # port -> unit count, the reference first
    current: float                    # reference current (A)
    rail: str
    order: list = field(default_factory=list)

    def offsets(self):
        """Each group's centroid less the row centre, in unit pitches."""
        centre = pattern.row_centre(self.order)
        return {port: centroid - centre for port, centroid in pattern.centroids(self.order).items()}

    @property
    def outputs(self):
        return [port for port in self.groups if port != REFERENCE]

    @property
    def ports(self):
        return list(self.groups) + [self.rail]

    def ratio(self, port):
        return self.groups[port] / self.groups[REFERENCE]

    def unit_current(self):
        return self.current / self.groups[REFERENCE]

    def currents(self):
        found = {port: self.current * self.ratio(port) for port in self.groups}
        found[self.rail] = sum(found.values())
        return found


def output_names(count):
    return ["OUT"] if count == 1 else [f"OUT{index}" for index in range(1, count + 1)]


def _check_count(name, port, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MirrorError(f"{name}: unit count {value!r} of {port} is not an integer")
    if value <= 0:
        raise MirrorError(f"{name}: unit count {value} of {port} must be at least 1")


def _check_length(name, parameter, value, least):
    if not isinstance(value, str):
        raise MirrorError(f"{name}: give {parameter} as a string such as '1u', not {value!r}")
    try:
        length = device.to_um(value)
    except device.DeviceError as error:
        raise MirrorError(f"{name}: {error}") from None
    if length < least - 1e-9:
        raise MirrorError(f"{name}: {parameter} = {value} is under the {least} um that the mirror draws")


def spec(name, pcell="nmos", w="2u", l="1u", reference=2, outputs=(2,), current=50e-6, order=None):
    """A mirror of one reference and its outputs, each a group of unit fingers w/l.

    The row is common centroid with a dummy at each end. Where exactly two groups have an odd
    unit count, their odd units take the two middle slots, the first group's on the left, and
    every even group stays centred (pattern.odd_pair); offsets() gives how far each centroid
    then lies from the centre. An explicit order (ports and X for a dummy, dummies only at the
    ends) replaces either.
    """
    if not isinstance(name, str) or not name:
        raise MirrorError(f"cell name {name!r} is not a non-empty string")
    if pcell not in device.TERMINALS:
        raise MirrorError(f"{name}: unknown PCell {pcell!r}; the mirror draws {', '.join(RAILS)}")
    if pcell not in RAILS:
        raise MirrorError(f"{name}: PCell {pcell} is not a kind the mirror draws; it draws "
                          + ", ".join(f"{known} (rail {rail})" for known, rail in RAILS.items()))

    # check the unit finger
    _check_length(name, "w", w, MIN_WIDTH)
    _check_length(name, "l", l, MIN_LENGTH[pcell])
    unit = {"w": w, "l": l, "ng": UNIT_FINGERS}
    try:
        device.check_traps(pcell, unit)
    except device.DeviceError as error:
        raise MirrorError(f"{name}: {error}") from None

    # check the counts and the current
    if not isinstance(outputs, (list, tuple)) or not outputs:
        raise MirrorError(f"{name}: outputs {outputs!r} is not a non-empty list of unit counts")
    ports = output_names(len(outputs))
    groups = {REFERENCE: reference, **dict(zip(ports, outputs))}
    for port, count in groups.items():
        _check_count(name, port, count)
    if isinstance(current, bool) or not isinstance(current, (int, float)) \
            or not math.isfinite(current) or current <= 0:
        raise MirrorError(f"{name}: reference current {current!r} A is not a positive number")

    # order the row
    odd = [port for port, count in groups.items() if count % 2]
    if order is None and len(odd) > 2:
        raise MirrorError(f"{name}: groups {', '.join(odd)} have odd unit counts; a row centres one odd group "
                          "or places two as a pair about its centre, so give an explicit order")
    try:
        if order is not None:
            order = pattern.check_order(order, groups)
        elif len(odd) == 2:
            order = pattern.with_dummies(pattern.odd_pair(groups))
        else:
            order = pattern.with_dummies(pattern.common_centroid(groups))
    except pattern.PatternError as error:
        raise MirrorError(f"{name}: {error}") from None
    return MirrorSpec(name, pcell, unit, groups, float(current), RAILS[pcell], order)


def circuit(spec):
    """One instance a unit finger in row order, dummies shorted to the rail."""
    result = Circuit(spec.name, spec.ports, spec.rail)
    counters = {}
    dummies = 0
    for slot in spec.order:
        if slot == pattern.DUMMY:
            dummies += 1
            result.add(f"MD{dummies}", spec.pcell, spec.unit,
                       {"D": spec.rail, "G": spec.rail, "S": spec.rail}, device="dummy", dummy=True)
            continue
        counters[slot] = counters.get(slot, 0) + 1
        result.add(f"M{slot}_{counters[slot]}", spec.pcell, spec.unit,
                   {"D": slot, "G": REFERENCE, "S": spec.rail}, device=slot)
    result.currents = spec.currents()
    result.check()
    return result


def draw(layout, library, spec):
    """Place the row, strap gates, drains and sources, ring it and label the ports."""
    cell = layout.create_cell(spec.name)
    unit_cell = library.cell(spec.pcell, spec.unit)
    activ = unit_cell.dbbox(layer_index(layout, "Activ.drawing"))
    pitch = tech.snap_up(activ.width() + tech.rule("Act.b"))
    unit_current = spec.unit_current()
    currents = spec.currents()

    # place units
    placed = []
    units = {}
    for slot, name in enumerate(spec.order):
        unit = library.place(cell, spec.pcell, spec.unit, slot * pitch, 0.0)
        placed.append((name, unit))
        units.setdefault(name, []).append(unit.instance.dbbox().center())
    row_left = placed[0][1].bbox().left
    row_right = placed[-1][1].bbox().right
    active = [unit for name, unit in placed if name != pattern.DUMMY]

    # set the heights of the gate contacts and their Metal1 strap
    top = activ.top
    contact = tech.rule("Cnt.a")
    contact_bottom, strap_bottom, strap_top, pad_top = gate_contact_heights(top)

    # contact every gate
    for name, unit in placed:
        gate = unit.terminal("G")[0]
        x = gate.center().x
        half = max(gate.width(), contact + 2 * tech.rule("Cnt.d")) / 2
        add(cell, "GatPoly.drawing", box(x - half, top + tech.rule("Gat.d"), x + half, pad_top))
        add(cell, "Cont.drawing", box(x - contact / 2, contact_bottom, x + contact / 2, contact_bottom + contact))

    # strap the active gates, reaching past the outer drains for the reference's Via1
    overhang = tech.rule("V1.a") / 2 + tech.rule("V1.c1")
    first_source = active[0].terminal("S")[0].center().x
    last_drain = active[-1].terminal("D")[0].center().x
    metal(cell, "Metal1", box(first_source - overhang, strap_bottom, last_drain + overhang, strap_top))

    # lay out the buses above, the reference nearest
    buses = {}
    spacing = tech.rule("Mn.e")
    y = strap_top + BUS_GAP
    for port in spec.groups:
        # wide enough for a Via3 landing of its current from above
        width = max(tech.wire_width(BUS_METAL, currents[port]), pad_size("Via2"),
                    pad_size("Via3", tech.cut_count("Via3", currents[port])))
        buses[port] = box(row_left, y, row_right, y + width)
        metal(cell, BUS_METAL, buses[port])
        y += width + spacing
    bus_top = y - spacing

    # ring the row, with the rail below it
    rail_width = max(RAIL_WIDTH, tech.wire_width("Metal1", currents[spec.rail]),
                     tech.wire_width("Metal2", currents[spec.rail]))
    rail_top = activ.bottom - RAIL_GAP
    rail_bottom = rail_top - rail_width
    inner = box(row_left - RING_GAP, rail_bottom - RING_GAP, row_right + RING_GAP, bus_top + RING_GAP)
    ring = _ring(spec, cell, inner)
    outside = [unit for _, unit in placed if not unit.bbox().inside(ring.inner)]
    if outside:
        raise MirrorError(f"{spec.name}: the unit at x = {outside[0].bbox().left:.3f} um is not inside its ring")

    # run the rail on Metal1 from ring to ring and on Metal2 along the row
    rail = box(ring.side("left").left, rail_bottom, ring.side("right").right, rail_top)
    metal(cell, "Metal1", rail)
    upper_rail = box(row_left, rail_bottom, row_right, rail_top)
    metal(cell, "Metal2", upper_rail)
    for _, unit in placed:
        via_stack(cell, unit.terminal("G")[0].center().x, rail.center().y, "Metal1", "Metal2",
                  unit_current, height=rail_width)

    # strap each unit
    for name, unit in placed:
        source = unit.terminal("S")[0]
        drain = unit.terminal("D")[0]
        if name == pattern.DUMMY:
            _strap_dummy(cell, source, drain, rail_top, strap_bottom, strap_top)
            continue
        width = max(source.width(), tech.wire_width("Metal1", unit_current))
        x = source.center().x
        metal(cell, "Metal1", box(x - width / 2, rail_top, x + width / 2, source.bottom))
        _strap_drain(cell, drain, buses[name], unit_current, name == REFERENCE, strap_bottom, strap_top)

    # label the ports
    pins = {}
    for port, bus in buses.items():
        pin_box = box(bus.left, bus.bottom, bus.left + bus.height(), bus.top)
        label(cell, BUS_METAL, port, pin_box.center().x, pin_box.center().y, pin_box)
        pins[port] = (BUS_METAL, pin_box)
    pin_box = box(upper_rail.left, upper_rail.bottom, upper_rail.left + rail_width, upper_rail.top)
    label(cell, "Metal2", spec.rail, pin_box.center().x, pin_box.center().y, pin_box)
    pins[spec.rail] = ("Metal2", pin_box)
    whole = {port: (BUS_METAL, bus) for port, bus in buses.items()}
    return Generated(cell, pins, units, [ring], buses=whole)


def _ring(spec, cell, inner):
    drawer = getattr(guard_ring, RINGS[spec.pcell], None)
    if drawer is None:
        raise MirrorError(f"{spec.name}: gusset.primitives.guard_ring has no {RINGS[spec.pcell]}, "
                          f"which a {spec.pcell} mirror needs")
    return drawer(cell, inner, net=spec.rail)


def _strap_drain(cell, drain, bus, current, diode, strap_bottom, strap_top):
    """Via1 on the drain strip, Metal2 up to the bus, and Via1 to the gate strap for the reference."""
    width = tech.wire_width("Metal2", current)
    x = drain.center().x
    y = drain.center().y
    via_stack(cell, x, y, "Metal1", "Metal2", current, width=width)
    metal(cell, "Metal2", box(x - width / 2, y, x + width / 2, bus.center().y))
    via_stack(cell, x, bus.center().y, "Metal2", BUS_METAL, current, width=width, height=bus.height())
    if diode:
        # one cut, drawn alone because via_array wants endcaps on all four sides
        single_cut(cell, "Via1", x, (strap_bottom + strap_top) / 2)


def _strap_dummy(cell, source, drain, rail_top, strap_bottom, strap_top):
    """Source, drain and gate of a dummy joined in Metal1 and run down to the rail."""
    for strip in (source, drain):
        metal(cell, "Metal1", box(strip.left, rail_top, strip.right, strap_top))
    metal(cell, "Metal1", box(source.left, strap_bottom, drain.right, strap_top))
