"""Correlator layouts"""

import klayout.db as db

from designs.correlator import circuit
from gusset import tech
from gusset.draw import box, label, metal, via_stack
from gusset.primitives import hbt_row

RING_SPACE = 1.0      # between the quad's and the pair's rings
LINK_METAL = "Metal4"
LINK_INSET = 0.8      # first link from the bus end
LINK_STEP = 1.4       # EA links outside, EB links inside


def multiplier_core(layout, library):
    """The quad over the pair, emitters linked to the RF collectors on Metal4."""
    quad_spec = circuit.quad_spec()
    pair_spec = circuit.pair_spec()
    core = circuit.multiplier_core()
    pair = hbt_row.draw(layout, library, pair_spec, labels=False)
    quad = hbt_row.draw(layout, library, quad_spec, labels=False)

    top = layout.create_cell("multiplier_core")
    offset = pair.ring.outer.top + RING_SPACE - quad.ring.outer.bottom
    top.insert(db.DCellInstArray(pair.cell.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(quad.cell.cell_index(), db.DTrans(0, offset)))

    def shifted(bus):
        return bus.moved(0, offset)

    # join the rings at both ends
    for side in ("left", "right"):
        lower = pair.ring.side(side)
        upper = quad.ring.side(side).moved(0, offset)
        metal(top, "Metal1", box(lower.left, lower.top - lower.width(), lower.right, upper.bottom + lower.width()))

    # link the quad emitters to the RF collectors
    for index, net in enumerate(("EA", "EB")):
        upper = shifted(quad.buses[net])
        lower = pair.buses[net]
        links = 2
        current = core.current(net) / links
        width = tech.wire_width(LINK_METAL, current)
        inset = LINK_INSET + index * LINK_STEP
        for x in (upper.left + inset, upper.right - inset):
            metal(top, LINK_METAL, box(x - width / 2, lower.center().y, x + width / 2, upper.center().y))
            for bus in (upper, lower):
                via_stack(top, x, bus.center().y, hbt_row.BUS_METAL, LINK_METAL, current,
                          width=width, height=bus.height())

    # label every net in the top cell
    buses = {net: shifted(bus) for net, bus in quad.buses.items()}
    for net, bus in pair.buses.items():
        buses.setdefault(net, bus)
    for net in core.nets():
        if net == core.bulk:
            continue
        bus = buses[net]
        x = bus.center().x
        pin_box = None
        if net in core.ports:
            pin_box = box(x - bus.height() / 2, bus.bottom, x + bus.height() / 2, bus.top)
        label(top, hbt_row.BUS_METAL, net, x, bus.center().y, pin_box)
    side = pair.ring.side("left")
    label(top, "Metal1", core.bulk, side.center().x, side.center().y, side)
    return top


LAYOUTS = {"multiplier_core": multiplier_core}
