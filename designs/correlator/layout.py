"""Correlator layouts"""

from dataclasses import dataclass, field

import klayout.db as db

from designs.correlator import circuit
from gusset import route, tech
from gusset.draw import box, label, metal
from gusset.primitives import cmim_array, device_row, hbt_row, rppd_array

RING_SPACE = 1.0      # between the quad's and the pair's rings
LINKS = 2             # each emitter net is linked at both ends, as mirror images
LANDING = 1.0         # width of a link's landing on a bus

# router results of the last build, for its report
ROUTING = {}

# buses and ring side of the last core drawn, for the correlator
CORE_PINS = {}

# unit centres of every matched group of the last correlator drawn, by block
MATCHED = {}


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


def multiplier_core(layout, library, labels=True):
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
    side = pair.ring.side("left")
    arrays = {}
    for drawn, shift in ((quad, offset), (pair, 0.0)):
        arrays[drawn.cell.name] = {name: [db.DPoint(x, shift) for x in xs] for name, xs in drawn.centres.items()}
    CORE_PINS[top.name] = (buses, side, arrays)
    if not labels:
        return top
    for net in core.nets():
        if net == core.bulk:
            continue
        bus = buses[net]
        x = bus.center().x
        pin_box = None
        if net in core.ports:
            pin_box = box(x - bus.height() / 2, bus.bottom, x + bus.height() / 2, bus.top)
        label(top, hbt_row.BUS_METAL, net, x, bus.center().y, pin_box)
    label(top, "Metal1", core.bulk, side.center().x, side.center().y, side)
    return top


def _unit_band(drawn, offset):
    """The box that a row's npn13G2 units take, moved up by offset."""
    band = db.DBox()
    for instance in drawn.cell.each_inst():
        if instance.cell.name.startswith("npn13G2"):
            band += instance.dbbox()
    return band.moved(0, offset)


# Correlator

# Rows of unmatched devices: name -> (devices, ring, body net)
DEVICE_ROWS = {
    "res_stage1": (["RRFP", "RTP", "RDROP", "RFOOT", "RFOLLOW", "RTN", "RRFN"], "substrate", "VSS"),
    "res_stage2": (["RDEGP", "RB2P", "RB2", "MS2TAIL", "RREF", "RB2N", "RDEGN"], "substrate", "VSS"),
    "switches": (["MDOUTP", "MDH2P", "MDH1P", "MSHH2P", "MSHH1P", "MWXN", "MWSP", "MGSN", "MGSD", "MGXD",
                  "MGXN", "MWSN", "MWXP", "MSHH1N", "MSHH2N", "MDH1N", "MDH2N", "MDOUTN"], "substrate", "VSS"),
    "ngate_cap": (["MNGCAP"], "substrate", "VSS"),
    "hv_nmos": (["MRXP", "MCLA", "MINTB", "MCLB", "MRXN"], "substrate", "VSS"),
    "hv_pmos": (["MB2EQ", "MINTP"], "nwell", "VDD"),
    "gate_pmos": (["MGSP", "MGXP"], "nwell", "INT"),
    "cmfb_a": (["MCAX", "MCAR"], "nwell", "CMTA"),
    "cmfb_b": (["MCBX", "MCBR"], "nwell", "CMTB"),
}

# Supply current that each row's own devices draw, for its rail and the branch to the trunk
ROW_SUPPLY = {"res_stage1": 0.4e-3, "res_stage2": 0.4e-3, "switches": 0.1e-3, "ngate_cap": 0.0,
              "hv_nmos": 2e-3, "hv_pmos": 0.1e-3, "gate_pmos": 0.1e-3, "cmfb_a": 0.1e-3, "cmfb_b": 0.1e-3}

SINGLE_CAPACITORS = ["CRFP", "CRFN", "CTP", "CTN", "CC2P", "CC2N", "CREF", "CRAIL", "CINT"]

