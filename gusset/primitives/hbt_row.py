"""Matched npn13G2 row"""

import math
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from gusset import device, pattern, tech
from gusset.circuit import Circuit
from gusset.draw import box, label, metal, pad_size, via_array, via_stack
from gusset.primitives.guard_ring import substrate_ring

UNIT = {"Nx": 1}
BUS_METAL = "Metal3"
BUS_GAP = 0.5          # unit outline to the first bus
RING_GAP = 0.6         # last bus, or the unit outline, to the ring's hole

# Every strap is centred on its unit: C rises, E falls, and B falls in two legs either side of E
STRAP_X = {"C": 0.0, "B": 0.0, "E": 0.0}
STRAP_METAL = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
LEG_CUTS = 3           # cuts across each base leg; the emitter strap takes the rest of the column


@dataclass
class RowSpec:
    """What a matched HBT row connects: each device's C, B and E nets."""
    name: str
    devices: dict                     # device -> {"C": net, "B": net, "E": net}
    units: dict                       # device -> unit count
    currents: dict                    # net -> DC current (A)
    top: list                         # bus nets above the row, nearest first
    bottom: list                      # bus nets below the row, nearest first
    ports: list
    bulk: str = "VSS"
    dummies: int = 1
    order: list = field(default_factory=list)

    def __post_init__(self):
        self.order = pattern.with_dummies(pattern.common_centroid(self.units), self.dummies)


def renamed(name, connections, ports, units, currents, top, bottom, nets=None):
    """A RowSpec from a primitive's own port names, renamed to the nets of its user."""
    nets = dict(nets or {})
    unknown = set(nets) - set(ports)
    if unknown:
        raise ValueError(f"{name}: no port named {', '.join(sorted(unknown))}")
    rename = {port: nets.get(port, port) for port in ports}
    devices = {device: {terminal: rename[net] for terminal, net in pins.items()}
               for device, pins in connections.items()}
    return RowSpec(
        name=name,
        devices=devices,
        units={device: units for device in connections},
        currents={rename[port]: current for port, current in currents.items()},
        top=[rename[port] for port in top],
        bottom=[rename[port] for port in bottom],
        ports=[rename[port] for port in ports],
        bulk=rename["VSS"],
    )


def circuit(spec):
    """One instance a unit, in row order, dummies tied to the bulk net."""
    result = Circuit(spec.name, list(spec.ports), spec.bulk)
    counters = {}
    dummy = 0
    for slot in spec.order:
        if slot == pattern.DUMMY:
            dummy += 1
            result.add(f"D{dummy}", "npn13G2", UNIT,
                       {"C": spec.bulk, "B": spec.bulk, "E": spec.bulk}, device="dummy", dummy=True)
            continue
        counters[slot] = counters.get(slot, 0) + 1
        result.add(f"{slot}_{counters[slot]}", "npn13G2", UNIT, dict(spec.devices[slot]), device=slot)
    result.currents = dict(spec.currents)
    result.currents.setdefault(spec.bulk, 0.0)
    result.check()
    return result


def unit_current(spec, device, terminal):
    """DC current of one unit's terminal, as its net's share."""
    net = spec.devices[device][terminal]
    sharing = sum(spec.units[other] for other, pins in spec.devices.items() if pins[terminal] == net)
    return spec.currents[net] / sharing


@dataclass
class Drawn:
    cell: object
    buses: dict          # net -> DBox of its bus
    ring: object
    order: list
    centres: dict        # device -> list of unit centre x, read back from the instances

    def centroids(self):
        return {name: sum(xs) / len(xs) for name, xs in self.centres.items() if name != pattern.DUMMY}

    def row_centre(self):
        every = [x for xs in self.centres.values() for x in xs]
        return (min(every) + max(every)) / 2


