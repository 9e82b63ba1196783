"""Substrate guard ring"""

from dataclasses import dataclass

import klayout.db as db

from gusset import tech
from gusset.draw import add, box, layer_index


@dataclass
class Ring:
    inner: object     # DBox, the hole
    outer: object     # DBox, the Activ outline
    metal: object     # DBox list of the four Metal1 sides
    net: str

    def side(self, name):
        return {"bottom": self.metal[0], "top": self.metal[1],
                "left": self.metal[2], "right": self.metal[3]}[name]


def ring_width():
    """Activ width of a ring with one row of contacts."""
    return tech.snap_up(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))


def metal_width():
    return tech.snap_up(tech.rule("Cnt.a") + 2 * tech.rule("M1.c1"))


def contact_pitch():
    """Least centre distance of ring contacts; two grid steps cover the rounding of each."""
    return tech.snap_up(tech.rule("Cnt.a") + tech.rule("Cnt.b") + 2 * tech.rule("grid"))


def _sides(inner, width):
    outer = db.DBox(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    return outer, [
        box(outer.left, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, outer.right, outer.top),
        box(outer.left, inner.bottom, inner.left, inner.top),
        box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _contact_row(cell, x1, y1, x2, y2, pitch):
    """Contacts along a straight centre line, evenly spread, at least pitch apart."""
    size = tech.rule("Cnt.a")
    length = max(abs(x2 - x1), abs(y2 - y1))
    count = max(1, int(length // pitch) + 1)
    step = length / (count - 1) if count > 1 else 0
    grid = tech.rule("grid")
    cuts = []
    for index in range(count):
        t = index * step
        if x1 == x2:
            x, y = x1, min(y1, y2) + t
        else:
            x, y = min(x1, x2) + t, y1
        x = round(round(x / grid) * grid, 6)
        y = round(round(y / grid) * grid, 6)
        cut = box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        add(cell, "Cont.drawing", cut)
        cuts.append(cut)
    return cuts


def substrate_ring(cell, inner, net="VSS"):
    """Draw a p+ ring tied on Metal1 around inner (a DBox, the hole); returns the Ring."""
    width = ring_width()
    inner = box(inner.left, inner.bottom, inner.right, inner.top)
    outer, sides = _sides(inner, width)
    activ = db.Region()
    for side in sides:
        activ.insert(db.Box.from_dbox(side.transformed(db.DCplxTrans(1 / tech.DBU))))
    activ.merge()
    layout = cell.layout()
    cell.shapes(layer_index(layout, "Activ.drawing")).insert(activ)
    cell.shapes(layer_index(layout, "pSD.drawing")).insert(
        activ.sized(round(tech.rule("pSD.c1") / tech.DBU) + 20))

    # metal along the ring's centre line
    half_metal = metal_width() / 2
    centre = db.DBox(inner.left - width / 2, inner.bottom - width / 2,
                     inner.right + width / 2, inner.top + width / 2)
    metal_sides = [
        box(centre.left - half_metal, centre.bottom - half_metal, centre.right + half_metal, centre.bottom + half_metal),
        box(centre.left - half_metal, centre.top - half_metal, centre.right + half_metal, centre.top + half_metal),
        box(centre.left - half_metal, centre.bottom - half_metal, centre.left + half_metal, centre.top + half_metal),
        box(centre.right - half_metal, centre.bottom - half_metal, centre.right + half_metal, centre.top + half_metal),
    ]
    for side in metal_sides:
        add(cell, "Metal1.drawing", side)

    # one contact row along each side, corners included once
    pitch = contact_pitch()
    _contact_row(cell, centre.left, centre.bottom, centre.right, centre.bottom, pitch)
    _contact_row(cell, centre.left, centre.top, centre.right, centre.top, pitch)
    _contact_row(cell, centre.left, centre.bottom + pitch, centre.left, centre.top - pitch, pitch)
    _contact_row(cell, centre.right, centre.bottom + pitch, centre.right, centre.top - pitch, pitch)
    return Ring(inner, outer, metal_sides, net)