# Where each block goes: beside a block placed before it, on one side, lined up by an edge, centred on
# it, or centred on the core's axis. Each differential pair of blocks and nets sits mirrored about the
# core's axis: the input capacitors flank the core, stage 2 stacks above the followers, and the bias
# mirrors lie below the tail.
PLACEMENT = [
    ("multiplier_core", None, None, None),
    ("CRFP", "multiplier_core", "left", "bottom"),
    ("CTP", "CRFP", "above", "centre"),
    ("CC2P", "CTP", "above", "centre"),
    ("CRFN", "multiplier_core", "right", "bottom"),
    ("CTN", "CRFN", "above", "centre"),
    ("CC2N", "CTN", "above", "centre"),
    ("load_array", "multiplier_core", "above", "axis"),
    ("CINT", "load_array", "above", "axis"),
    ("followers", "CINT", "above", "axis"),
    ("stage2_pair", "followers", "above", "axis"),
    ("res_stage2", "stage2_pair", "above", "axis"),
    ("stage2_load_p", "res_stage2", "above", "west"),
    ("stage2_load_n", "res_stage2", "above", "east"),
    ("sink_mirror", "stage2_load_p", "above", "axis"),
    ("clamps", "sink_mirror", "above", "axis"),
    ("cmfb_a", "clamps", "left", "bottom"),
    ("cmfb_b", "clamps", "right", "bottom"),
    ("switches", "clamps", "above", "axis"),
    ("hv_nmos", "switches", "left", "bottom"),
    ("hv_pmos", "switches", "right", "bottom"),
    ("gate_pmos", "hv_pmos", "right", "bottom"),
    ("hold_array", "switches", "above", "axis"),
    ("CREF", "hold_array", "left", "bottom"),
    ("CRAIL", "hold_array", "right", "bottom"),
    ("ngate_mirror", "multiplier_core", "below", "axis"),
    ("res_stage1", "ngate_mirror", "left", "top"),
    ("replicas", "ngate_mirror", "right", "top"),
    ("pgate_mirror", "ngate_mirror", "below", "axis"),
    ("ibias_mirror", "pgate_mirror", "right", "top"),
    ("ngate_cap", "pgate_mirror", "below", "axis"),
]
GAP = 5.0             # routing channel between neighbouring blocks

# The hub of a net whose signal enters through another block than the one that carries most DC current
HUBS = {"RBP": "CRFP", "RBN": "CRFN", "TBP": "CTP", "TBN": "CTN", "MIDP": "load_array", "MIDN": "load_array",
        "SHIFTP": "followers", "SHIFTN": "followers", "B2P": "CC2P", "B2N": "CC2N", "E2P": "stage2_pair",
        "E2N": "stage2_pair"}

# Branches whose resistance sits in the signal path at 25 GHz or in the stage 2 degeneration, by net and
# the block at the branch's far end: least wire width (um), and the current (A) that sizes their via
# landings, so that a landing holds several cuts instead of one of 9 ohm
SIGNAL_WIDTH = {("RBP", "multiplier_core"): (2.0, 0.6e-3), ("RBN", "multiplier_core"): (2.0, 0.6e-3),
                ("TBP", "multiplier_core"): (2.0, 0.6e-3), ("TBN", "multiplier_core"): (2.0, 0.6e-3),
                ("MIDP", "multiplier_core"): (1.0, 1e-3), ("MIDN", "multiplier_core"): (1.0, 1e-3),
                ("B2P", "stage2_pair"): (1.0, 0.3e-3), ("B2N", "stage2_pair"): (1.0, 0.3e-3),
                ("E2P", "res_stage2"): (1.0, 0.0), ("E2N", "res_stage2"): (1.0, 0.0)}

TRUNK_GAP = 4.0       # outer block to the supply trunk
EDGE = 2.0            # trunk to the routing area's edge
TRUNK_METAL = "Metal3"


@dataclass
class Block:
    cell: object
    pins: dict                                    # net -> list of (metal, DBox)
    units: dict = field(default_factory=dict)     # matched group -> list of DPoint
    currents: dict = field(default_factory=dict)  # net -> current the block draws through its pin (A)
    inner: dict = field(default_factory=dict)     # net inside the block -> (metal, DBox), for its label
    hbt: bool = False                             # a block of npn13G2 units alone
    arrays: dict = field(default_factory=dict)    # array name -> its units, where a block holds several


def _unlabel(cell):
    """Drop a block's own labels, because the top cell names every net once."""
    layout = cell.layout()
    for metal_name in tech.METALS:
        layer, _ = tech.layer(f"{metal_name}.drawing")
        for datatype in (2, 25):
            index = layout.find_layer(layer, datatype)
            if index is not None:
                cell.shapes(index).clear()


