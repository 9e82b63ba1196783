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
RISER_METAL = "Metal4"
MAX_PAD = 20.0         # widest landing or riser tried before its cuts are given up
BUS_GAP = 0.5          # unit outline to the first bus
RING_GAP = 0.6         # last bus, or the unit outline, to the ring's hole

# Every strap is centred on its unit: C rises, E falls, and B falls in two legs either side of E
STRAP_X = {"C": 0.0, "B": 0.0, "E": 0.0}
STRAP_METAL = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
LEG_CUTS = 3           # cuts across each base leg; the emitter strap takes the rest of the column


class RowError(ValueError):
    pass


@dataclass
class RowSpec:
    """What a matched HBT row connects: each device's C, B and E nets.

    Collectors land on buses above the row, bases and emitters on buses below it, so a net that
    both a collector and a base or emitter take (a diode, a cross-coupled clamp) is listed in top
    and in bottom. The order is common centroid with dummies at the ends, unless an explicit one
    is given: device names and X for a dummy, each device exactly as many times as its units,
    dummies only at the ends. That places what common_centroid refuses, such as two single
    units side by side (X A B X).
    """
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
        if set(self.devices) != set(self.units):
            raise RowError(f"{self.name}: devices {', '.join(sorted(self.devices))} and unit counts "
                           f"{', '.join(sorted(self.units))} do not name the same devices")
        try:
            if self.order:
                self.order = pattern.check_order(self.order, self.units)
            else:
                self.order = pattern.with_dummies(pattern.common_centroid(self.units), self.dummies)
        except pattern.PatternError as error:
            raise RowError(f"{self.name}: {error}") from None

        # every terminal needs a bus on its side of the row
        for side, terminals, nets in (("top", "C", self.top), ("bottom", "BE", self.bottom)):
            for device, pins in self.devices.items():
                for terminal in terminals:
                    if pins[terminal] not in nets:
                        raise RowError(f"{self.name}: {terminal} of {device} is on {pins[terminal]}, "
                                       f"which has no bus in {side}")
        for side, nets in (("top", self.top), ("bottom", self.bottom)):
            twice = sorted({net for net in nets if nets.count(net) > 1})
            if twice:
                raise RowError(f"{self.name}: {', '.join(twice)} listed twice in {side}")
        missing = sorted(set(self.top + self.bottom) - set(self.currents))
        if missing:
            raise RowError(f"{self.name}: bus nets without a current: {', '.join(missing)}")

    def joined(self):
        """Nets with a bus on both sides that need a riser; the bulk's two shields meet at the ring."""
        return [net for net in self.top if net in self.bottom and net != self.bulk]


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
    """A drawn row. A net with a bus on both sides has its upper bus in buses, which also holds its
    pin, its lower bus in lower and, unless it is the bulk, the Metal4 riser that joins the two in
    risers."""
    cell: object
    buses: dict          # net -> DBox of its bus, the upper one for a net on both sides
    ring: object
    order: list
    centres: dict        # device -> list of unit centre x, read back from the instances
    lower: dict = field(default_factory=dict)     # net -> DBox of its lower bus, for nets on both sides
    risers: dict = field(default_factory=dict)    # net -> DBox of the Metal4 riser that joins its buses

    def centroids(self):
        return {name: sum(xs) / len(xs) for name, xs in self.centres.items() if name != pattern.DUMMY}

    def row_centre(self):
        every = [x for xs in self.centres.values() for x in xs]
        return (min(every) + max(every)) / 2


