"""Guard-ring continuity check"""

import os
import re
from dataclasses import dataclass, field

import klayout.db as db

from gusset import device, tech
from gusset.primitives.guard_ring import RING_PITCH

# Devices that must sit in the hole of a ring of the given kind
PROTECTED = {"npn13G2": "substrate", "nmos": "substrate", "nmosHV": "substrate",
             "pmos": "nwell", "pmosHV": "nwell"}

# Layers whose shapes mark where a device is, for the test of lying in a hole
DEVICE_LAYERS = ("Activ.drawing", "GatPoly.drawing", "MIM.drawing")
NEEDED_LAYERS = ("Activ.drawing", "Metal1.drawing", "Cont.drawing")


class RingCheckError(ValueError):
    pass


@dataclass
class Finding:
    cell: str
    x: float
    y: float
    message: str

    def __str__(self):
        return f"{self.cell} at ({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class RingReport:
    cell: str
    kind: str
    box: object                 # DBox of the ring's diffusion
    contacts: int = 0
    largest_spacing: float = 0.0
    devices: list = field(default_factory=list)


@dataclass
class CellResult:
    cell: str
    rings: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    devices: int = 0


def device_name(cell_name):
    """The kit PCell that a cell was made from, or None for a cell of the project."""
    base = re.sub(r"\$\d+$", "", cell_name)
    return base if base in device.TERMINALS else None


def _region(cell, name, recursive=False):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def _point(layout, point):
    return db.DPoint(point.x * layout.dbu, point.y * layout.dbu)


