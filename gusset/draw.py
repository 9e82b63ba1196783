"""Shapes, via stacks and labels"""

import math

import klayout.db as db

from gusset import tech


def box(x1, y1, x2, y2):
    """A DBox snapped to the drawing grid."""
    return db.DBox(tech.snap(min(x1, x2)), tech.snap(min(y1, y2)),
                   tech.snap(max(x1, x2)), tech.snap(max(y1, y2)))


def layer_index(layout, name):
    return layout.layer(*tech.layer(name))


def add(cell, name, shape):
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)


def metal(cell, metal_name, shape):
    add(cell, f"{metal_name}.drawing", shape)


def label(cell, metal_name, text, x, y, pin_box=None):
    """Text on the metal's text layer, and a pin shape for a port."""
    layout = cell.layout()
    layer, _ = tech.layer(f"{metal_name}.drawing")
    text_layer = layout.layer(layer, 25)
    cell.shapes(text_layer).insert(db.DText(text, db.DTrans(tech.snap(x), tech.snap(y))))
    if pin_box is not None:
        add(cell, f"{metal_name}.pin", pin_box)
        cell.shapes(layout.layer(layer, 2)).insert(db.DText(text, db.DTrans(tech.snap(x), tech.snap(y))))


def pin_labels(cell, metals=("Metal1", "Metal2", "Metal3", "Metal4")):
    """Every label on a pin layer of the cell itself: its text, metal and the pin boxes under it."""
    found = []
    layout = cell.layout()
    for metal_name in metals:
        index = layout.find_layer(*tech.layer(f"{metal_name}.pin"))
        if index is None:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                found.append({"text": shape.text_string, "metal": metal_name,
                              "pin": [pin for pin in boxes if pin.contains(point)]})
    return found


def cut_rules(cut):
    """Size, space, space inside arrays over 3 x 3, and endcap enclosure of a via layer."""
    if cut == "Via1":
        return tech.rule("V1.a"), tech.rule("V1.b"), tech.rule("V1.b1"), tech.rule("V1.c1")
    if cut in ("Via2", "Via3", "Via4"):
        return tech.rule("Vn.a"), tech.rule("Vn.b"), tech.rule("Vn.b1"), tech.rule("Vn.c1")
    if cut == "TopVia1":
        return tech.rule("TV1.a"), tech.rule("TV1.b"), tech.rule("TV1.b"), tech.rule("TV1.d")
    raise tech.TechError(f"no via rules for {cut}")


def _grid_floor(value):
    grid = tech.rule("grid")
    return round(math.floor(value / grid + 1e-9) * grid, 6)


def _grid_ceil(value):
    grid = tech.rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def _array_shape(width, height, count, size, space, enclosure):
    """Columns and rows of count cuts in a width x height pad, or None where they do not fit."""
    pitch = size + space
    long_side = max(width, height) - 2 * enclosure
    short_side = min(width, height) - 2 * enclosure
    if short_side < size - 1e-9:
        return None
    along = int((long_side - size) / pitch + 1e-9) + 1
    across = int((short_side - size) / pitch + 1e-9) + 1
    if along * across < count:
        return None
    along = min(along, count)
    across = math.ceil(count / along)
    return (along, across) if width >= height else (across, along)


def via_array(cell, cut, area, count):
    """count cuts of one via layer centred in area (a DBox); returns the boxes drawn.

    Cuts are laid in as many columns as fit across the wider side. An array over 3 x 3
    takes the wider space of rules V1.b1 and Vn.b1.
    """
    size, space, array_space, enclosure = cut_rules(cut)
    left, bottom = _grid_ceil(area.left), _grid_ceil(area.bottom)
    right, top = _grid_floor(area.right), _grid_floor(area.top)
    width, height = right - left, top - bottom
    shape = _array_shape(width, height, count, size, space, enclosure)
    if shape is not None and min(shape) > 3:
        space = array_space
        shape = _array_shape(width, height, count, size, space, enclosure)
    if shape is None:
        raise tech.TechError(f"{count} cuts of {cut} do not fit in {area.width():.3f} x {area.height():.3f} um")
    columns, rows = shape
    pitch = size + space

    # start from the pad's own edges, so that every cut is on the grid at its rule size
    x0 = left + enclosure + _grid_floor((width - 2 * enclosure - columns * pitch + space) / 2)
    y0 = bottom + enclosure + _grid_floor((height - 2 * enclosure - rows * pitch + space) / 2)
    cuts = []
    for index in range(count):
        row, column = divmod(index, columns)
        x = tech.snap(x0 + column * pitch)
        y = tech.snap(y0 + row * pitch)
        cut_box = db.DBox(x, y, tech.snap(x + size), tech.snap(y + size))
        add(cell, f"{cut}.drawing", cut_box)
        cuts.append(cut_box)
    return cuts


