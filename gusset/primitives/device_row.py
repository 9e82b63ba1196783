"""Row of unmatched devices"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from gusset import device, tech
from gusset.circuit import SPICE_PINS, Circuit
from gusset.draw import add, box, gate_contact_heights, label, layer_index, pad_size, via_array
from gusset.primitives import guard_ring
from gusset.primitives.generated import Generated, GeneratorError

MOS = ("nmos", "nmosHV", "pmos", "pmosHV")
RINGS = {"substrate": ("nmos", "nmosHV", "rppd"), "nwell": ("pmos", "pmosHV")}
PARAMETERS = {"nmos": ("w", "l", "ng"), "nmosHV": ("w", "l", "ng"), "pmos": ("w", "l", "ng"),
              "pmosHV": ("w", "l", "ng"), "rppd": ("w", "l", "b")}

# Shortest channel (SG13G2 Layout Rules, Section 5.8) and the rppd PCell's least length
MIN_LENGTH = {"nmos": 0.13, "pmos": 0.13, "nmosHV": 0.45, "pmosHV": 0.40, "rppd": 0.5}
MIN_RPPD_WIDTH = 0.5

STUB_METAL = "Metal2"
TRACK_METAL = "Metal3"
CHANNEL_GAP = 0.5      # lowest device wiring to the first track
COLUMN_GAP = 0.6       # between the wiring of neighbouring devices
RING_GAP = 0.6         # columns and tracks to the ring's hole

# Metal1 and Metal2 shapes of one device keep the wide-line space from each other
WIDE_SPACE = max(tech.rule("M1.e"), tech.rule("Mn.e"))


class RowError(GeneratorError):
    pass


@dataclass
class Device:
    name: str
    pcell: str
    params: dict
    pins: dict


@dataclass
class RowSpec:
    name: str
    devices: list
    body: str
    ring: str
    currents: dict                    # net -> DC current (A)

    @property
    def nets(self):
        """Every net of the row, in the order the devices first reach it, the body last."""
        found = []
        for item in self.devices:
            for terminal in terminals(item.pcell):
                net = item.pins[terminal]
                if net != self.body and net not in found:
                    found.append(net)
        return found + [self.body]


@dataclass
class DrawnRow(Generated):
    terminals: dict = field(default_factory=dict)   # device -> terminal -> [(layer name, DBox)]
    tracks: dict = field(default_factory=dict)      # net -> DBox of its Metal3 track


def terminals(pcell):
    """A PCell's terminals in SPICE order, the bulk left out."""
    return [pin for pin in SPICE_PINS[pcell] if pin != "bulk"]


# Spec

def _check_name(row, what, value):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise RowError(f"{row}: {what} {value!r} is not a name without spaces")


def _length(row, item, parameter, least):
    value = item.params[parameter]
    try:
        length = device.to_um(value)
    except device.DeviceError as error:
        raise RowError(f"{row}: {item.name}: {error}") from None
    if not math.isfinite(length) or length < least - 1e-9:
        raise RowError(f"{row}: {item.name}: {parameter} = {value} is under the {least} um that a {item.pcell} "
                       "in the row takes")
    steps = length / tech.rule("grid")
    if abs(steps - round(steps)) > 1e-6:
        raise RowError(f"{row}: {item.name}: {parameter} = {value} is not on the "
                       f"{tech.rule('grid') * 1000:.0f} nm grid")
    return length


def _count(row, item, parameter, default):
    value = item.params.get(parameter, default)
    try:
        return int(value)
    except ValueError:
        raise RowError(f"{row}: {item.name}: {parameter} = {value!r} is not a whole number") from None


