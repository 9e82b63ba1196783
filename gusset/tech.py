"""SG13G2 layers, rules and current limits"""

import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class TechError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise TechError(f"kit {kit!r} is not supported; gusset lays out on {KIT} only")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    if not os.path.isdir(os.path.join(root, KIT)):
        raise TechError(f"PDK_ROOT={root} holds no {KIT}")
    return root


def klayout_path():
    return os.path.join(pdk_root(), KIT, "libs.tech", "klayout")


# Layers, read from the kit's KLayout layer properties
_layers = {}


def layers():
    if not _layers:
        path = os.path.join(klayout_path(), "tech", "sg13g2.lyp")
        if not os.path.isfile(path):
            raise TechError(f"the kit's layer file {path} is missing")
        for entry in ElementTree.parse(path).getroot().iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, datatype = source.split("@")[0].split("/")
            _layers[name.strip()] = (int(layer), int(datatype))
        if "Metal1.drawing" not in _layers:
            raise TechError(f"{path} names no Metal1.drawing layer")
    return _layers


def layer(name):
    table = layers()
    if name not in table:
        raise TechError(f"layer {name!r} is not in the kit's layer file")
    return table[name]


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
        "Metal5": "TopVia1", "TopMetal1": "TopVia2"}


@dataclass(frozen=True)
class Rule:
    value: float
    source: str
    meaning: str