def _gaps(layout, cell_name, band, what):
    """Where an open band misses the rectangular frame it should close."""
    outline = band.bbox()
    area = band.area()
    perimeter = band.perimeter()
    if area <= 0 or perimeter <= 0:
        return []
    width = max(1, round(2 * area / perimeter))
    frame = db.Region(outline) - db.Region(outline.enlarged(-width, -width))
    missing = (frame - band).sized(-width // 4).sized(width // 4)
    findings = []
    for polygon in missing.each():
        centre = _point(layout, polygon.bbox().center())
        findings.append(Finding(cell_name, centre.x, centre.y, f"gap in the ring's {what}"))
    if not findings:
        centre = _point(layout, outline.center())
        findings.append(Finding(cell_name, centre.x, centre.y, f"the ring's {what} around here is open but no gap was placed"))
    return findings


def _loop_position(point, centre_line):
    """Distance along a rectangle's outline, anticlockwise from its lower-left corner, of a point's projection."""
    left, bottom, right, top = centre_line
    width, height = right - left, top - bottom
    distances = [abs(point.y - bottom), abs(point.x - right), abs(point.y - top), abs(point.x - left)]
    side = distances.index(min(distances))
    if side == 0:
        return min(max(point.x - left, 0), width)
    if side == 1:
        return width + min(max(point.y - bottom, 0), height)
    if side == 2:
        return width + height + min(max(right - point.x, 0), width)
    return 2 * width + height + min(max(top - point.y, 0), height)


def _loop_point(position, centre_line):
    left, bottom, right, top = centre_line
    width, height = right - left, top - bottom
    position %= 2 * (width + height)
    if position <= width:
        return db.DPoint(left + position, bottom)
    position -= width
    if position <= height:
        return db.DPoint(right, bottom + position)
    position -= height
    if position <= width:
        return db.DPoint(right - position, top)
    return db.DPoint(left, top - (position - width))


def _contact_spacing(layout, cell_name, ring_polygon, metal, contacts, pitch, report):
    """Contacts along the closed loop, no further apart than pitch; returns findings."""
    hole = _hole(ring_polygon) if ring_polygon.holes() == 1 else None
    hull = ring_polygon.bbox()
    if hole is None or len(list(ring_polygon.each_point_hole(0))) != 4 or ring_polygon.num_points_hull() != 4:
        centre = _point(layout, hull.center())
        return [Finding(cell_name, centre.x, centre.y,
                        "the ring is not a rectangle, so its contact spacing cannot be measured")]
    inner = hole.bbox()
    dbu = layout.dbu
    centre_line = ((hull.left + inner.left) / 2 * dbu, (hull.bottom + inner.bottom) / 2 * dbu,
                   (hull.right + inner.right) / 2 * dbu, (hull.top + inner.top) / 2 * dbu)
    band = db.Region(ring_polygon) & metal
    placed = [box for box in (contacts & band).each() if (db.Region(box) - band).is_empty()]
    report.contacts = len(placed)
    length = 2 * (centre_line[2] - centre_line[0] + centre_line[3] - centre_line[1])
    if not placed:
        centre = _point(layout, hull.center())
        return [Finding(cell_name, centre.x, centre.y, "the ring has no contact under its Metal1")]
    positions = sorted(_loop_position(_point(layout, box.bbox().center()), centre_line) for box in placed)
    findings = []
    largest = 0.0
    for index, position in enumerate(positions):
        following = positions[(index + 1) % len(positions)]
        spacing = (following - position) % length if len(positions) > 1 else length
        largest = max(largest, spacing)
        if spacing > pitch + 1e-6:
            middle = _loop_point(position + spacing / 2, centre_line)
            findings.append(Finding(cell_name, middle.x, middle.y,
                                    f"contact gap of {spacing:.3f} um along the ring, over its pitch of {pitch} um"))
    report.largest_spacing = largest
    return findings


def _devices(cell):
    """Each kit device placed in the cell itself: (PCell name, Region of its device shapes)."""
    found = []
    for instance in cell.each_inst():
        name = device_name(instance.cell.name)
        if name is None:
            continue
        shapes = db.Region()
        for layer_name in DEVICE_LAYERS:
            shapes += _region(instance.cell, layer_name, recursive=True)
        if instance.size() != 1:
            raise RingCheckError(f"{cell.name}: an arrayed instance of {instance.cell.name} is not supported")
        shapes.transform(instance.cplx_trans)
        found.append((name, shapes.merged(), instance.dbbox()))
    return found


def check_cell(cell, pitch=RING_PITCH):
    """Check every ring drawn in the cell itself, and that its transistors sit in ring holes."""
    layout = cell.layout()
    result = CellResult(cell.name)
    activ = _region(cell, "Activ.drawing").merged()
    devices = _devices(cell)
    result.devices = len(devices)
    if activ.is_empty() and not any(name in PROTECTED for name, _, _ in devices):
        return result
    for layer_name in NEEDED_LAYERS:
        if not activ.is_empty() and layout.find_layer(*tech.layer(layer_name)) is None:
            raise RingCheckError(f"{cell.name}: the layout has no {layer_name} layer, so its rings cannot be checked")
    psd = _region(cell, "pSD.drawing", recursive=True)
    nwell = _region(cell, "NWell.drawing", recursive=True)
    metal = _region(cell, "Metal1.drawing").merged()
    contacts = _region(cell, "Cont.drawing")
    holes = []

    for polygon in activ.each():
        piece = db.Region(polygon)
        centre = _point(layout, polygon.bbox().center())
        if (piece - psd).is_empty():
            kind = "substrate"
        elif (piece & psd).is_empty() and (piece - nwell).is_empty():
            kind = "nwell"
        else:
            result.findings.append(Finding(cell.name, centre.x, centre.y,
                                           "diffusion that is neither a p+ substrate tie nor an n-well tap"))
            continue
        report = RingReport(cell.name, kind, polygon.bbox().to_dtype(layout.dbu))
        result.rings.append(report)

        # one closed loop of diffusion, and of Metal1 over it
        if polygon.holes() != 1:
            if polygon.holes() == 0:
                result.findings += _gaps(layout, cell.name, piece, "diffusion")
            else:
                result.findings.append(Finding(cell.name, centre.x, centre.y,
                                               f"the ring's diffusion has {polygon.holes()} holes, not one"))
            continue
        metal_band = (metal & piece).merged()
        metal_loops = list(metal_band.each())
        if len(metal_loops) != 1 or metal_loops[0].holes() != 1:
            result.findings += _gaps(layout, cell.name, metal_band, "Metal1") if metal_loops else [
                Finding(cell.name, centre.x, centre.y, "the ring has no Metal1")]
            continue
        result.findings += _contact_spacing(layout, cell.name, polygon, metal, contacts, pitch, report)
        holes.append((report, db.Region(_hole(polygon))))

    # every transistor in the hole of a ring of its kind, and every ring around a device
    for name, shapes, box in devices:
        inside = [report for report, hole in holes if (shapes - hole).is_empty()]
        for report in inside:
            report.devices.append(name)
        needed = PROTECTED.get(name)
        if needed is None:
            continue
        centre = box.center()
        if not inside:
            result.findings.append(Finding(cell.name, centre.x, centre.y,
                                           f"a {name} lies outside every closed ring"))
        elif not any(report.kind == needed for report in inside):
            result.findings.append(Finding(cell.name, centre.x, centre.y,
                                           f"a {name} sits in a {inside[0].kind} ring, not a {needed} ring"))
    for report, hole in holes:
        if not report.devices:
            centre = report.box.center()
            result.findings.append(Finding(cell.name, centre.x, centre.y, "the ring encloses no device"))
    return result


def _hole(polygon):
    return db.Polygon(list(polygon.each_point_hole(0)))


def check_layout(layout):
    """Check every cell of the project in a layout, kit device cells excepted."""
    results = []
    for cell in layout.each_cell():
        if device_name(cell.name) is None and not cell.is_proxy():
            results.append(check_cell(cell))
    return results


def check_gds(path):
    if not os.path.isfile(path):
        raise RingCheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingCheckError(f"{path} cannot be read: {error}") from None
    if layout.cells() == 0:
        raise RingCheckError(f"{path} holds no cell")
    return check_layout(layout)