def draw(layout, library, spec, labels=True, cell_name=None):
    """Place the row, strap every unit to its bus, ring it and label the ports."""
    cell = layout.create_cell(cell_name or spec.name)
    pitch = tech.rule("hbt_pitch_x")
    outline = library.cell("npn13G2", UNIT).dbbox()

    # place units
    placed = []
    centres = {}
    for slot, name in enumerate(spec.order):
        x = slot * pitch
        unit = library.place(cell, "npn13G2", UNIT, x, 0.0)
        placed.append((name, x, unit))
        centres.setdefault(name, []).append(unit.instance.dcplx_trans.disp.x)
    intrusions = device.trans_intrusions(cell)
    if intrusions:
        intruder, victim, area = intrusions[0]
        raise ValueError(f"{spec.name}: the unit at x = {intruder:.3f} um puts {area:.4f} um2 into "
                         f"the TRANS area of the unit at x = {victim:.3f} um")
    row_left = outline.left
    row_right = (len(spec.order) - 1) * pitch + outline.right

    # lay out buses above and below, each at least as wide as a via pad
    buses = {}
    spacing = tech.rule("Mn.e")

    def bus_width(net):
        return max(tech.wire_width(BUS_METAL, spec.currents[net]), pad_size("Via2"))

    y = outline.top + BUS_GAP
    for net in spec.top:
        width = bus_width(net)
        buses[net] = box(row_left, y, row_right, y + width)
        y += width + spacing
    top_edge = y - spacing if spec.top else outline.top
    y = outline.bottom - BUS_GAP
    for net in spec.bottom:
        width = bus_width(net)
        buses[net] = box(row_left, y - width, row_right, y)
        y -= width + spacing
    bottom_edge = y + spacing if spec.bottom else outline.bottom
    inner = db.DBox(row_left - RING_GAP, bottom_edge - RING_GAP, row_right + RING_GAP, top_edge + RING_GAP)
    ring = substrate_ring(cell, inner, spec.bulk)

    # a bus on the bulk net is a shield, carried out to the ring's sides
    shield = buses.get(spec.bulk)
    if shield is not None:
        left, right = ring.side("left"), ring.side("right")
        buses[spec.bulk] = shield = box(left.left, shield.bottom, right.right, shield.top)
        for side in (left, right):
            via_stack(cell, side.center().x, shield.center().y, "Metal1", BUS_METAL, 0.0,
                      width=side.width(), height=shield.height())
    for bus in buses.values():
        metal(cell, BUS_METAL, bus)

    # strap each unit
    spans = strap_spans(pitch)
    for name, x, unit in placed:
        for terminal in ("C", "B", "E"):
            pin = unit.terminal(terminal)[0]
            if name == pattern.DUMMY:
                _strap_to_ring(cell, terminal, pin, x, spans, ring)
                continue
            net = spec.devices[name][terminal]
            current = unit_current(spec, name, terminal)
            _strap_to_bus(cell, f"{spec.name} {name} {terminal}", terminal, pin, x, spans, buses[net], current)

    if labels:
        for net, bus in buses.items():
            if net in spec.ports and net != spec.bulk:
                pin_box = box(bus.left, bus.bottom, bus.left + bus.height(), bus.top)
                label(cell, BUS_METAL, net, bus.left + bus.height() / 2, bus.center().y, pin_box)
        side = ring.side("left")
        label(cell, "Metal1", spec.bulk, side.center().x, side.center().y, side)
    return Drawn(cell, buses, ring, list(spec.order), centres)


def strap_spans(pitch):
    """Strap and landing spans across a unit, as (left, right) from its centre, by terminal.

    Each unit keeps its Metal1 and Metal2 inside a column one wide space narrower than the pitch,
    so that neighbours never come closer than the rule. E lands across the whole column and B under
    each of its legs. C keeps the width its current needs: its resistance costs no G_m, and a wider
    strap, a bus pitch longer on OUTN than on OUTP, unbalances the pair at 25 GHz.
    """
    wide_space = max(tech.rule("M1.e"), tech.rule("Mn.e"))
    grid = tech.rule("grid")
    half = round(math.floor((pitch - wide_space) / 2 / grid + 1e-9) * grid, 6)
    enclosure = max(tech.rule("V1.c1"), tech.rule("Vn.c1"))
    size = max(tech.rule("V1.a"), tech.rule("Vn.a"))
    space = max(tech.rule("V1.b"), tech.rule("Vn.b"))
    leg = tech.snap_up(2 * enclosure + LEG_CUTS * size + (LEG_CUTS - 1) * space)
    emitter = tech.snap(half - leg - tech.rule("Mn.e"))
    if emitter <= 0:
        raise ValueError(f"a pitch of {pitch} um leaves no room for the emitter strap between the base legs")
    column = (-half, half)
    legs = [(-half, tech.snap(leg - half)), (tech.snap(half - leg), half)]
    straps = {"B": legs, "E": [(-emitter, emitter)]}
    landings = {"B": legs, "E": [column]}
    return straps, landings


