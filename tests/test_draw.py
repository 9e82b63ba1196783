"""Via stacks on and off the drawing grid"""

import klayout.db as db
import pytest

from gusset import draw, tech

CUTS = {"Via1": ("V1.a", "V1.b", "V1.b1", "V1.c1"), "Via2": ("Vn.a", "Vn.b", "Vn.b1", "Vn.c1"),
        "Via3": ("Vn.a", "Vn.b", "Vn.b1", "Vn.c1")}


def layout():
    result = db.Layout()
    result.dbu = tech.DBU
    return result, result.create_cell("TOP")


def shapes(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return []
    return [shape.dbbox() for shape in cell.shapes(index).each()]


def check_cuts(cell, cut, metal_below, metal_above):
    size, space, array_space, enclosure = (tech.rule(name) for name in CUTS[cut])
    cuts = shapes(cell, f"{cut}.drawing")
    assert cuts, f"no {cut} drawn"
    grid = round(tech.rule("grid") / tech.DBU)
    for cut_box in cuts:
        integer = cut_box.to_itype(tech.DBU)
        assert integer.width() == round(size / tech.DBU), f"{cut} {cut_box} is {cut_box.width():.4f} um wide"
        assert integer.height() == round(size / tech.DBU), f"{cut} {cut_box} is {cut_box.height():.4f} um high"
        assert integer.left % grid == 0 and integer.bottom % grid == 0, f"{cut} {cut_box} is off the grid"
        for metal in (metal_below, metal_above):
            pads = [pad for pad in shapes(cell, f"{metal}.drawing") if pad.contains(cut_box.p1) and pad.contains(cut_box.p2)]
            assert pads, f"{cut} {cut_box} is not inside {metal}"
            pad = pads[0]
            margins = [cut_box.left - pad.left, pad.right - cut_box.right, cut_box.bottom - pad.bottom, pad.top - cut_box.top]
            assert min(margins) >= enclosure - 1e-6, f"{metal} encloses {cut} {cut_box} by {min(margins):.4f} um"
    columns = len({round(c.left, 4) for c in cuts})
    rows = len({round(c.bottom, 4) for c in cuts})
    least = array_space if columns > 3 and rows > 3 else space
    for first in range(len(cuts)):
        for second in range(first + 1, len(cuts)):
            a, b = cuts[first], cuts[second]
            gap_x = max(b.left - a.right, a.left - b.right)
            gap_y = max(b.bottom - a.top, a.bottom - b.top)
            if gap_x < 0 and gap_y < 0:
                pytest.fail(f"{cut} cuts {a} and {b} overlap")
            gap = max(gap_x, gap_y) if min(gap_x, gap_y) < 0 else (gap_x ** 2 + gap_y ** 2) ** 0.5
            assert gap >= least - 1e-6, f"{cut} cuts {a} and {b} are {gap:.4f} um apart, under {least}"
    return cuts


# strap widths of odd and even grid counts, centred on and off the grid
@pytest.mark.parametrize("width", [0.26, 0.265, 0.36, 0.365, 0.995, 1.0, 1.125, 1.13, 2.255])
@pytest.mark.parametrize("centre", [(0.0, 0.0), (0.0025, 0.0), (1.2375, -3.4425)])
@pytest.mark.parametrize("current", [0.0, 1.125e-3, 6e-3])
def test_cut_sizes(width, centre, current):
    print(f"via stack at {centre}, strap {width} um, {current * 1e3} mA")
    _, cell = layout()
    draw.via_stack(cell, centre[0], centre[1], "Metal1", "Metal4", current, width=width, height=width)
    for cut, below, above in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4")):
        cuts = check_cuts(cell, cut, below, above)
        assert len(cuts) == tech.cut_count(cut, current)


def test_strap_of_an_eight_unit_pair():
    """The 6 mA device of eight units: 0.75 mA a unit, a 1.125 um strap, odd in grid steps."""
    width = tech.wire_width("Metal1", 6e-3 / 8)
    assert width == pytest.approx(1.125)
    _, cell = layout()
    draw.via_stack(cell, 0.0, 0.0, "Metal1", "Metal3", 6e-3 / 8, width=width, height=1.0)
    check_cuts(cell, "Via1", "Metal1", "Metal2")
    check_cuts(cell, "Via2", "Metal2", "Metal3")


def test_large_array_takes_the_wider_space():
    _, cell = layout()
    draw.via_array(cell, "Via1", db.DBox(0, 0, 1.73, 1.73), 16)
    cuts = check_cuts_only(cell, "Via1")
    xs = sorted({round(c.left, 4) for c in cuts})
    assert len(xs) == 4
    assert xs[1] - xs[0] == pytest.approx(tech.rule("V1.a") + tech.rule("V1.b1"))


def check_cuts_only(cell, cut):
    return shapes(cell, f"{cut}.drawing")


def test_cuts_that_do_not_fit_fail():
    _, cell = layout()
    with pytest.raises(tech.TechError, match="do not fit"):
        draw.via_array(cell, "Via1", db.DBox(0, 0, 0.28, 0.28), 1)
    with pytest.raises(tech.TechError, match="do not fit"):
        draw.via_array(cell, "Via1", db.DBox(0, 0, 0.7, 0.29), 3)
    with pytest.raises(tech.TechError, match="no via rules"):
        draw.via_array(cell, "Cont", db.DBox(0, 0, 1, 1), 1)
