"""Placed SG13_dev PCells and their terminals"""

from dataclasses import dataclass, field

import klayout.db as db

from gusset import tech

LIBRARY = "SG13_dev"


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class TerminalRule:
    """Where one terminal of a PCell is drawn.

    layer names a layer of tech.LAYERS. select picks the shapes on it: "all",
    "label:NAME" (the shapes under a TEXT label), "even" or "odd" (strips counted
    from the left), "first" or "second" (by position, bottom-left first).
    """
    layer: str
    select: str = "all"


# Terminal table, one entry a PCell (the PCells mark terminals in different ways)
TERMINALS = {
    "npn13G2": {
        "C": TerminalRule("Metal1.pin", "label:C"),
        "B": TerminalRule("Metal1.pin", "label:B"),
        "E": TerminalRule("Metal2.pin"),
    },
    "nmos": {
        "S": TerminalRule("Metal1.drawing", "even"),
        "D": TerminalRule("Metal1.drawing", "odd"),
        "G": TerminalRule("GatPoly.drawing"),
    },
    "pmos": {
        "S": TerminalRule("Metal1.drawing", "even"),
        "D": TerminalRule("Metal1.drawing", "odd"),
        "G": TerminalRule("GatPoly.drawing"),
    },
    "nmosHV": {
        "S": TerminalRule("Metal1.drawing", "even"),
        "D": TerminalRule("Metal1.drawing", "odd"),
        "G": TerminalRule("GatPoly.drawing"),
    },
    "pmosHV": {
        "S": TerminalRule("Metal1.drawing", "even"),
        "D": TerminalRule("Metal1.drawing", "odd"),
        "G": TerminalRule("GatPoly.drawing"),
    },
    "rppd": {
        "PLUS": TerminalRule("Metal1.pin", "first"),
        "MINUS": TerminalRule("Metal1.pin", "second"),
    },
    "cmim": {
        "PLUS": TerminalRule("TopMetal1.drawing"),
        "MINUS": TerminalRule("Metal5.drawing"),
    },
    "ptap1": {"TAP": TerminalRule("Metal1.pin")},
    "ntap1": {"TAP": TerminalRule("Metal1.pin")},
}

# SPICE model of each PCell, as the kit's netlists name it
MODELS = {
    "npn13G2": "npn13G2",
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "nmosHV": "sg13_hv_nmos",
    "pmosHV": "sg13_hv_pmos",
    "rppd": "rppd",
    "cmim": "cap_cmim",
    "ptap1": "ptap1",
    "ntap1": "ntap1",
}

LENGTH_PARAMETERS = {"w", "l", "ws", "ps", "le", "we", "SegmentSpacing"}


@dataclass
class Placed:
    """A PCell instance in a parent cell, with its terminals in parent coordinates (um)."""
    pcell: str
    params: dict
    cell: object
    instance: object
    terminals: dict = field(default_factory=dict)

    def terminal(self, name):
        if name not in self.terminals:
            raise DeviceError(f"{self.pcell} has no terminal {name}; "
                              f"it has {', '.join(sorted(self.terminals))}")
        return self.terminals[name]

    def bbox(self):
        return self.instance.dbbox()


def to_um(value):
    """A length parameter ('0.5u', '150n', '2e-6') in um."""
    text = str(value).strip()
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except ValueError:
        raise DeviceError(f"length {value!r} is not a number with a unit such as '0.5u'") from None


def check_params(pcell, params, declared):
    for name, value in params.items():
        if name not in declared:
            raise DeviceError(f"PCell {pcell} has no parameter {name!r}")
        if name in LENGTH_PARAMETERS and not isinstance(value, str):
            raise DeviceError(f"PCell {pcell}: give {name} as a string such as '0.5u', not {value!r}")
    check_traps(pcell, params)


def check_traps(pcell, params):
    """Refuse values for which the kit's PCells draw broken devices."""
    grid = tech.rule("finger_grid")
    if pcell in ("nmos", "pmos", "nmosHV", "pmosHV") and "w" in params:
        fingers = int(params.get("ng", 1))
        if fingers < 1:
            raise DeviceError(f"{pcell}: ng must be at least 1")
        finger = to_um(params["w"]) / fingers
        steps = finger / grid
        if finger < tech.rule("finger_width_trap") and abs(steps - round(steps)) > 1e-6:
            raise DeviceError(f"{pcell}: finger width {finger:.4f} um is under "
                              f"{tech.rule('finger_width_trap')} um and not a multiple of "
                              f"{grid * 1000:.0f} nm, so the PCell draws no contacts")
    if pcell == "rppd":
        bends = int(params.get("b", 0))
        spacing = to_um(params.get("ps", "0.18u"))
        if bends and bends % 2 == 0 and spacing >= tech.rule("rppd_even_bend_ps"):
            raise DeviceError(f"rppd: an even b ({bends}) with ps of {spacing} um draws a broken resistor")
        segments = int(params.get("NumberOfSegments", 1))
        if segments > 1:
            gap = to_um(params.get("SegmentSpacing", "2u"))
            if gap < tech.rule("Gat.b"):
                raise DeviceError(f"rppd: segments {gap} um apart overlap or merge")


def new_layout():
    """An empty layout in the kit's technology and database unit."""
    layout = db.Layout()
    layout.technology_name = tech.TECHNOLOGY
    layout.dbu = tech.DBU
    return layout