def draw(layout, library, spec, labels=True, cell_name=None):
    """Place the row, strap every unit to its bus, ring it and label the ports.

    A net listed in top and in bottom gets a bus on each side. Its collectors land on the upper
    one and its bases and emitters on the lower one, and a Metal4 riser beyond the end of the row,
    sized for the net's current, joins the two through Via3 (the first such net on the left end,
    the next on the right, and so on). Only the upper bus is labelled.
    """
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
    upper, lower = {}, {}
    spacing = tech.rule("Mn.e")

    # wide enough for a Via3 landing of its current from above
    def bus_width(net):
        return max(tech.wire_width(BUS_METAL, spec.currents[net]), pad_size("Via2"),
                   pad_size("Via3", tech.cut_count("Via3", spec.currents[net])))

    y = outline.top + BUS_GAP
    for net in spec.top:
        width = bus_width(net)
        upper[net] = box(row_left, y, row_right, y + width)
        y += width + spacing
    top_edge = y - spacing if spec.top else outline.top
    y = outline.bottom - BUS_GAP
    for net in spec.bottom:
        width = bus_width(net)
        lower[net] = box(row_left, y - width, row_right, y)
        y -= width + spacing
    bottom_edge = y + spacing if spec.bottom else outline.bottom

    # place a riser beyond the row's ends for each net on both sides, alternating left and right
    risers = {}
    reach = {"left": row_left - BUS_GAP, "right": row_right + BUS_GAP}
    for index, net in enumerate(spec.joined()):
        side = "left" if index % 2 == 0 else "right"
        width = riser_width(spec.currents[net], upper[net].height())
        if side == "left":
            risers[net] = box(reach[side] - width, lower[net].bottom, reach[side], upper[net].top)
            reach[side] -= width + spacing
        else:
            risers[net] = box(reach[side], lower[net].bottom, reach[side] + width, upper[net].top)
            reach[side] += width + spacing
        for buses in (upper, lower):
            bus, riser = buses[net], risers[net]
            buses[net] = box(min(bus.left, riser.left), bus.bottom, max(bus.right, riser.right), bus.top)
    left_edge = min([row_left] + [riser.left for riser in risers.values()])
    right_edge = max([row_right] + [riser.right for riser in risers.values()])
    inner = db.DBox(left_edge - RING_GAP, bottom_edge - RING_GAP, right_edge + RING_GAP, top_edge + RING_GAP)
    ring = substrate_ring(cell, inner, spec.bulk)

    # a bus on the bulk net is a shield, carried out to the ring's sides
    for buses in (upper, lower):
        shield = buses.get(spec.bulk)
        if shield is None:
            continue
        left, right = ring.side("left"), ring.side("right")
        buses[spec.bulk] = shield = box(left.left, shield.bottom, right.right, shield.top)
        for side in (left, right):
            via_stack(cell, side.center().x, shield.center().y, "Metal1", BUS_METAL, spec.currents[spec.bulk] / 2,
                      width=side.width(), height=shield.height())
    for bus in list(upper.values()) + list(lower.values()):
        metal(cell, BUS_METAL, bus)

    # join the two buses of each such net through its riser
    for net, riser in risers.items():
        current = spec.currents[net]
        metal(cell, RISER_METAL, riser)
        for bus in (upper[net], lower[net]):
            pad = box(riser.left, bus.bottom, riser.right, bus.top)
            metal(cell, BUS_METAL, pad)
            metal(cell, RISER_METAL, pad)
            via_array(cell, tech.VIAS[BUS_METAL], pad, tech.cut_count(tech.VIAS[BUS_METAL], current))

    # strap each unit, collectors up and the rest down
    spans = strap_spans(pitch)
    for name, x, unit in placed:
        for terminal in ("C", "B", "E"):
            pin = unit.terminal(terminal)[0]
            if name == pattern.DUMMY:
                _strap_to_ring(cell, terminal, pin, x, spans, ring)
                continue
            net = spec.devices[name][terminal]
            current = unit_current(spec, name, terminal)
            bus = upper[net] if terminal == "C" else lower[net]
            _strap_to_bus(cell, f"{spec.name} {name} {terminal}", terminal, pin, x, spans, bus, current)

    buses = dict(upper)
    buses.update({net: bus for net, bus in lower.items() if net not in upper})
    if labels:
        for net, bus in buses.items():
            if net in spec.ports and net != spec.bulk:
                pin_box = box(bus.left, bus.bottom, bus.left + bus.height(), bus.top)
                label(cell, BUS_METAL, net, bus.left + bus.height() / 2, bus.center().y, pin_box)
        side = ring.side("left")
        label(cell, "Metal1", spec.bulk, side.center().x, side.center().y, side)
    both = {net: lower[net] for net in upper if net in lower}
    return Drawn(cell, buses, ring, list(spec.order), centres, both, risers)


def riser_width(current, height):
    """Width of a riser that carries current and lands its Via3 cuts on a bus of this height."""
    cut = tech.VIAS[BUS_METAL]
    return fitted_width(cut, max(tech.wire_width(RISER_METAL, current), pad_size(cut)), height, current)


def fitted_width(cut, width, height, current):
    """width, grown a grid step at a time until a pad of width x height holds the cuts that current needs."""
    needed = tech.cut_count(cut, current)
    while most_cuts(cut, round(width, 6), round(height, 6)) < needed:
        width = round(width + tech.rule("grid"), 6)
        if width > MAX_PAD:
            raise RowError(f"{needed} cuts of {cut} for {current * 1e3:.3f} mA do not fit a pad "
                           f"{height:.3f} um high")
    return width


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

    # land under the strap's own width where no span is set, with a pad that holds the cuts it needs
    pads = landings.get(terminal) or [(run.left - x, run.right - x) for run in runs]
    for left, right in pads:
        width = max(right - left, pad_size(tech.VIAS[strap_metal]))
        if terminal not in landings:
            width = fitted_width(tech.VIAS[strap_metal], width, bus.height(), current / len(pads))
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