def _check_device(row, item, ring, body):
    if not isinstance(item, Device):
        raise RowError(f"{row}: {item!r} is not a Device")
    _check_name(row, "device name", item.name)
    if item.pcell not in PARAMETERS:
        raise RowError(f"{row}: {item.name}: unknown PCell {item.pcell!r}; the row draws "
                       f"{', '.join(PARAMETERS)}")
    if item.pcell not in RINGS[ring]:
        raise RowError(f"{row}: {item.name} is a {item.pcell}, which a {ring} row does not hold; "
                       f"it holds {', '.join(RINGS[ring])}")

    # parameters, all given as strings
    if not isinstance(item.params, dict):
        raise RowError(f"{row}: {item.name}: params {item.params!r} is not a dict")
    for parameter, value in item.params.items():
        if parameter not in PARAMETERS[item.pcell]:
            raise RowError(f"{row}: {item.name}: {item.pcell} takes no parameter {parameter!r} here; "
                           f"give {', '.join(PARAMETERS[item.pcell])}")
        if not isinstance(value, str):
            raise RowError(f"{row}: {item.name}: give {parameter} as a string such as '1u', not {value!r}")
    for parameter in ("w", "l"):
        if parameter not in item.params:
            raise RowError(f"{row}: {item.name}: {item.pcell} needs {parameter}")
    width = _length(row, item, "w", MIN_RPPD_WIDTH if item.pcell == "rppd" else tech.rule("Act.a"))
    _length(row, item, "l", MIN_LENGTH[item.pcell])
    if item.pcell == "rppd":
        bends = _count(row, item, "b", "0")
        if bends != 0:
            raise RowError(f"{row}: {item.name}: b = {bends}; the row draws straight resistors (b = 0) only")
    else:
        fingers = _count(row, item, "ng", "1")
        if fingers < 1:
            raise RowError(f"{row}: {item.name}: ng = {fingers} must be at least 1")
        least = _strip_pad(1)
        if width / fingers < least - 1e-9:
            raise RowError(f"{row}: {item.name}: fingers of {width / fingers:.3f} um are under the {least} um "
                           "that a drain's Via1 pad needs")
    try:
        device.check_traps(item.pcell, item.params)
    except device.DeviceError as error:
        raise RowError(f"{row}: {item.name}: {error}") from None

    # pins
    if not isinstance(item.pins, dict):
        raise RowError(f"{row}: {item.name}: pins {item.pins!r} is not a dict")
    for terminal in item.pins:
        if terminal not in terminals(item.pcell) and terminal != "bulk":
            raise RowError(f"{row}: {item.name}: {item.pcell} has no terminal {terminal!r}; it has "
                           f"{', '.join(terminals(item.pcell))} and bulk")
    for terminal in terminals(item.pcell):
        if terminal not in item.pins:
            raise RowError(f"{row}: {item.name}: terminal {terminal} is not connected")
    for terminal, net in item.pins.items():
        _check_name(row, f"{item.name} {terminal} net", net)
    if item.pins.get("bulk", body) != body:
        raise RowError(f"{row}: {item.name}: bulk {item.pins['bulk']} is not the row's body {body}")


def _check_currents(row, nets, body, used, currents):
    if currents is None:
        currents = {}
    if not isinstance(currents, dict):
        raise RowError(f"{row}: currents {currents!r} is not a dict of net -> A")
    unknown = [net for net in currents if net not in nets]
    if unknown:
        raise RowError(f"{row}: a current is given for {', '.join(map(str, unknown))}, which no device "
                       "of the row reaches")
    found = {}
    for net in nets:
        if net not in currents:
            if net == body and net not in used:
                found[net] = 0.0
                continue
            raise RowError(f"{row}: no current for net {net}")
        value = currents[net]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0:
            raise RowError(f"{row}: current {value!r} of net {net} is not a number of amperes at or above 0")
        found[net] = float(value)
    return found


def spec(name, devices, body="VSS", ring="substrate", currents=None):
    """A row of devices left to right, ringed and tied to body, its wiring sized for currents (A by net)."""
    if not isinstance(name, str) or not name:
        raise RowError(f"cell name {name!r} is not a non-empty string")
    if ring not in RINGS:
        raise RowError(f"{name}: unknown ring {ring!r}; a row is ringed by {' or '.join(RINGS)}")
    _check_name(name, "body", body)
    if not isinstance(devices, (list, tuple)) or not devices:
        raise RowError(f"{name}: devices {devices!r} is not a non-empty list of Device")
    seen = set()
    for item in devices:
        _check_device(name, item, ring, body)
        if item.name in seen:
            raise RowError(f"{name}: device {item.name} is given twice")
        seen.add(item.name)

    row = RowSpec(name, list(devices), body, ring, {})
    used = {item.pins[terminal] for item in devices for terminal in terminals(item.pcell)}
    row.currents = _check_currents(name, row.nets, body, used, currents)

    # each drain strip must hold its share of Via1 cuts
    for item in devices:
        if item.pcell not in MOS:
            continue
        fingers = _count(name, item, "ng", "1")
        drains = (fingers + 1) // 2
        share = row.currents[item.pins["D"]] / drains
        cuts = tech.cut_count("Via1", share)
        finger = device.to_um(item.params["w"]) / fingers
        if _strip_pad(cuts) > finger + 1e-9:
            raise RowError(f"{name}: {item.name}: {cuts} Via1 cuts for {share * 1e3:.3f} mA a drain strip "
                           f"need {_strip_pad(cuts)} um of its {finger:.3f} um fingers")
    return row


