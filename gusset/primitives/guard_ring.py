"""Guard rings"""

from dataclasses import dataclass, field

import klayout.db as db

from gusset import tech
from gusset.draw import add, box, layer_index

KINDS = ("substrate", "nwell")

# Largest centre distance of neighbouring contacts along a ring
RING_PITCH = 0.5


class RingError(ValueError):
    pass


@dataclass
class Segment:
    name: str
    activ: object       # DBox of diffusion
    metal: object       # DBox of Metal1 along the centre line
    start: object       # DPoint, first contact centre
    end: object         # DPoint, last contact centre
    corners: bool       # whether the contacts at start and end are drawn here


@dataclass
class Ring:
    inner: object     # DBox, the hole
    outer: object     # DBox, the Activ outline
    net: str
    kind: str = "substrate"
    segments: list = field(default_factory=list)

    def side(self, name):
        for segment in self.segments:
            if segment.name == name:
                return segment.metal
        raise RingError(f"the ring has no {name} side")


def ring_width():
    """Activ width of a ring with one row of contacts."""
    return tech.snap_up(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))


def metal_width():
    return tech.snap_up(tech.rule("Cnt.a") + 2 * tech.rule("M1.c1"))


def contact_pitch():
    """Least centre distance of ring contacts; two grid steps cover the rounding of each."""
    return tech.snap_up(tech.rule("Cnt.a") + tech.rule("Cnt.b") + 2 * tech.rule("grid"))


def segments(inner, width):
    """The four sides of a ring around inner: bottom and top own the corners."""
    outer = db.DBox(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    half_metal = metal_width() / 2
    left = inner.left - width / 2
    right = inner.right + width / 2
    bottom = inner.bottom - width / 2
    top = inner.top + width / 2

    def horizontal(name, y, activ):
        return Segment(name, activ, box(left - half_metal, y - half_metal, right + half_metal, y + half_metal),
                       db.DPoint(left, y), db.DPoint(right, y), True)

    def vertical(name, x, activ):
        return Segment(name, activ, box(x - half_metal, bottom - half_metal, x + half_metal, top + half_metal),
                       db.DPoint(x, bottom), db.DPoint(x, top), False)

    return outer, [
        horizontal("bottom", bottom, box(outer.left, outer.bottom, outer.right, inner.bottom)),
        horizontal("top", top, box(outer.left, inner.top, outer.right, outer.top)),
        vertical("left", left, box(outer.left, inner.bottom, inner.left, inner.top)),
        vertical("right", right, box(inner.right, inner.bottom, outer.right, inner.top)),
    ]


def contact_centres(start, end, pitch=RING_PITCH):
    """Evenly spread contact centres from start to end, both included, no further apart than pitch."""
    least = contact_pitch()
    length = start.distance(end)
    if length < least:
        raise RingError(f"a ring side of {length:.3f} um is too short for two contacts")
    count = int(length // least) + 1
    step = length / (count - 1)
    if step > pitch - 2 * tech.rule("grid"):
        raise RingError(f"a ring side of {length:.3f} um cannot hold contacts {pitch} um apart")
    centres = []
    for index in range(count):
        fraction = index / (count - 1)
        centres.append(db.DPoint(tech.snap(start.x + (end.x - start.x) * fraction),
                                 tech.snap(start.y + (end.y - start.y) * fraction)))
    return centres


def _draw(cell, inner, net, kind):
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r}; gusset draws {', '.join(KINDS)}")
    width = ring_width()
    inner = box(inner.left, inner.bottom, inner.right, inner.top)
    if min(inner.width(), inner.height()) <= 0:
        raise RingError(f"a ring's hole must have an area, not {inner}")
    outer, sides = segments(inner, width)
    layout = cell.layout()

    # diffusion, metal and contacts of each side
    activ = db.Region()
    size = tech.rule("Cnt.a")
    for segment in sides:
        activ.insert(db.Box.from_dbox(segment.activ.transformed(db.DCplxTrans(1 / tech.DBU))))
        add(cell, "Metal1.drawing", segment.metal)
        centres = contact_centres(segment.start, segment.end)
        if not segment.corners:
            centres = centres[1:-1]
        for centre in centres:
            add(cell, "Cont.drawing", box(centre.x - size / 2, centre.y - size / 2,
                                          centre.x + size / 2, centre.y + size / 2))
    activ.merge()
    cell.shapes(layer_index(layout, "Activ.drawing")).insert(activ)

    # implant or well
    if kind == "substrate":
        cell.shapes(layer_index(layout, "pSD.drawing")).insert(
            activ.sized(round(tech.rule("pSD.c1") / tech.DBU) + 20))
    else:
        enclosure = tech.rule("NW.e")
        add(cell, "NWell.drawing", box(outer.left - enclosure, outer.bottom - enclosure,
                                       outer.right + enclosure, outer.top + enclosure))
    return Ring(inner, outer, net, kind, sides)


def substrate_ring(cell, inner, net="VSS"):
    """Draw a p+ ring tied on Metal1 around inner (a DBox, the hole); returns the Ring."""
    return _draw(cell, inner, net, "substrate")


def nwell_ring(cell, inner, net="VDD"):
    """Draw an n+ tap ring in an NWell that also fills the hole, tied on Metal1; returns the Ring."""
    return _draw(cell, inner, net, "nwell")