def _group_block(layout, library, group):
    """A matched group's cell, with its pins under correlator nets."""
    if group.module is hbt_row:
        drawn = hbt_row.draw(layout, library, group.spec, labels=False)
        pins = {net: [(hbt_row.BUS_METAL, bus)] for net, bus in drawn.buses.items()}
        side = drawn.ring.side("left")
        pins.setdefault(group.spec.bulk, []).append(("Metal1", side))
        units = {name: [db.DPoint(x, 0.0) for x in xs] for name, xs in drawn.centres.items()}
        return Block(drawn.cell, pins, units, currents=dict(group.spec.currents), hbt=True)
    generated = group.module.draw(layout, library, group.spec)
    _unlabel(generated.cell)
    part = group.module.circuit(group.spec)
    pins = {}
    if group.module is rppd_array:
        # both ends of a pair may share a net, so each port's own pad is taken
        for port, pin in generated.buses.items():
            pins.setdefault(group.spec.nets[port], []).append(pin)
        pins.setdefault(group.spec.bulk, []).append(generated.pins[group.spec.bulk])
    else:
        for port, pin in generated.pins.items():
            pins.setdefault(group.net(port, part.ports), []).append(generated.buses.get(port, pin))
    supply = {group.net(port, part.ports): current for port, current in part.currents.items()}
    inner = {group.net(net, part.ports): pin for net, pin in generated.inner.items()}
    units = {group.devices.get(name, name): points for name, points in generated.units.items()}
    return Block(generated.cell, pins, units, currents=supply, inner=inner)


def _row_block(layout, library, circ, name):
    names, ring, body = DEVICE_ROWS[name]
    found = {instance.name: instance for instance in circ.instances}
    devices = [device_row.Device(found[n].name, found[n].pcell, found[n].params, dict(found[n].pins))
               for n in names]
    nets = {net for device in devices for net in device.pins.values()} | {body}
    currents = {net: circ.current(net) for net in nets}
    for supply in ("VDD", "VSS"):
        if supply in currents:
            currents[supply] = ROW_SUPPLY[name]
    spec = device_row.spec(name, devices, body=body, ring=ring, currents=currents)
    generated = device_row.draw(layout, library, spec, labels=False)
    pins = {net: [pin] for net, pin in generated.pins.items()}

    # Take the body from its track where it has one, else from the ring's long top side, where a via
    # can land anywhere along it.
    if body in generated.tracks:
        pins[body] = [(device_row.TRACK_METAL, generated.tracks[body])]
    else:
        pins[body] = [("Metal1", generated.rings[0].side("top"))]
    return Block(generated.cell, pins, currents=currents)


def _capacitor_block(layout, library, instance, cells):
    """One cmim with both plates on Metal4; equal sizes share a cell."""
    key = (instance.params["w"], instance.params["l"])
    if key not in cells:
        name = f"cmim_{key[0]}_{key[1]}".replace(".", "p")
        spec = cmim_array.single_spec(name, w=key[0], l=key[1])
        generated = cmim_array.draw_single(layout, library, spec)
        _unlabel(generated.cell)
        cells[key] = generated
    generated = cells[key]
    pins = {instance.pins[terminal]: [pin] for terminal, pin in generated.pins.items()}
    return Block(generated.cell, pins, currents={net: 0.0 for net in pins if net in ("VDD", "VSS")})


def _core_block(layout, library):
    cell = multiplier_core(layout, library, labels=False)
    buses, side, arrays = CORE_PINS[cell.name]
    pins = {circuit.CORE_NETS.get(net, net): [(hbt_row.BUS_METAL, bus)] for net, bus in buses.items()}
    pins.setdefault("VSS", []).append(("Metal1", side))
    currents = {circuit.CORE_NETS.get(net, net): current for net, current in circuit.multiplier_core().currents.items()}
    return Block(cell, pins, currents=currents, hbt=True, arrays=arrays)


def _blocks(layout, library, circ):
    blocks = {"multiplier_core": _core_block(layout, library)}
    for group in circuit.groups():
        blocks[group.name] = _group_block(layout, library, group)
    for name in DEVICE_ROWS:
        blocks[name] = _row_block(layout, library, circ, name)
    found = {instance.name: instance for instance in circ.instances}
    cells = {}
    for name in SINGLE_CAPACITORS:
        blocks[name] = _capacitor_block(layout, library, found[name], cells)
    return blocks


def _floorplan(blocks):
    """Every block's placement, from PLACEMENT; blocks that would overlap are an error."""
    placed, boxes = {}, {}
    for name, reference, side, align in PLACEMENT:
        size = blocks[name].cell.dbbox()
        if reference is None:
            x, y = 0.0, 0.0
            axis = size.width() / 2
        else:
            near = boxes[reference]
            x = {"left": near.left - GAP - size.width(), "right": near.right + GAP}.get(side)
            y = {"below": near.bottom - GAP - size.height(), "above": near.top + GAP}.get(side)
            if side in ("left", "right"):
                y = {"bottom": near.bottom, "top": near.top - size.height(),
                     "centre": near.center().y - size.height() / 2}[align]
            else:
                x = {"left": near.left, "right": near.right - size.width(),
                     "centre": near.center().x - size.width() / 2,
                     "axis": axis - size.width() / 2, "west": axis - GAP / 2 - size.width(),
                     "east": axis + GAP / 2}[align]
        placed[name] = db.DTrans(tech.snap(x - size.left), tech.snap(y - size.bottom))
        boxes[name] = placed[name] * size
        for other, box in boxes.items():
            if other != name and box.enlarged(GAP / 2 - 0.01, GAP / 2 - 0.01).overlaps(boxes[name]):
                raise route.RouteError(f"block {name} overlaps block {other} in the floorplan")
    missing = sorted(set(blocks) - set(placed))
    if missing:
        raise route.RouteError(f"the floorplan places no {', '.join(missing)}")
    return placed


