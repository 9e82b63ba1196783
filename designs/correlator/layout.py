"""Correlator layouts"""

import klayout.db as db

from designs.correlator import circuit
from gusset import route, tech
from gusset.draw import box, label, metal
from gusset.primitives import hbt_row

RING_SPACE = 1.0      # between the quad's and the pair's rings
LINKS = 2             # each emitter net is linked at both ends, as mirror images
LANDING = 1.0         # width of a link's landing on a bus

# router results of the last build, for its report
ROUTING = {}


def emitter_links(quad_spec, quad, pair, offset, core):
    """Router jobs that join each quad emitter bus to the RF collector bus below it.

    Each link lands midway between the two quad devices that share the emitter net, so that both
    see the same bus resistance. The mirror axis is the line of symmetry of the emitter straps.
    """
    pitch = tech.rule("hbt_pitch_x")
    slots = {}
    for slot, name in enumerate(quad_spec.order):
        slots.setdefault(name, []).append(slot)
    strap = hbt_row.STRAP_X["E"]
    axis = (len(quad_spec.order) - 1) * pitch / 2 + strap
    jobs, mirrored = [], []
    for net in ("EA", "EB"):
        devices = sorted(name for name, pins in quad_spec.devices.items() if pins["E"] == net)
        leftmost = sorted(slot for name in devices for slot in slots[name])[:2]
        x = sum(leftmost) / 2 * pitch + strap
        upper = quad.buses[net].moved(0, offset)
        lower = pair.buses[net]
        current = core.current(net) / LINKS
        names = []
        for side, at in (("left", x), ("right", 2 * axis - x)):
            pins = [route.Pin(hbt_row.BUS_METAL, box(at - LANDING / 2, bus.bottom, at + LANDING / 2, bus.top))
                    for bus in (upper, lower)]
            names.append(f"{net}_{side}")
            jobs.append(route.Job(names[-1], net, current, pins))
        mirrored.append(tuple(names))
    return jobs, mirrored, axis


def multiplier_core(layout, library):
    """The quad over the pair, emitters linked to the RF collectors by the router."""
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

    # route the emitter links, kept off the units
    jobs, mirrored, axis = emitter_links(quad_spec, quad, pair, offset, core)
    keepout = [(None, _unit_band(quad, offset)), (None, _unit_band(pair, 0))]
    ROUTING["multiplier_core"] = route.route(top, jobs, top.dbbox(), mirrored=mirrored, axis_x=axis,
                                             keepout=keepout)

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


def _unit_band(drawn, offset):
    """The box that a row's npn13G2 units take, moved up by offset."""
    band = db.DBox()
    for instance in drawn.cell.each_inst():
        if instance.cell.name.startswith("npn13G2"):
            band += instance.dbbox()
    return band.moved(0, offset)


LAYOUTS = {"multiplier_core": multiplier_core}
