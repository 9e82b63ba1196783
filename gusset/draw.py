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


def _cut_rules(cut):
    if cut == "Via1":
        return tech.rule("V1.a"), tech.rule("V1.b"), tech.rule("V1.c1")
    if cut in ("Via2", "Via3", "Via4"):
        return tech.rule("Vn.a"), tech.rule("Vn.b"), tech.rule("Vn.c1")
    if cut == "TopVia1":
        return tech.rule("TV1.a"), tech.rule("TV1.b"), tech.rule("TV1.d")
    raise tech.TechError(f"no via rules for {cut}")


def via_array(cell, cut, area, count):
    """count cuts of one via layer centred in area (a DBox); returns the boxes drawn.

    Cuts are laid in as many columns as fit across the wider side.
    """
    size, space, enclosure = _cut_rules(cut)
    pitch = size + space
    long_side = max(area.width(), area.height()) - 2 * enclosure
    short_side = min(area.width(), area.height()) - 2 * enclosure
    along = max(1, int((long_side - size) // pitch) + 1)
    across = max(1, int((short_side - size) // pitch) + 1)
    if along * across < count:
        raise tech.TechError(f"{count} cuts of {cut} do not fit in {area.width():.3f} x {area.height():.3f} um")
    along = min(along, count)
    across = math.ceil(count / along)
    horizontal = area.width() >= area.height()
    columns, rows = (along, across) if horizontal else (across, along)
    centre = area.center()
    x0 = centre.x - ((columns - 1) * pitch) / 2
    y0 = centre.y - ((rows - 1) * pitch) / 2
    cuts = []
    placed = 0
    for row in range(rows):
        for column in range(columns):
            if placed == count:
                break
            x = x0 + column * pitch
            y = y0 + row * pitch
            cut_box = box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            add(cell, f"{cut}.drawing", cut_box)
            cuts.append(cut_box)
            placed += 1
    return cuts


def pad_size(cut, count=1):
    """Side of the smallest square pad that holds count cuts and meets the area rules."""
    size, space, enclosure = _cut_rules(cut)
    per_side = math.ceil(math.sqrt(count))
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
        pad_w = max(side, width or 0)
        pad_h = max(side, height or 0)
        pad = box(x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
        metal(cell, metal_below, pad)
        metal(cell, order[level + 1], pad)
        via_array(cell, cut, pad, count)