def single_cut(cell, cut, x, y):
    """One cut of its rule size centred as near (x, y) as the grid allows, for pads whose
    sides other than the endcaps hold only the smaller enclosure of rules V1.c and Vn.c."""
    size = cut_rules(cut)[0]
    left, bottom = tech.snap(x - size / 2), tech.snap(y - size / 2)
    cut_box = db.DBox(left, bottom, tech.snap(left + size), tech.snap(bottom + size))
    add(cell, f"{cut}.drawing", cut_box)
    return cut_box


def pad_size(cut, count=1):
    """Side of the smallest square pad that holds count cuts and meets the area rules."""
    size, space, array_space, enclosure = cut_rules(cut)
    per_side = math.ceil(math.sqrt(count))
    if per_side > 3:
        space = array_space
    side = per_side * size + (per_side - 1) * space + 2 * enclosure
    min_area = max(tech.rule("Mn.d"), tech.rule("M1.d"))
    return tech.snap_up(max(side, math.sqrt(min_area)))


def via_stack(cell, x, y, bottom, top, current, width=None, height=None):
    """Vias from metal bottom up to metal top at (x, y), sized for current (A).

    Each level gets a pad of at least width x height, grown to hold its cuts.
    """
    order = tech.METALS
    low, high = order.index(bottom), order.index(top)
    if high <= low:
        raise tech.TechError(f"a via stack runs upward, not from {bottom} to {top}")
    for level in range(low, high):
        metal_below = order[level]
        cut = tech.VIAS[metal_below]
        count = tech.cut_count(cut, current)
        side = pad_size(cut, count)
        pad_w = tech.snap_up(max(side, width or 0))
        pad_h = tech.snap_up(max(side, height or 0))
        # snap one corner and keep the whole size, so that an off-grid centre shrinks no pad
        left, bottom = tech.snap(x - pad_w / 2), tech.snap(y - pad_h / 2)
        pad = db.DBox(left, bottom, tech.snap(left + pad_w), tech.snap(bottom + pad_h))
        metal(cell, metal_below, pad)
        metal(cell, order[level + 1], pad)
        via_array(cell, cut, pad, count)


def gate_contact_heights(activ_top):
    """Heights above a MOS's Activ of its gate contacts and their Metal1 strap: the contacts' bottom,
    the strap's bottom and top, and the top of the poly pad under the contacts."""
    contact = tech.rule("Cnt.a")
    endcap = tech.rule("M1.c1")
    contact_bottom = activ_top + max(tech.rule("Cnt.e"), tech.rule("M1.b") + endcap)
    return (contact_bottom, contact_bottom - endcap, contact_bottom + contact + endcap,
            contact_bottom + contact + tech.rule("Cnt.d"))


def labels(cell):
    """Every text on a metal's label or pin layer of the cell itself."""
    layout = cell.layout()
    found = set()
    for metal_name in tech.METALS:
        layer, _ = tech.layer(f"{metal_name}.drawing")
        for datatype in (2, 25):
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.add(shape.text_string)
    return found


def missing_labels(cell, nets):
    """Nets that have no label in the cell itself, in the order given."""
    if cell is None:
        raise ValueError("no cell to read labels from")
    named = labels(cell)
    return [net for net in nets if net not in named]