def circuit(spec):
    """One instance a device, each with the row's body as its bulk."""
    result = Circuit(spec.name, spec.nets, spec.body)
    for item in spec.devices:
        pins = {terminal: item.pins[terminal] for terminal in terminals(item.pcell)}
        pins["bulk"] = spec.body
        result.add(item.name, item.pcell, item.params, pins)
    result.currents = dict(spec.currents)
    result.check()
    return result


# Sizes

# One column of Via1 cuts, with a grid step to spare on each side of a 0.16 um strip
STRIP_PAD_WIDTH = tech.snap_up(tech.rule("V1.a") + 2 * tech.rule("V1.c1") + 2 * tech.rule("grid"))


def _strip_pad(cuts):
    """Height of a Via1 pad of cuts in one column on a 0.16 um source or drain strip."""
    length = cuts * tech.rule("V1.a") + (cuts - 1) * tech.rule("V1.b") + 2 * tech.rule("V1.c1")
    return max(STRIP_PAD_WIDTH, tech.snap_up(length))


def stub_width(current):
    """Width of a Metal2 stub, wide enough for its Via1 and Via2 landings."""
    return max(tech.wire_width(STUB_METAL, current), pad_size("Via1", tech.cut_count("Via1", current)),
               pad_size("Via2", tech.cut_count("Via2", current)))


def track_height(current):
    """Height of a Metal3 track, which must hold a stub's Via2 landing and a Via3 from above."""
    return max(tech.wire_width(TRACK_METAL, current), pad_size("Via2", tech.cut_count("Via2", current)),
               landing(current))


def landing(current):
    """Side of the Via3 pad that a wire from above needs on a track carrying current."""
    return pad_size("Via3", tech.cut_count("Via3", current))


def track_space(height):
    return tech.rule("Mn.f") if height > 10.0 else tech.rule("Mn.e")


# Tracks

def assign_tracks(spans):
    """Left-edge assignment of spans (net -> (left, right)) to track rows, 0 nearest the devices.

    A span is the keep-out of its track, so spans that only touch share a row.
    """
    rows = {}
    ends = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], str(item[0]))):
        if right < left:
            raise RowError(f"span of {net} runs backwards, from {left} to {right}")
        for index, end in enumerate(ends):
            if end <= left + 1e-9:
                ends[index] = right
                rows[net] = index
                break
        else:
            ends.append(right)
            rows[net] = len(ends) - 1
    return rows


# Parts: one device and its own wiring, in the PCell's coordinates

@dataclass
class Part:
    cell: object                      # PCell variant
    shapes: list = field(default_factory=list)      # (layer name, DBox)
    cuts: list = field(default_factory=list)        # (cut, DBox pad, count)
    stubs: list = field(default_factory=list)       # (terminal, left, right, y, A): a stub falls from y
    terminals: dict = field(default_factory=dict)   # terminal -> [(layer name, DBox)]

    def extent(self):
        found = self.cell.dbbox()
        for _, shape in self.shapes:
            found += shape
        for _, left, right, y, _ in self.stubs:
            found += db.DBox(left, y, right, y)
        return found

    def landing(self, pad, lower, upper, cut, count):
        self.shapes += [(f"{lower}.drawing", pad), (f"{upper}.drawing", pad)]
        self.cuts.append((cut, pad, count))


