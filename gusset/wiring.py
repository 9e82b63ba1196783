"""HBT wiring resistance"""

import math
import os
import re
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db
import klayout.pex as pex
import numpy

from gusset import device, tech

TERMINALS = ("C", "B", "E")
UNIT_CELL = "npn13G2"
TEXT_DATATYPE = 25
PIN_DATATYPE = 2
MATCH_LIMIT = 0.01
GENERATOR = "scripts/annotate.py"

# An element under SHORT_OHMS is a short. A coupling under WEAK_COUPLING times a net's strongest is
# rounding noise and is not written.
SHORT_OHMS = 1e-9
WEAK_COUPLING = 1e-12

CUTS = [tech.VIAS[metal] for metal in tech.METALS[:-1]]
LAYER_IDS = {name: index for index, name in enumerate(tech.METALS + CUTS)}


class WiringError(ValueError):
    pass


# Conductor stack

def extractor_tech():
    """Metals by square counting at their sheet resistance, vias by their area resistance."""
    stack = pex.RExtractorTech()
    for metal in tech.METALS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = LAYER_IDS[metal]
        conductor.resistance = tech.SHEET_RESISTANCE[metal]
        conductor.algorithm = pex.Algorithm.SquareCounting
        stack.add_conductor(conductor)
    for level, cut in enumerate(CUTS):
        via = pex.RExtractorTechVia()
        via.cut_layer = LAYER_IDS[cut]
        via.bottom_conductor = LAYER_IDS[tech.METALS[level]]
        via.top_conductor = LAYER_IDS[tech.METALS[level + 1]]
        via.resistance = tech.CUT_RESISTANCE[cut] * tech.CUT_SIZE[cut] ** 2
        stack.add_via(via)
    return stack


# Network reduction

def kron(conductance, keep):
    """The conductance matrix seen at the nodes keep, every other node eliminated exactly."""
    conductance = numpy.asarray(conductance, dtype=float)
    keep = list(keep)
    kept_set = set(keep)
    inner = [index for index in range(len(conductance)) if index not in kept_set]
    kept = conductance[numpy.ix_(keep, keep)]
    if not inner:
        return kept.copy()
    coupling = conductance[numpy.ix_(keep, inner)]
    try:
        solved = numpy.linalg.solve(conductance[numpy.ix_(inner, inner)], coupling.T)
    except numpy.linalg.LinAlgError:
        raise WiringError("the network holds a node with no path to any port") from None
    return kept - coupling @ solved


def _grounded_impedance(reduced):
    reduced = numpy.asarray(reduced, dtype=float)
    try:
        return numpy.linalg.inv(reduced[1:, 1:])
    except numpy.linalg.LinAlgError:
        raise WiringError("a terminal has no path to the common point") from None


def effective_resistances(reduced):
    """Each terminal's resistance to node 0 (the common point), the other terminals floating."""
    return [float(value) for value in numpy.diag(_grounded_impedance(reduced))]


def joined_resistance(reduced, members):
    """Resistance from the terminals members (indices of reduced, joined) to node 0, the rest floating."""
    if not members or 0 in members:
        raise WiringError("a joined group needs terminals other than the common point")
    impedance = _grounded_impedance(reduced)
    rows = [member - 1 for member in members]
    block = impedance[numpy.ix_(rows, rows)]
    return float(1.0 / numpy.sum(numpy.linalg.solve(block, numpy.ones(len(rows)))))


def resistor_list(reduced):
    """(i, j, ohms) for every branch of the reduced network, i < j."""
    reduced = numpy.asarray(reduced, dtype=float)
    couplings = -reduced[numpy.triu_indices(len(reduced), 1)]
    strongest = max(float(couplings.max()) if couplings.size else 0.0, 0.0)
    branches = []
    for i in range(len(reduced)):
        for j in range(i + 1, len(reduced)):
            conductance = -reduced[i, j]
            if conductance > WEAK_COUPLING * strongest:
                branches.append((i, j, 1.0 / conductance))
    return branches