def _rules():
    rules = {}

    def add(name, value, source, meaning):
        rules[name] = Rule(value, source, meaning)

    # Grid and front end (SG13G2 Layout Rules, Sections 3 and 5)
    add("grid", 0.005, "Layout Rules 3.1", "drawing grid")
    add("Act.a", 0.15, "Layout Rules 5.5", "Activ width")
    add("Act.b", 0.21, "Layout Rules 5.5", "Activ space")
    add("pSD.a", 0.31, "Layout Rules 5.10", "pSD width")
    add("pSD.c1", 0.03, "Layout Rules 5.10", "pSD enclosure of substrate-tie Activ")
    add("NW.a", 0.62, "Layout Rules 5.1", "NWell width")
    add("NW.e", 0.24, "Layout Rules 5.1", "NWell enclosure of an NWell tie")
    add("Gat.b", 0.18, "Layout Rules 5.8", "GatPoly space")
    add("Gat.d", 0.07, "Layout Rules 5.8", "GatPoly space to Activ")
    add("Cnt.a", 0.16, "Layout Rules 5.14", "Cont size")
    add("Cnt.b", 0.18, "Layout Rules 5.14", "Cont space")
    add("Cnt.c", 0.07, "Layout Rules 5.14", "Activ enclosure of Cont")
    add("Cnt.d", 0.07, "Layout Rules 5.14", "GatPoly enclosure of Cont")
    add("Cnt.e", 0.14, "Layout Rules 5.14", "Cont on GatPoly space to Activ")
    add("Cnt.g2", 0.09, "Layout Rules 5.14", "pSD overlap of Cont on pSD-Activ")

    # Metals and vias (Layout Rules 5.16 to 5.25)
    add("M1.a", 0.16, "Layout Rules 5.16", "Metal1 width")
    add("M1.b", 0.18, "Layout Rules 5.16", "Metal1 space")
    add("M1.c1", 0.05, "Layout Rules 5.16", "Metal1 endcap enclosure of Cont")
    add("M1.d", 0.09, "Layout Rules 5.16", "Metal1 area (um2)")
    add("M1.e", 0.22, "Layout Rules 5.16", "Metal1 space next to a line over 0.3 um wide")
    add("Mn.a", 0.20, "Layout Rules 5.17", "Metal2 to Metal5 width")
    add("Mn.b", 0.21, "Layout Rules 5.17", "Metal2 to Metal5 space")
    add("Mn.c1", 0.05, "Layout Rules 5.17", "Metal2 to Metal5 endcap enclosure of the via below")
    add("Mn.d", 0.144, "Layout Rules 5.17", "Metal2 to Metal5 area (um2)")
    add("Mn.e", 0.24, "Layout Rules 5.17", "Metal2 to Metal5 space next to a line over 0.39 um wide")
    add("V1.a", 0.19, "Layout Rules 5.19", "Via1 size")
    add("V1.b", 0.22, "Layout Rules 5.19", "Via1 space")
    add("V1.b1", 0.29, "Layout Rules 5.19", "Via1 space in arrays over 3 x 3")
    add("V1.c1", 0.05, "Layout Rules 5.19", "Metal1 endcap enclosure of Via1")
    add("Vn.a", 0.19, "Layout Rules 5.20", "Via2 to Via4 size")
    add("Vn.b", 0.22, "Layout Rules 5.20", "Via2 to Via4 space")
    add("Vn.b1", 0.29, "Layout Rules 5.20", "Via2 to Via4 space in arrays over 3 x 3")
    add("Vn.c1", 0.05, "Layout Rules 5.20", "metal endcap enclosure of Via2 to Via4")
    add("TV1.a", 0.42, "Layout Rules 5.21", "TopVia1 size")
    add("TV1.b", 0.42, "Layout Rules 5.21", "TopVia1 space")
    add("TV1.c", 0.10, "Layout Rules 5.21", "Metal5 enclosure of TopVia1")
    add("TV1.d", 0.42, "Layout Rules 5.21", "TopMetal1 enclosure of TopVia1")
    add("Mn.f", 0.60, "Layout Rules 5.17", "Metal2 to Metal5 space of lines over 10 um wide with a parallel run over 10 um")
    add("MIM.e", 0.60, "Layout Rules 6.11", "TopMetal1 space to MIM")
    add("MIM.g", 5625.0, "Layout Rules 6.11", "MIM area a device, at most (um2)")
    add("TM1.a", 1.64, "Layout Rules 5.22", "TopMetal1 width")
    add("TM1.b", 1.64, "Layout Rules 5.22", "TopMetal1 space")
    add("TM2.a", 2.00, "Layout Rules 5.25", "TopMetal2 width")

    # Bipolar (Layout Rules 6.1.3)
    add("npnG2.e", 0.27, "Layout Rules 6.1.3", "unrelated Cont space to TRANS")
    add("LU.b", 20.0, "Layout Rules 7.2.2", "N+Activ in PWell to a substrate tie, at most")
    add("LU.d1", 6.0, "Layout Rules 7.2.2", "substrate-tie Activ beyond Cont, at most")

    # HBT unit pitch in a row. Neighbouring npn13G2 PCells share their substrate tie ring
    # (Activ 2.65 to 3.15 um from the centre, pSD 2.45 to 3.35 um), which npnG2.f allows.
    # The kit's deck alone passes bands of smaller pitch down to 4.46 um, but below 5.8 um a
    # neighbour's pSD and Activ lie inside the unit's TRANS, where Section 6.1 allows no
    # shape but connecting metal, and no rule of the deck catches that.
    add("hbt_pitch_x", 5.80, "Layout Rules 6.1 (TRANS) and 6.1.3 (npnG2.f), kit DRC deck",
        "npn13G2 Nx=1 centre-to-centre pitch in a row, rings shared")

    # PCell traps (values for which the kit's PCells draw broken devices)
    add("finger_grid", 0.01, "PCell trap", "finger widths under the trap width must be on this grid")
    add("finger_width_trap", 0.30, "PCell trap", "finger width below which the grid applies")
    add("rppd_even_bend_ps", 0.40, "PCell trap", "an even b with ps at or above this is broken")
    return rules


RULES = _rules()

def rule(name):
    if name not in RULES:
        raise TechError(f"no rule named {name!r}")
    return RULES[name].value


def snap(value):
    """Round a coordinate in um to the drawing grid."""
    grid = rule("grid")
    return round(round(value / grid) * grid, 6)


def snap_up(value):
    grid = rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


# Current limits, SG13G2 Process Specification, Section 2.15 (11 years at 105 C)
@dataclass(frozen=True)
class WireLimit:
    min_width: float      # um, the layer's minimum width
    narrow_width: float   # um, up to which the fixed current applies
    narrow_current: float  # mA, fixed limit for narrow lines
    density: float        # mA/um, above narrow_width