@lru_cache(maxsize=None)
def most_cuts(cut, width, height):
    """The most cuts of one via layer that draw.via_array places in a width x height pad."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    scratch = layout.create_cell("scratch")
    pad = db.DBox(0, 0, width, height)
    count = 0
    while True:
        try:
            via_array(scratch, cut, pad, count + 1)
        except tech.TechError:
            return count
        count += 1
        scratch.clear_shapes()


def _landing(cell, where, pad, bottom, top, current):
    """Pads on every metal from bottom to top, each via level filled with as many cuts as fit."""
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    for level in range(low, high):
        below, above = tech.METALS[level], tech.METALS[level + 1]
        cut = tech.VIAS[below]
        count = most_cuts(cut, round(pad.width(), 6), round(pad.height(), 6))
        needed = tech.cut_count(cut, current)
        if count < needed:
            raise ValueError(f"{where}: {count} cuts of {cut} fit in its landing of {pad.width():.3f} x "
                             f"{pad.height():.3f} um, and {current * 1e3:.3f} mA needs {needed}")
        metal(cell, below, pad)
        metal(cell, above, pad)
        via_array(cell, cut, pad, count)


def _strap_boxes(terminal, pin, x, straps, y_end, current):
    """The runs of one terminal's strap from its pin to y_end, and for B the bar that feeds its legs.

    The bar follows the base pin out to the legs, under the emitter strap.
    """
    y_pin = pin.center().y
    if terminal == "C":
        # snap one edge and keep the whole width, which may be an odd number of grid steps
        width = tech.wire_width(STRAP_METAL["C"], current)
        left = tech.snap(x - width / 2)
        return [box(left, y_pin, left + width, y_end)], []
    if terminal == "E":
        return [box(x + left, y_pin, x + right, y_end) for left, right in straps["E"]], []
    legs = straps["B"]
    bar = box(x + legs[0][0], pin.bottom, x + legs[-1][1], pin.top)
    return [box(x + left, pin.top, x + right, y_end) for left, right in legs], [bar]


def _strap_to_bus(cell, where, terminal, pin, x, spans, bus, current):
    straps, landings = spans
    strap_metal = STRAP_METAL[terminal]
    runs, bars = _strap_boxes(terminal, pin, x, straps, bus.center().y, current)

    # each run and bar carries its share of the unit's current
    share = current / len(runs)
    needed = tech.wire_width(strap_metal, share)
    narrowest = min([run.width() for run in runs] + [bar.height() for bar in bars])
    if narrowest < needed - 1e-9:
        raise ValueError(f"{where}: a strap of {narrowest:.3f} um is narrower than the {needed:.3f} um "
                         f"that {share * 1e3:.3f} mA needs")
    for shape in runs + bars:
        metal(cell, strap_metal, shape)

    # land under the strap's own width where no span is set, with a pad no smaller than one cut needs
    pads = landings.get(terminal) or [(run.left - x, run.right - x) for run in runs]
    for left, right in pads:
        width = max(right - left, pad_size(tech.VIAS[strap_metal]))
        start = tech.snap(x + (left + right - width) / 2)
        pad = box(start, bus.bottom, start + width, bus.top)
        _landing(cell, where, pad, strap_metal, BUS_METAL, current / len(pads))


def _strap_to_ring(cell, terminal, pin, x, spans, ring):
    straps, _ = spans
    side = ring.side("top" if terminal == "C" else "bottom")
    strap_metal = STRAP_METAL[terminal]
    runs, bars = _strap_boxes(terminal, pin, x, straps, side.center().y, 0.0)
    for shape in runs + bars:
        metal(cell, strap_metal, shape)

    # the Metal1 pad must hold a cut, so it overhangs the ring's narrower side
    if strap_metal != "Metal1":
        height = max(side.height(), pad_size(tech.VIAS["Metal1"]))
        y = side.center().y
        for run in runs:
            pad = box(run.left, y - height / 2, run.right, y + height / 2)
            _landing(cell, f"{terminal} of the dummy at x = {x:.3f} um", pad, "Metal1", strap_metal, 0.0)
