"""Matched npn13G2 row"""

from dataclasses import dataclass, field

import klayout.db as db

from gusset import device, pattern, tech
from gusset.circuit import Circuit
from gusset.draw import box, label, metal, pad_size, via_stack
from gusset.primitives.guard_ring import substrate_ring

UNIT = {"Nx": 1}
BUS_METAL = "Metal3"
BUS_GAP = 0.5          # unit outline to the first bus
RING_GAP = 0.6         # last bus, or the unit outline, to the ring's hole

# Strap offsets from a unit's centre (um): C rises at the centre, B and E fall apart
STRAP_X = {"C": 0.0, "B": -0.55, "E": 0.5}
STRAP_METAL = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}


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
    for name, x, unit in placed:
        for terminal in ("C", "B", "E"):
            pin = unit.terminal(terminal)[0]
            strap_metal = STRAP_METAL[terminal]
            sx = x + STRAP_X[terminal]
            if name == pattern.DUMMY:
                _strap_to_ring(cell, terminal, pin, sx, ring, strap_metal)
                continue
            net = spec.devices[name][terminal]
            current = unit_current(spec, name, terminal)
            _strap_to_bus(cell, pin, sx, buses[net], strap_metal, current)

    if labels:
        for net, bus in buses.items():
            if net in spec.ports and net != spec.bulk:
                pin_box = box(bus.left, bus.bottom, bus.left + bus.height(), bus.top)
                label(cell, BUS_METAL, net, bus.left + bus.height() / 2, bus.center().y, pin_box)
        side = ring.side("left")
        label(cell, "Metal1", spec.bulk, side.center().x, side.center().y, side)
    return Drawn(cell, buses, ring, list(spec.order), centres)


def _strap_to_bus(cell, pin, x, bus, strap_metal, current):
    width = tech.wire_width(strap_metal, current)
    y_pin = pin.center().y
    y_bus = bus.center().y
    metal(cell, strap_metal, box(x - width / 2, min(y_pin, y_bus), x + width / 2, max(y_pin, y_bus)))
    via_stack(cell, x, y_bus, strap_metal, BUS_METAL, current, width=width, height=bus.height())


def _strap_to_ring(cell, terminal, pin, x, ring, strap_metal):
    side = ring.side("top" if terminal == "C" else "bottom")
    width = tech.wire_width(strap_metal, 0.0)
    y_pin = pin.center().y
    y_ring = side.center().y
    metal(cell, strap_metal, box(x - width / 2, min(y_pin, y_ring), x + width / 2, max(y_pin, y_ring)))
    if strap_metal != "Metal1":
        via_stack(cell, x, y_ring, "Metal1", strap_metal, 0.0, width=width, height=side.height())