WIRE_LIMITS = {
    "Metal1": WireLimit(0.16, 0.36, 0.36, 1.0),    # IMAXM1, JMAXM1
    "Metal2": WireLimit(0.20, 0.30, 0.60, 2.0),    # IMAXM2, JMAXM2
    "Metal3": WireLimit(0.20, 0.30, 0.60, 2.0),    # IMAXM3, JMAXM3
    "Metal4": WireLimit(0.20, 0.30, 0.60, 2.0),    # IMAXM4, JMAXM4
    "Metal5": WireLimit(0.20, 0.30, 0.60, 2.0),    # IMAXM5, JMAXM5
    "TopMetal1": WireLimit(1.64, 0.0, 0.0, 15.0),  # JMAXM6
    "TopMetal2": WireLimit(2.00, 0.0, 0.0, 16.0),  # JMAXM7
}

CUT_LIMITS = {  # mA per cut
    "Cont": 0.3,      # JMAXCNT
    "Via1": 0.4,      # JMAXVIA1
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,   # JMAXTVIA1
    "TopVia2": 10.0,  # JMAXTVIA2
}

# The table is rated at 105 C and the blocks run to 125 C
CURRENT_MARGIN = 1.5


def _design_current_ma(current_a):
    if not isinstance(current_a, (int, float)) or isinstance(current_a, bool) or math.isnan(current_a):
        raise TechError(f"current {current_a!r} is not a number")
    if current_a < 0:
        raise TechError(f"current {current_a} A is negative; give its magnitude")
    return current_a * 1e3 * CURRENT_MARGIN


def wire_width(metal, current_a):
    """Narrowest legal width (um) of a metal line that carries current_a amperes DC."""
    if metal not in WIRE_LIMITS:
        raise TechError(f"no current limit for layer {metal!r}")
    limit = WIRE_LIMITS[metal]
    needed = _design_current_ma(current_a)
    # a tolerance keeps a current exactly at the limit from rounding past it
    if limit.narrow_width and needed <= limit.narrow_current + 1e-9:
        return limit.min_width
    width = needed / limit.density
    if limit.narrow_width:
        width = max(width, limit.narrow_width + rule("grid"))
    return max(limit.min_width, snap_up(width))


def wire_current_ma(metal, width):
    """Largest DC current (mA, before margin) that the table allows in a line of this width."""
    limit = WIRE_LIMITS[metal]
    if width < limit.min_width - 1e-9:
        raise TechError(f"{metal} width {width} um is under the minimum {limit.min_width} um")
    if limit.narrow_width and width <= limit.narrow_width + 1e-9:
        return limit.narrow_current
    return limit.density * width


def cut_count(cut, current_a):
    """Number of contacts or vias that current_a needs in parallel."""
    if cut not in CUT_LIMITS:
        raise TechError(f"no current limit for cut layer {cut!r}")
    needed = _design_current_ma(current_a)
    return max(1, math.ceil(needed / CUT_LIMITS[cut] - 1e-9))


# Sheet resistances at target, ohm/sq (SG13G2 Process Specification, Section 2.13)
SHEET_RESISTANCE = {
    "Metal1": 0.110,     # RSMET1
    "Metal2": 0.088,     # RSMET2
    "Metal3": 0.088,     # RSMET3
    "Metal4": 0.088,     # RSMET4
    "Metal5": 0.088,     # RSMET5
    "TopMetal1": 0.018,  # RSTM1
    "TopMetal2": 0.011,  # RSTM2
}

# Contact and via resistances at target, ohm a cut (SG13G2 Process Specification, Section 2.14)
CUT_RESISTANCE = {
    "Cont": 17.0,     # RCM1NSD, RCM1PSD (on Activ)
    "Via1": 9.0,      # RVIA1
    "Via2": 9.0,      # RVIA2
    "Via3": 9.0,      # RVIA3
    "Via4": 9.0,      # RVIA4
    "TopVia1": 2.2,   # RTV1
    "TopVia2": 1.1,   # RTV2
}

# Cut sizes, um (SG13G2 Layout Rules, Sections 5.19 to 5.24)
CUT_SIZE = {
    "Via1": rule("V1.a"),
    "Via2": rule("Vn.a"),
    "Via3": rule("Vn.a"),
    "Via4": rule("Vn.a"),
    "TopVia1": rule("TV1.a"),
    "TopVia2": 0.90,  # TV2.a
}

# Temperature coefficient of Metal2 to Metal5, 1/K (TC1RSMET2 to TC1RSMET5, Section 2.13)
METAL_TC1 = 3.5e-3