class _Joiner:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def port_network(geometry, ports, dbu=tech.DBU):
    """Conductance matrix among ports of one conductor, from klayout.pex.

    geometry maps a layer name (Metal1 to TopMetal2, Via1 to TopVia2) to a db.Region in database
    units. ports is a list of (name, [(layer name, db.Polygon), ...]); the polygons of one port
    are joined into one node.
    """
    geo = {LAYER_IDS[name]: region for name, region in geometry.items() if not region.is_empty()}
    polygon_ports = {}
    owner = {}
    for number, (name, polygons) in enumerate(ports):
        if not polygons:
            raise WiringError(f"port {name} has no shape on the wiring")
        for layer, polygon in polygons:
            index = LAYER_IDS[layer]
            owner[(index, len(polygon_ports.setdefault(index, [])))] = number
            polygon_ports[index].append(polygon)
    network = pex.RNetExtractor(dbu).extract(extractor_tech(), geo, {}, polygon_ports)

    # merge the shorts and find each port's node
    joiner = _Joiner()
    port_of = {}
    for node in network.each_node():
        key = node.object_id()
        joiner.find(key)
        if node.type() == pex.RNodeType.PolygonPort:
            number = owner[(node.layer(), node.port_index())]
            port_of[key] = number
            joiner.join(key, ("port", number))
    elements = []
    for element in network.each_element():
        a, b, ohms = element.a().object_id(), element.b().object_id(), element.resistance()
        if ohms < SHORT_OHMS:
            joiner.join(a, b)
        else:
            elements.append((a, b, ohms))
    missing = [ports[number][0] for number in range(len(ports)) if number not in set(port_of.values())]
    if missing:
        raise WiringError(f"klayout.pex found no wiring at port {', '.join(missing)}")

    # build the conductance matrix of the part that reaches a port
    roots = sorted({joiner.find(key) for key in joiner.parent}, key=str)
    linked = _Joiner()
    for a, b, _ in elements:
        linked.join(joiner.find(a), joiner.find(b))
    port_roots = [joiner.find(("port", number)) for number in range(len(ports))]
    reached = {linked.find(root) for root in port_roots}
    nodes = [root for root in roots if linked.find(root) in reached]
    position = {root: index for index, root in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in elements:
        i, j = position.get(joiner.find(a)), position.get(joiner.find(b))
        if i is None or i == j:
            continue
        matrix[i, i] += 1.0 / ohms
        matrix[j, j] += 1.0 / ohms
        matrix[i, j] -= 1.0 / ohms
        matrix[j, i] -= 1.0 / ohms

    # require every port to reach the first
    apart = [ports[number][0] for number, root in enumerate(port_roots)
             if linked.find(root) != linked.find(port_roots[0])]
    if apart:
        raise WiringError(f"no wiring joins {', '.join(apart)} to {ports[0][0]}")
    keep = [position[root] for root in port_roots]
    if len(set(keep)) != len(keep):
        shorted = [ports[number][0] for number, index in enumerate(keep) if keep.count(index) > 1]
        raise WiringError(f"ports {', '.join(shorted)} are shorted together in the wiring")
    return kron(matrix, keep)


# Drawn geometry

@dataclass
class Unit:
    """One npn13G2 unit, its pins in top-cell um and the net of each."""
    x: float
    y: float
    pins: dict
    nets: dict

    def key(self):
        return tuple(self.nets[terminal] for terminal in TERMINALS)


@dataclass
class NetWiring:
    """One HBT net reduced onto its common point (node 0) and its terminals (nodes 1 on)."""
    name: str
    terminals: list                 # (unit index, terminal)
    conductance: object             # numpy array, common point first
    resistances: list               # ohms from each terminal to the common point, others floating

    def node(self, position):
        return self.name if position == 0 else f"{self.name}__w{position}"


@dataclass
class Wiring:
    cell: str
    source: str
    bulk: str
    units: list
    nets: dict
    skipped: dict = field(default_factory=dict)   # net -> reason

    def position(self, net, unit, terminal):
        return self.nets[net].terminals.index((unit, terminal)) + 1

    def rows(self):
        """(net, x, y, terminal, ohms) of every annotated terminal."""
        found = []
        for name in sorted(self.nets):
            net = self.nets[name]
            for (unit, terminal), ohms in zip(net.terminals, net.resistances):
                found.append((name, self.units[unit].x, self.units[unit].y, terminal, ohms))
        return found

    def skip_lines(self):
        return [f"{self.cell}: {net} not annotated: {reason}" for net, reason in sorted(self.skipped.items())]

    def device_resistance(self, nets, terminal):
        """The units with these (C, B, E) nets, their terminals joined, to the net's common point."""
        nets = tuple(nets)
        members = [index for index, unit in enumerate(self.units) if unit.key() == nets]
        if not members:
            raise WiringError(f"{self.cell}: no unit has C, B, E on {'/'.join(nets)}")
        net = nets[TERMINALS.index(terminal)]
        if net not in self.nets:
            reason = self.skipped.get(net, "it touches no HBT pin")
            raise WiringError(f"{self.cell}: {net} has no wiring resistance ({reason})")
        positions = [self.position(net, unit, terminal) for unit in members]
        return joined_resistance(self.nets[net].conductance, positions)


@dataclass
class Label:
    text: str
    metal: str
    point: object
    pins: list
    net: object


def _layer_region(layout, cell, name):
    index = layout.find_layer(*tech.layer(f"{name}.drawing"))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _connectivity(layout, cell):
    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    regions = {}
    for name in tech.METALS + CUTS:
        regions[name] = _layer_region(layout, cell, name)
        netlist.register(regions[name], name)
    for level, cut in enumerate(CUTS):
        below, above = tech.METALS[level], tech.METALS[level + 1]
        netlist.connect(regions[below])
        netlist.connect(regions[cut])
        netlist.connect(regions[below], regions[cut])
        netlist.connect(regions[cut], regions[above])
    netlist.connect(regions[tech.METALS[-1]])
    netlist.extract_netlist()
    return netlist, regions


def _labels(layout, cell, netlist, regions):
    """Texts of the top cell on each metal's text and pin datatypes, with the pins under them."""
    found = []
    for metal in tech.METALS:
        layer = tech.layer(f"{metal}.drawing")[0]
        pin_index = layout.find_layer(layer, PIN_DATATYPE)
        pins = [] if pin_index is None else [shape.dbbox() for shape in cell.shapes(pin_index).each()
                                            if not shape.is_text()]
        for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                net = netlist.probe_net(regions[metal], point)
                if net is None:
                    raise WiringError(f"{cell.name}: label {shape.text_string} at ({point.x:.3f}, {point.y:.3f}) "
                                      f"is on no {metal}")
                under = [pin for pin in pins if pin.contains(point)]
                found.append(Label(shape.text_string, metal, point, under, net))

    # sort ports first, then by metal and place
    found.sort(key=lambda label: (not label.pins, tech.METALS.index(label.metal),
                                  round(label.point.y, 3), round(label.point.x, 3)))
    return found


def _units(layout, cell, netlist, regions):
    terminals_of = {}
    units = []
    iterator = cell.begin_instances_rec()
    while not iterator.at_end():
        child = iterator.inst_cell()
        if child.name.startswith(UNIT_CELL):
            if child.cell_index() not in terminals_of:
                terminals_of[child.cell_index()] = device.find_terminals(layout, child, "npn13G2")
            trans = iterator.dtrans() * iterator.inst_dtrans()
            pins = {terminal: [box.transformed(trans) for box in boxes]
                    for terminal, boxes in terminals_of[child.cell_index()].items()}
            origin = trans * db.DPoint(0, 0)
            units.append((origin, pins))
        iterator.next()
    units.sort(key=lambda unit: (round(unit[0].y, 3), round(unit[0].x, 3)))

    placed = []
    for origin, pins in units:
        nets = {}
        for terminal in TERMINALS:
            metal = device.TERMINALS["npn13G2"][terminal].layer.split(".")[0]
            found = {}
            for box in pins[terminal]:
                net = netlist.probe_net(regions[metal], box.center())
                if net is None:
                    raise WiringError(f"{cell.name}: the {terminal} pin of the unit at ({origin.x:.3f}, "
                                      f"{origin.y:.3f}) is on no {metal}")
                found[net.cluster_id] = net
            if len(found) > 1:
                raise WiringError(f"{cell.name}: the {terminal} pins of the unit at ({origin.x:.3f}, "
                                  f"{origin.y:.3f}) are on {len(found)} nets")
            nets[terminal] = next(iter(found.values()))
        placed.append((Unit(origin.x, origin.y, pins, {}), nets))
    return placed


def _in_dbu(box, dbu):
    return db.Region(box.to_itype(dbu))


def _port_polygons(metal, boxes, net_metal, dbu):
    area = db.Region()
    for box in boxes:
        area += _in_dbu(box, dbu)
    return [(metal, polygon) for polygon in (area & net_metal).each_merged()]


def extract(layout, cell, bulk="VSS", source=None):
    """Wiring resistance of every net of cell that touches an npn13G2 pin, except bulk."""
    dbu = layout.dbu
    netlist, regions = _connectivity(layout, cell)
    labels = _labels(layout, cell, netlist, regions)
    placed = _units(layout, cell, netlist, regions)

    # name every HBT net from its labels
    names = {}
    for label in labels:
        names.setdefault(label.net.cluster_id, [])
        if label.text not in names[label.net.cluster_id]:
            names[label.net.cluster_id].append(label.text)
    units = []
    clusters = {}
    for unit, nets in placed:
        for terminal, net in nets.items():
            texts = names.get(net.cluster_id, [])
            if not texts:
                raise WiringError(f"{cell.name}: the {terminal} pin of the unit at ({unit.x:.3f}, {unit.y:.3f}) "
                                  "is on a net with no label")
            if len(texts) > 1:
                raise WiringError(f"{cell.name}: labels {', '.join(texts)} are on one net, which the "
                                  f"{terminal} pin of the unit at ({unit.x:.3f}, {unit.y:.3f}) touches")
            unit.nets[terminal] = texts[0]
            clusters.setdefault(texts[0], {})[net.cluster_id] = net
        units.append(unit)

    result = Wiring(cell.name, source, bulk, units, {})
    for name in sorted(clusters):
        if name == bulk:
            result.skipped[name] = ("the bulk net, whose HBT terminals are substrate ties and dummies "
                                    "with no DC current")
            continue
        pieces = {label.net.cluster_id for label in labels if label.text == name}
        if len(pieces) > 1:
            raise WiringError(f"{cell.name}: {name} is drawn in {len(pieces)} pieces that no metal joins")
        net = next(iter(clusters[name].values()))
        geometry = {layer: netlist.shapes_of_net(net, region, True) for layer, region in regions.items()}

        # take the pin under the net's first label as the common point. A label with no pin gets a
        # minimum-width square at its text, because a whole drawn wire as the port would short its own length.
        label = next(label for label in labels if label.text == name)
        if label.pins:
            common = label.pins
        else:
            half = tech.WIRE_LIMITS[label.metal].min_width / 2
            common = [db.DBox(label.point.x - half, label.point.y - half, label.point.x + half, label.point.y + half)]
        ports = [(f"{name} at its label", _port_polygons(label.metal, common, geometry[label.metal], dbu))]
        terminals = []
        for index, unit in enumerate(units):
            for terminal in TERMINALS:
                if unit.nets[terminal] != name:
                    continue
                metal = device.TERMINALS["npn13G2"][terminal].layer.split(".")[0]
                ports.append((f"{terminal} of the unit at ({unit.x:.3f}, {unit.y:.3f})",
                              _port_polygons(metal, unit.pins[terminal], geometry[metal], dbu)))
                terminals.append((index, terminal))
        try:
            conductance = port_network(geometry, ports, dbu)
        except WiringError as error:
            raise WiringError(f"{cell.name}: {name}: {error}") from None
        result.nets[name] = NetWiring(name, terminals, conductance, effective_resistances(conductance))
    return result


def extract_gds(path, cell_name, bulk="VSS"):
    if not os.path.isfile(path):
        raise WiringError(f"{path} is missing")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise WiringError(f"{path} holds no cell {cell_name}")
    return extract(layout, cell, bulk, source=path)


# Matched devices

@dataclass(frozen=True)
class MatchRow:
    device_a: str
    device_b: str
    terminal: str
    ra: float
    rb: float
    difference_pct: float
    agree: bool


def compare(device_a, device_b, terminal, ra, rb, limit=MATCH_LIMIT):
    """Two resistances agree when they differ by at most limit of the larger."""
    for value in (ra, rb):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise WiringError(f"{device_a} against {device_b}, {terminal}: {value!r} is no resistance")
    larger = max(ra, rb)
    difference = abs(ra - rb)
    percent = 100.0 * difference / larger if larger else 0.0
    # a relative tolerance keeps an exact 1 % from rounding past the limit
    agree = difference <= limit * larger * (1 + 1e-9)
    return MatchRow(device_a, device_b, terminal, ra, rb, percent, agree)


def differential_pairs(wiring):
    """Pairs of devices that share an emitter net, each device given by its (C, B, E) nets."""
    devices = sorted({unit.key() for unit in wiring.units if unit.key()[2] in wiring.nets})
    return [(first, second) for index, first in enumerate(devices) for second in devices[index + 1:]
            if first[2] == second[2]]


def matched(wiring, pairs, limit=MATCH_LIMIT):
    """Rows for C, B and E of each pair of devices, each device given by its (C, B, E) nets."""
    rows = []
    for nets_a, nets_b in pairs:
        for terminal in TERMINALS:
            ra = wiring.device_resistance(nets_a, terminal)
            rb = wiring.device_resistance(nets_b, terminal)
            rows.append(compare("/".join(nets_a), "/".join(nets_b), terminal, ra, rb, limit))
    return rows


# Annotated netlist

MAGIC_MODELS = {model.lower() for model in device.MODELS.values()}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?$", re.IGNORECASE)


def read_text(path):
    if not os.path.isfile(path):
        raise WiringError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise WiringError(f"{path} is empty")
    return text


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise WiringError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_magic(text, cell):
    """Magic's flat extraction as (kind, tokens, line) entries; every line must be known."""
    if not text.strip():
        raise WiringError(f"{cell}: Magic's netlist is empty")
    entries = []
    state = "before"
    for number, line in _logical_lines(text):
        tokens = line.split()
        where = f"{cell}: line {number} of Magic's netlist"
        if not tokens:
            entries.append(("blank", tokens, line))
            continue
        head = tokens[0].lower()
        if line.startswith("*"):
            entries.append(("comment", tokens, line))
        elif head == ".subckt":
            if state != "before":
                raise WiringError(f"{where}: a second .subckt")
            if len(tokens) < 2 or tokens[1] != cell:
                raise WiringError(f"{where}: .subckt names {tokens[1] if len(tokens) > 1 else 'nothing'}, "
                                  f"not {cell}")
            state = "inside"
            entries.append(("subckt", tokens, line))
        elif head == ".ends":
            if state != "inside":
                raise WiringError(f"{where}: .ends with no .subckt open")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell):
                raise WiringError(f"{where}: {line!r} does not close {cell}")
            state = "after"
            entries.append(("ends", tokens, line))
        elif state != "inside":
            raise WiringError(f"{where}: {line!r} lies outside the subcircuit")
        elif head.startswith("x"):
            models = [index for index, token in enumerate(tokens) if index > 0 and "=" not in token]
            if len(models) < 2:
                raise WiringError(f"{where}: {line!r} is no device line")
            model = tokens[models[-1]].lower()
            if model not in MAGIC_MODELS or any("=" not in token for token in tokens[models[-1] + 1:]):
                raise WiringError(f"{where}: unknown device line {line!r}")
            if model == "npn13g2" and models[-1] != 5:
                raise WiringError(f"{where}: an npn13g2 with {models[-1] - 1} nodes, not C B E SUB")
            entries.append(("npn" if model == "npn13g2" else "device", tokens, line))
        elif head[0] == "c" and len(tokens) == 4 and NUMBER.match(tokens[3]):
            entries.append(("capacitor", tokens, line))
        elif (head[0] == "r" and len(tokens) >= 4 and NUMBER.match(tokens[3])
              and all(re.match(r"^tc[12]=\S+$", token, re.IGNORECASE) for token in tokens[4:])):
            entries.append(("resistor", tokens, line))
        else:
            raise WiringError(f"{where}: unknown line {line!r}")
    if state == "before":
        raise WiringError(f"{cell}: Magic's netlist holds no .subckt")
    if state == "inside":
        raise WiringError(f"{cell}: Magic's netlist has no .ends")
    return entries