def _mos_part(layout, library, item, currents):
    cell = library.cell(item.pcell, item.params)
    found = device.find_terminals(layout, cell, item.pcell)
    activ = cell.dbbox(layer_index(layout, "Activ.drawing"))
    sources, drains, gates = found["S"], found["D"], found["G"]
    source_current, drain_current = currents[item.pins["S"]], currents[item.pins["D"]]
    part = Part(cell)
    part.terminals = {"S": [("Metal1", strip) for strip in sources],
                      "D": [("Metal1", strip) for strip in drains],
                      "G": [("GatPoly", finger) for finger in gates]}

    # set the heights of the gate contacts and their Metal1 strap
    top = activ.top
    contact = tech.rule("Cnt.a")
    contact_bottom, strap_bottom, strap_top, pad_top = gate_contact_heights(top)

    # contact every gate
    for finger in gates:
        x = finger.center().x
        half = max(finger.width(), contact + 2 * tech.rule("Cnt.d")) / 2
        part.shapes.append(("GatPoly.drawing", box(x - half, top + tech.rule("Gat.d"), x + half, pad_top)))
        part.shapes.append(("Cont.drawing", box(x - contact / 2, contact_bottom, x + contact / 2,
                                                contact_bottom + contact)))
    strap_right = gates[-1].center().x + contact / 2 + tech.rule("M1.c1")

    # land each source strip below the Activ and join the landings in Metal2, a stub falling from the middle
    cuts = tech.cut_count("Via1", source_current / len(sources))
    height = _strip_pad(cuts)
    bar_top = activ.bottom - WIDE_SPACE
    for strip in sources:
        x = strip.center().x
        part.shapes.append(("Metal1.drawing", box(strip.left, bar_top, strip.right, strip.bottom)))
        part.landing(box(x - STRIP_PAD_WIDTH / 2, bar_top - height, x + STRIP_PAD_WIDTH / 2, bar_top),
                     "Metal1", "Metal2", "Via1", cuts)
    width = stub_width(source_current)
    left = tech.snap(activ.center().x - width / 2)
    bar_height = max(height, tech.wire_width(STUB_METAL, source_current))
    bar = box(min(sources[0].center().x - STRIP_PAD_WIDTH / 2, left), bar_top - bar_height,
              max(sources[-1].center().x + STRIP_PAD_WIDTH / 2, left + width), bar_top)
    part.shapes.append(("Metal2.drawing", bar))
    part.stubs.append(("S", left, left + width, bar.center().y, source_current))

    # land each drain strip, centred on the Activ
    cuts = tech.cut_count("Via1", drain_current / len(drains))
    height = _strip_pad(cuts)
    bottom = tech.snap(activ.bottom + (activ.height() - height) / 2)
    for strip in drains:
        x = strip.center().x
        part.landing(box(x - STRIP_PAD_WIDTH / 2, bottom, x + STRIP_PAD_WIDTH / 2, bottom + height),
                     "Metal1", "Metal2", "Via1", cuts)
    bar_height = max(height, tech.wire_width(STUB_METAL, drain_current))
    bar_left = drains[0].center().x - STRIP_PAD_WIDTH / 2

    # put the gate's lane left of the device and the drain's right of it
    core = part.extent()
    gate_width = stub_width(0.0)
    lane_left = tech.snap(core.left - WIDE_SPACE - gate_width)
    drain_width = stub_width(drain_current)
    lane_right = tech.snap(core.right + WIDE_SPACE)

    # run the strap out to the gate's lane, sized for no current because a gate draws none
    pad = box(lane_left, strap_bottom, lane_left + gate_width, strap_bottom + max(strap_top - strap_bottom,
                                                                                   pad_size("Via1")))
    part.shapes.append(("Metal1.drawing", box(lane_left, strap_bottom, strap_right, strap_top)))
    part.landing(pad, "Metal1", "Metal2", "Via1", 1)
    part.stubs.append(("G", pad.left, pad.right, pad.center().y, 0.0))

    # run the drain bar out to the drain's lane
    bar = box(bar_left, bottom, lane_right + drain_width, bottom + bar_height)
    part.shapes.append(("Metal2.drawing", bar))
    part.stubs.append(("D", lane_right, lane_right + drain_width, bar.center().y, drain_current))
    return part