def correlator(layout, library):
    """Every block placed band by band, the router joining their pins, and every net labelled."""
    circ = circuit.correlator()
    blocks = _blocks(layout, library, circ)
    top = layout.create_cell("correlator")
    placed = _floorplan(blocks)
    for name, trans in placed.items():
        top.insert(db.DCellInstArray(blocks[name].cell.cell_index(), trans))
    extent = top.dbbox()

    # supply trunks below and above every band
    trunks = {}
    for net, y in (("VSS", extent.bottom - TRUNK_GAP), ("VDD", extent.top + TRUNK_GAP)):
        width = tech.wire_width(TRUNK_METAL, circ.current(net))
        bottom = y - width if net == "VSS" else y
        trunks[net] = box(extent.left, bottom, extent.right, bottom + width)
        metal(top, TRUNK_METAL, trunks[net])

    # Join each net as a star from its hub: the block named in HUBS, else the pin that carries most of
    # the net's current (the largest such pin, where branches have to land side by side), or the trunk
    # of a supply, so that every branch is sized for what its own block draws.
    pins = {}
    for name, block in blocks.items():
        trans = placed[name]
        for net, found in block.pins.items():
            for metal_name, pin_box in found:
                pins.setdefault(net, []).append((name, route.Pin(metal_name, trans * pin_box)))
    jobs = []
    hubs = {}
    for net in sorted(pins):
        total = circ.current(net)
        branches = [(name, pin, min(blocks[name].currents.get(net, total), total)) for name, pin in pins[net]]
        if net in trunks:
            hub = route.Pin(TRUNK_METAL, trunks[net])
        elif len({name for name, _, _ in branches}) < 2:
            hubs[net] = branches[0][1]
            continue
        else:
            branches.sort(key=lambda branch: (branch[0] != HUBS.get(net), -branch[2], -branch[1].box.area()))
            _, hub, total = branches.pop(0)
        hubs[net] = hub

        # A branch carries no more than the hub's block takes, which also keeps its landing on the pins
        for index, (name, pin, current) in enumerate(branches):
            width, landing = SIGNAL_WIDTH.get((net, name), (0.0, 0.0))
            jobs.append(route.Job(f"{net}_{index}_{name}", net, max(min(current, total), landing), [pin, hub],
                                  width))
    area = top.dbbox().enlarged(EDGE, EDGE)
    ROUTING["correlator"] = route.route(top, jobs, area)

    # Label every net at its hub, the ports as pins. The label is the common point of an HBT net's
    # wiring resistance, and Magic's own network of the net starts there too, which is right for a
    # star.
    inner = {net: route.Pin(metal_name, placed[name] * pin_box)
             for name, block in blocks.items() for net, (metal_name, pin_box) in block.inner.items()}
    for net in circ.nets():
        if net in trunks:
            pin = route.Pin(TRUNK_METAL, trunks[net])
        elif net in hubs:
            pin = hubs[net]
        elif net in inner:
            pin = inner[net]
        else:
            raise route.RouteError(f"net {net} of the correlator has no pin to label")
        centre = pin.box.center()
        label(top, pin.metal, net, centre.x, centre.y, pin.box if net in circ.ports else None)

    # centroids of the matched groups, for their test
    MATCHED.clear()
    arrays = {}
    for name, block in blocks.items():
        if block.units:
            arrays[name] = (placed[name], block.units)
        for array, units in block.arrays.items():
            arrays[array] = (placed[name], units)
    for name, (trans, found) in arrays.items():
        units = {group: [trans * point for point in points] for group, points in found.items()}
        every = [point for points in units.values() for point in points]
        centre = db.DPoint((min(p.x for p in every) + max(p.x for p in every)) / 2,
                           (min(p.y for p in every) + max(p.y for p in every)) / 2)
        MATCHED[name] = {"centre": [centre.x, centre.y], "groups": {
            group: [sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points)]
            for group, points in units.items() if group != "X"}}
    return top


LAYOUTS = {"multiplier_core": multiplier_core, "correlator": correlator}