def ideal_nets(magic_text, cell, nets):
    """Magic's netlist with its resistors on the given nets removed: every inner node of such a net
    is joined to the net's own node, and a capacitor left with both ends there is dropped. The
    nets' capacitance to other nets stays."""
    entries = parse_magic(magic_text, cell)
    wanted = {net.lower() for net in nets}
    if not wanted:
        raise WiringError(f"{cell}: no net given to make ideal")
    names = {}
    for node in sorted(_nodes(entries)):
        if node.lower() == _root(node):
            names[node.lower()] = node
    missing = sorted(net for net in wanted if net not in names)
    if missing:
        raise WiringError(f"{cell}: {', '.join(missing)} is no net of Magic's netlist")

    # join every node that a resistor of a wanted net touches to that net
    joined = {}
    for kind, tokens, line in entries:
        if kind != "resistor":
            continue
        roots = {_root(token) for token in tokens[1:3]}
        if len(roots) != 1:
            continue
        root = roots.pop()
        if root in wanted:
            for token in tokens[1:3]:
                joined[token] = names[root]

    output = []
    dropped = 0
    for kind, tokens, line in entries:
        if kind == "resistor" and tokens[1] in joined and tokens[2] in joined:
            dropped += 1
            continue
        if kind in ("npn", "device", "capacitor", "resistor"):
            tokens = [tokens[0]] + [joined.get(token, token) if "=" not in token else token for token in tokens[1:]]
            if kind == "capacitor" and tokens[1] == tokens[2]:
                continue
            line = " ".join(tokens)
        output.append(line)
    bare = sorted(net for net in wanted if not any(_root(token) == net for token in joined))
    if bare:
        raise WiringError(f"{cell}: Magic wrote no resistor on {', '.join(names[net] for net in bare)}")
    return "\n".join(output) + "\n", dropped