def _resistor_part(layout, library, item, currents):
    cell = library.cell("rppd", item.params)
    found = device.find_terminals(layout, cell, "rppd")
    plus, minus = found["PLUS"][0], found["MINUS"][0]
    plus_current, minus_current = currents[item.pins["PLUS"]], currents[item.pins["MINUS"]]
    part = Part(cell)
    part.terminals = {"PLUS": [("Metal1", plus)], "MINUS": [("Metal1", minus)]}

    # land the lower pad in place, grown outward where its cuts need more room
    cuts = tech.cut_count("Via1", plus_current)
    side = pad_size("Via1", cuts)
    middle = plus.center().x
    width = max(plus.width(), side)
    pad = box(middle - width / 2, plus.top - max(plus.height(), side), middle + width / 2, plus.top)
    part.landing(pad, "Metal1", "Metal2", "Via1", cuts)
    width = stub_width(plus_current)
    part.stubs.append(("PLUS", tech.snap(middle - width / 2), tech.snap(middle - width / 2) + width,
                       pad.center().y, plus_current))

    # carry the upper pad out to a lane right of the resistor
    lane = tech.snap(part.extent().right + WIDE_SPACE)
    width = stub_width(minus_current)
    cuts = tech.cut_count("Via1", minus_current)
    reach = max(minus.height(), tech.wire_width("Metal1", minus_current))
    part.shapes.append(("Metal1.drawing", box(minus.left, minus.bottom, lane + width, minus.bottom + reach)))
    pad = box(lane, minus.bottom, lane + width, minus.bottom + max(reach, pad_size("Via1", cuts)))
    part.landing(pad, "Metal1", "Metal2", "Via1", cuts)
    part.stubs.append(("MINUS", lane, lane + width, pad.center().y, minus_current))
    return part


# Drawing

def draw(layout, library, spec, labels=True):
    """Place the devices left to right, bring every terminal to its net's track below, ring the row."""
    cell = layout.create_cell(spec.name)
    currents = spec.currents

    # place each device with its own wiring, the lowest shapes of all in line
    stubs = []
    units = {}
    placed = {}
    columns = db.DBox()
    cursor = 0.0
    for item in spec.devices:
        builder = _resistor_part if item.pcell == "rppd" else _mos_part
        part = builder(layout, library, item, currents)
        extent = part.extent()
        shift = tech.snap(cursor - extent.left)
        rise = -tech.snap(extent.bottom)
        trans = db.DCplxTrans(1.0, 0, False, shift, rise)
        instance = cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        units[item.name] = [instance.dbbox().center()]
        for name, shape in part.shapes:
            add(cell, name, trans * shape)
        for cut, pad, count in part.cuts:
            try:
                via_array(cell, cut, trans * pad, count)
            except tech.TechError as error:
                raise RowError(f"{spec.name}: {item.name}: {error}") from None
        for terminal, left, right, y, current in part.stubs:
            stubs.append((item.pins[terminal], f"{item.name} {terminal}", left + shift, right + shift,
                          y + rise, current))
        placed[item.name] = {terminal: [(layer, trans * shape) for layer, shape in shapes]
                             for terminal, shapes in part.terminals.items()}
        moved = trans * extent
        columns += moved
        cursor = moved.right + COLUMN_GAP

    # share out the tracks, the body's outermost and alone in its row
    minimum = pad_size("Via3")
    spans = {}
    for net, _, left, right, _, _ in stubs:
        if net != spec.body:
            low, high = spans.get(net, (left, right))
            spans[net] = (min(low, left), max(high, right))
    for net, (left, right) in spans.items():
        least = max(minimum, landing(currents[net]))
        if right - left < least:
            middle = (left + right) / 2
            spans[net] = (tech.snap(middle - least / 2), tech.snap(middle - least / 2) + least)
    keepouts = {}
    for net, (left, right) in spans.items():
        half = track_space(track_height(currents[net])) / 2
        keepouts[net] = (left - half, right + half)
    rows = assign_tracks(keepouts)
    count = max(rows.values(), default=-1) + 1
    members = [[net for net in rows if rows[net] == index] for index in range(count)]
    if any(net == spec.body for net, *_ in stubs):
        members.append([spec.body])

    # stack the rows downward from the devices
    tracks = {}
    y = columns.bottom - CHANNEL_GAP
    previous = 0.0
    for nets in members:
        height = max(track_height(currents[net]) for net in nets)
        y -= max(track_space(height), track_space(previous)) if previous else 0.0
        for net in nets:
            own = track_height(currents[net])
            top = tech.snap(y - (height - own) / 2)
            left, right = spans.get(net, (columns.left, columns.right))
            tracks[net] = box(left, top - own, right, top)
        y = tech.snap(y - height)
        previous = height

    # ring the row, leaving room inside for the body's ties where they outgrow the ring's Metal1
    body = tracks.get(spec.body)
    cuts = tech.cut_count("Via1", currents[spec.body])
    tie = max(guard_ring.metal_width(), pad_size("Via1", cuts), pad_size("Via2", cuts))
    growth = tie - guard_ring.metal_width() if body is not None else 0.0
    hole = columns.dup()
    for track in tracks.values():
        hole += track
    inner = box(hole.left - RING_GAP - growth, hole.bottom - RING_GAP, hole.right + RING_GAP + growth,
                hole.top + RING_GAP)
    drawer = guard_ring.substrate_ring if spec.ring == "substrate" else guard_ring.nwell_ring
    ring = drawer(cell, inner, net=spec.body)

    # tie the body's track to the ring's sides, each tie flush with the ring's outer edge
    if body is not None:
        left, right = ring.side("left"), ring.side("right")
        body = tracks[spec.body] = box(left.left, body.bottom, right.right, body.top)
        for pad in (box(left.left, body.bottom, left.left + tie, body.top),
                    box(right.right - tie, body.bottom, right.right, body.top)):
            for level, cut in (("Metal1", "Via1"), ("Metal2", "Via2")):
                add(cell, f"{level}.drawing", pad)
                via_array(cell, cut, pad, cuts)
            add(cell, f"{TRACK_METAL}.drawing", pad)

    # drop every stub onto its track
    for net, where, left, right, y, current in stubs:
        track = tracks[net]
        add(cell, f"{STUB_METAL}.drawing", box(left, track.bottom, right, y))
        pad = box(left, track.bottom, right, track.top)
        add(cell, f"{STUB_METAL}.drawing", pad)
        try:
            via_array(cell, "Via2", pad, tech.cut_count("Via2", current))
        except tech.TechError as error:
            raise RowError(f"{spec.name}: {where}: {error}") from None
    for track in tracks.values():
        add(cell, f"{TRACK_METAL}.drawing", track)

    # label the pins
    pins = {net: (TRACK_METAL, track) for net, track in tracks.items() if net != spec.body}
    pins[spec.body] = ("Metal1", ring.side("left"))
    if labels:
        for net, (metal_name, pin_box) in pins.items():
            label(cell, metal_name, net, pin_box.center().x, pin_box.center().y, pin_box)
    return DrawnRow(cell, pins=pins, units=units, rings=[ring], terminals=placed, tracks=tracks)