class Library:
    """The kit's device PCells, for one layout."""

    def __init__(self, layout, kit=tech.KIT):
        tech.check_kit(kit)
        self.layout = layout
        self.library = db.Library.library_by_name(LIBRARY)
        if self.library is None:
            raise DeviceError(f"PCell library {LIBRARY} is not loaded; run under "
                              "klayout -zz -r with KLAYOUT_PATH set to the kit's klayout folder")
        self.cache = {}

    def declared(self, pcell):
        declaration = self.library.layout().pcell_declaration(pcell)
        if declaration is None or pcell not in TERMINALS:
            raise DeviceError(f"unknown PCell {pcell!r}; gusset knows {', '.join(sorted(TERMINALS))}")
        return {p.name for p in declaration.get_parameters()}

    def cell(self, pcell, params):
        key = (pcell, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self.cache:
            check_params(pcell, params, self.declared(pcell))
            cell = self.layout.create_cell(pcell, LIBRARY, dict(params))
            if cell is None:
                raise DeviceError(f"KLayout could not create PCell {pcell} with {params}")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, parent, pcell, params, x=0.0, y=0.0):
        cell = self.cell(pcell, params)
        trans = db.DCplxTrans(1.0, 0, False, x, y)
        instance = parent.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed = Placed(pcell, dict(params), cell, instance)
        placed.terminals = {name: [box.transformed(trans) for box in boxes]
                            for name, boxes in find_terminals(self.layout, cell, pcell).items()}
        return placed


def _shapes(layout, cell, layer_name):
    layer, datatype = tech.layer(layer_name)
    index = layout.find_layer(layer, datatype)
    boxes, texts = [], []
    if index is None:
        return boxes, texts
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.dtext
            texts.append((shape.text_string, iterator.dtrans() * db.DPoint(text.x, text.y)))
        else:
            box = shape.dbbox().transformed(iterator.dtrans())
            if box not in boxes:
                boxes.append(box)
        iterator.next()
    return boxes, texts


def find_terminals(layout, cell, pcell):
    """Every terminal of a PCell cell, as lists of boxes in the cell's own um."""
    if pcell not in TERMINALS:
        raise DeviceError(f"unknown PCell {pcell!r}")
    found = {}
    label_texts = _shapes(layout, cell, "TEXT.drawing")[1]
    for name, rule in TERMINALS[pcell].items():
        boxes, _ = _shapes(layout, cell, rule.layer)
        boxes.sort(key=lambda b: (round(b.left, 3), round(b.bottom, 3)))
        if rule.select.startswith("label:"):
            text = rule.select.split(":", 1)[1]
            points = [p for t, p in label_texts if t == text]
            boxes = [b for b in boxes if any(b.contains(p) for p in points)]
        elif rule.select in ("even", "odd"):
            strips = _active_strips(layout, cell, boxes)
            start = 0 if rule.select == "even" else 1
            boxes = strips[start::2]
        elif rule.select in ("first", "second"):
            boxes.sort(key=lambda b: (round(b.bottom, 3), round(b.left, 3)))
            index = 0 if rule.select == "first" else 1
            boxes = boxes[index:index + 1]
        if not boxes:
            raise DeviceError(f"{pcell}: terminal {name} not found on {rule.layer}")
        found[name] = boxes
    return found


def _active_strips(layout, cell, boxes):
    """Metal1 source and drain strips: those over the channel's Activ, left to right."""
    actives, _ = _shapes(layout, cell, "Activ.drawing")
    strips = [b for b in boxes if any(a.overlaps(b) or a.contains(b.center()) for a in actives)]
    unique = []
    for box in sorted(strips, key=lambda b: b.left):
        if not unique or abs(unique[-1].left - box.left) > 1e-6:
            unique.append(box)
    return unique


# Layers that may cross an HBT's TRANS area (SG13G2 Layout Rules, Section 6.1)
CONNECTING_LAYERS = ("Metal", "Via", "TopMetal", "TopVia", "TEXT")


def trans_intrusions(cell):
    """Shapes of a placed npn13G2 that lie in a neighbouring one's TRANS area.

    Section 6.1 allows no shape but connecting metal in TRANS, and the kit's deck does not
    check it between neighbouring PCells. Returns (intruder x, victim x, area in um2) for
    each pair, with x the instances' origins in um.
    """
    layout = cell.layout()
    trans_layer = layout.find_layer(*tech.layer("TRANS.drawing"))
    units = [instance for instance in cell.each_inst() if instance.cell.name.startswith("npn13G2")]
    if not units:
        return []
    if trans_layer is None:
        raise DeviceError(f"{cell.name} holds npn13G2 units but no TRANS layer to check")
    connecting = {pair for name, pair in tech.layers().items() if name.startswith(CONNECTING_LAYERS)}
    device_layers = [index for index in layout.layer_indexes()
                     if (layout.get_info(index).layer, layout.get_info(index).datatype) not in connecting]
    found = []
    for victim in units:
        trans = db.Region(victim.cell.begin_shapes_rec(trans_layer)).transformed(victim.cplx_trans)
        for intruder in units:
            if intruder == victim or not intruder.bbox().overlaps(victim.bbox()):
                continue
            shapes = db.Region()
            for index in device_layers:
                shapes += db.Region(intruder.cell.begin_shapes_rec(index)).transformed(intruder.cplx_trans)
            overlap = (shapes & trans).area() * layout.dbu ** 2
            if overlap > 0:
                found.append((intruder.dcplx_trans.disp.x, victim.dcplx_trans.disp.x, overlap))
    return found