def _root(node):
    """The net that one of Magic's inner nodes belongs to, in lower case (vss__label3xt0 -> vss)."""
    return node.split("__")[0].lower()


def _nodes(entries):
    found = set()
    for kind, tokens, _ in entries:
        if kind == "subckt":
            found.update(tokens[2:])
        elif kind in ("npn", "device"):
            found.update(token for token in tokens[1:] if "=" not in token)
        elif kind in ("capacitor", "resistor"):
            found.update(tokens[1:3])
    return found


def _tc_text(value):
    mantissa, exponent = f"{value:.1e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def display_path(path):
    """A path under the project root relative to it, others in full."""
    if not path:
        return "an unnamed file"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    absolute = os.path.abspath(path)
    return os.path.relpath(absolute, root) if absolute.startswith(root + os.sep) else absolute


def annotate(magic_text, wiring, cell, magic_source=None, generator=GENERATOR):
    """Magic's netlist with every annotated HBT terminal on its own node, joined to its net
    through the net's reduced resistor network.

    SPICE names are compared without case, because Magic writes a schematic's internal nets in
    its spelling (ea) where the layout's labels may differ (EA). New nodes take Magic's spelling.
    """
    entries = parse_magic(magic_text, cell)
    if wiring.cell != cell:
        raise WiringError(f"the wiring is of {wiring.cell}, not {cell}")
    folded = Counter(name.lower() for name in wiring.nets)
    if any(count > 1 for count in folded.values()):
        raise WiringError(f"{cell}: HBT nets differ only in case: {', '.join(sorted(wiring.nets))}")

    # refuse a netlist that this function wrote, or one whose node names it would take
    existing = _nodes(entries)
    ours = [tokens[0] for kind, tokens, _ in entries if kind == "resistor" and tokens[0].lower().startswith("rwa")]
    ours += sorted(node for node in existing if re.search(r"__w\d+$", node))
    if ours:
        raise WiringError(f"{cell}: Magic's netlist is annotated already ({ours[0]}); where the configuration "
                          "names the cell's extracted netlist, signoff extract copies that file")

    # match Magic's units to drawn ones, whole units by their nets
    lines = [entry for entry in entries if entry[0] == "npn"]
    magic_count = Counter(tuple(node.lower() for node in tokens[1:4]) for _, tokens, _ in lines)
    drawn_count = Counter(tuple(net.lower() for net in unit.key()) for unit in wiring.units)
    if magic_count != drawn_count:
        differences = [f"{'/'.join(key)}: Magic {magic_count[key]}, drawn {drawn_count[key]}"
                       for key in sorted(set(magic_count) | set(drawn_count)) if magic_count[key] != drawn_count[key]]
        raise WiringError(f"{cell}: npn13g2 units differ between Magic's netlist and the drawing "
                          f"(C/B/E nets): {'; '.join(differences)}")
    waiting = {}
    for index, unit in enumerate(wiring.units):
        waiting.setdefault(tuple(net.lower() for net in unit.key()), []).append(index)
    spelling = {node.lower(): node for _, tokens, _ in lines for node in tokens[1:4]}

    def node(net, position):
        name = spelling[net.lower()]
        return name if position == 0 else f"{name}__w{position}"

    # Magic's own resistors on an HBT net are kept. They run from the net's label, where Magic puts
    # every npn13G2 terminal (the unit match above requires that), to the other devices' terminals,
    # and this network runs from the same label to the HBT terminals, so no wire is counted twice.

    # rewrite the unit lines
    output = [f"* {cell}: generated by {generator} from {display_path(wiring.source)} "
              f"and {display_path(magic_source)}",
              "* Magic's extraction, each HBT terminal joined to its net through the wiring resistance "
              "that klayout.pex finds in the drawn metal"]
    output += [f"* {line}" for line in wiring.skip_lines()]
    tc1 = _tc_text(tech.METAL_TC1)
    written = 0
    for kind, tokens, line in entries:
        if kind == "npn":
            unit = waiting[tuple(node.lower() for node in tokens[1:4])].pop(0)
            nodes = list(tokens[1:4])
            for slot, terminal in enumerate(TERMINALS):
                net = wiring.units[unit].nets[terminal]
                if net in wiring.nets:
                    nodes[slot] = node(net, wiring.position(net, unit, terminal))
            line = " ".join([tokens[0]] + nodes + tokens[4:])
        elif kind == "ends":
            for name in sorted(wiring.nets):
                net = wiring.nets[name]
                output.append(f"* {node(name, 0)}: common point and {len(net.terminals)} terminals, "
                              "reduced exactly")
                for i, j, ohms in resistor_list(net.conductance):
                    written += 1
                    output.append(f"Rwa{written} {node(name, i)} {node(name, j)} {ohms:.6g} tc1={tc1}")
        output.append(line)
    return "\n".join(output) + "\n"