# Connectivity

CONNECTED = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def _flat(cell, name):
    region = db.Region()
    index = cell.layout().find_layer(*tech.layer(f"{name}.drawing"))
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region


def check(made, spec):
    """Refuse an open or a short among the drawn terminals, pins and ring; returns net -> cluster id.

    Only the poly, contacts and metals join shapes here, so that the channel of a MOS and the body
    of a resistor join nothing.
    """
    cell = made.cell
    l2n = db.LayoutToNetlist(cell.name, cell.layout().dbu)
    regions = {}
    for index, name in enumerate(CONNECTED):
        regions[name] = _flat(cell, name)
        l2n.register(regions[name], name)
        l2n.connect(regions[name])
        if index:
            l2n.connect(regions[CONNECTED[index - 1]], regions[name])
    l2n.extract_netlist()

    # every shape that must be on its net
    expected = []
    for item in spec.devices:
        for terminal, shapes in made.terminals[item.name].items():
            for layer, shape in shapes:
                expected.append((item.pins[terminal], f"{item.name} {terminal}", layer, shape))
    for net, (metal_name, pin_box) in made.pins.items():
        expected.append((net, f"pin {net}", metal_name, pin_box))
    for ring in made.rings:
        for name in ("bottom", "top", "left", "right"):
            expected.append((ring.net, f"ring {name}", "Metal1", ring.side(name)))

    # probe each and compare
    clusters = {}
    holders = {}
    for net, where, layer, shape in expected:
        found = l2n.probe_net(regions[layer], shape.center())
        if found is None:
            raise RowError(f"{spec.name}: net {net}: open, {where} on {layer} at {shape} touches nothing")
        first = clusters.setdefault(net, (found.cluster_id, where))
        if first[0] != found.cluster_id:
            raise RowError(f"{spec.name}: net {net}: open, {where} is not joined to {first[1]}")
        holder = holders.setdefault(found.cluster_id, (net, where))
        if holder[0] != net:
            raise RowError(f"{spec.name}: short between net {holder[0]} ({holder[1]}) and net {net} ({where})")
    return {net: cluster for net, (cluster, _) in clusters.items()}
