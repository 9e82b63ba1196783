"""Straps and landings of the HBT rows"""

import klayout.db as db
import pytest

from gusset import tech
from gusset.primitives import hbt_row

PITCH = tech.rule("hbt_pitch_x")

# a leg of three cuts on a bus of one row, and the emitter landing on the quad's emitter bus
LEG = (1.11, 0.38)
EMITTER_BUS = 0.75


def new_cell():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell("straps")


def count(cell, layer_name):
    index = cell.layout().find_layer(*tech.layer(layer_name))
    return 0 if index is None else cell.shapes(index).size()


def test_spans_at_the_unit_pitch():
    straps, landings = hbt_row.strap_spans(PITCH)
    print(f"spans at {PITCH} um: straps {straps}, landings {landings}")
    assert straps["B"] == [(-2.78, -1.67), (1.67, 2.78)]
    assert straps["E"] == [(-1.43, 1.43)]
    assert landings["E"] == [(-2.78, 2.78)]
    assert "C" not in straps and "C" not in landings

    # one wide space between neighbours and between the emitter strap and each leg
    assert PITCH - 2 * 2.78 == pytest.approx(tech.rule("Mn.e"))
    assert 1.67 - 1.43 == pytest.approx(tech.rule("Mn.e"))


def test_pitch_without_room_for_the_emitter():
    with pytest.raises(ValueError, match="no room for the emitter"):
        hbt_row.strap_spans(2.7)


@pytest.mark.parametrize("cut, width, height, expected", [
    ("Via2", 1.11, 0.38, 3),       # exactly three cuts across
    ("Via2", 1.105, 0.38, 2),      # one grid step short of the third
    ("Via1", 5.56, 0.75, 26),      # two rows on the emitter bus
    ("Via2", 5.56, 1.50, 39),      # three rows keep the normal space
    ("Via2", 5.56, 9.00, 209),     # over three rows the wider array space applies
    ("Via2", 0.28, 0.38, 0),       # too narrow for any cut
])
def test_most_cuts(cut, width, height, expected):
    found = hbt_row.most_cuts(cut, width, height)
    print(f"{cut} in {width} x {height} um: {found} cuts")
    assert found == expected


def test_landing_at_and_past_its_cut_limit():
    # three cuts carry 1.2 mA, which the margin of 1.5 leaves at 0.8 mA
    limit = 3 * tech.CUT_LIMITS["Via1"] / tech.CURRENT_MARGIN * 1e-3
    layout, cell = new_cell()
    pad = db.DBox(0, 0, *LEG)
    hbt_row._landing(cell, "leg", pad, "Metal1", "Metal3", limit)
    print(f"leg landing at {limit * 1e3:.3f} mA: {count(cell, 'Via1.drawing')} Via1, {count(cell, 'Via2.drawing')} Via2")
    assert count(cell, "Via1.drawing") == count(cell, "Via2.drawing") == 3

    layout, cell = new_cell()
    with pytest.raises(ValueError, match="3 cuts of Via1 fit"):
        hbt_row._landing(cell, "leg", pad, "Metal1", "Metal3", limit * 1.001)
    assert count(cell, "Via1.drawing") == 0


@pytest.mark.parametrize("factor, fails", [(1.0, False), (1.001, True)])
def test_emitter_strap_at_and_past_its_width(factor, fails):
    # the emitter strap of 2.86 um carries 5.72 mA, 3.813 mA with the margin
    spans = hbt_row.strap_spans(PITCH)
    limit = tech.wire_current_ma("Metal2", 2.86) / tech.CURRENT_MARGIN * 1e-3
    pin = db.DBox(-0.745, -0.785, 0.745, 0.77)
    bus = db.DBox(-10.0, -6.44, 10.0, -6.44 + EMITTER_BUS)
    layout, cell = new_cell()
    print(f"emitter strap at {limit * factor * 1e3:.4f} mA")
    if fails:
        with pytest.raises(ValueError, match="narrower than"):
            hbt_row._strap_to_bus(cell, "E", "E", pin, 0.0, spans, bus, limit * factor)
        assert count(cell, "Metal2.drawing") == 0
    else:
        hbt_row._strap_to_bus(cell, "E", "E", pin, 0.0, spans, bus, limit * factor)
        assert count(cell, "Via2.drawing") == 26


@pytest.mark.parametrize("current, width, cuts", [(0.24e-3, 0.16, 2), (0.25e-3, 0.375, 2), (0.75e-3, 1.125, 6)])
def test_collector_keeps_its_current_width(current, width, cuts):
    # the narrow-line limit of Metal1 is 0.36 mA, 0.24 mA with the margin
    spans = hbt_row.strap_spans(PITCH)
    pin = db.DBox(-0.925, 1.01, 0.925, 1.25)
    bus = db.DBox(-10.0, 4.28, 10.0, 4.28 + EMITTER_BUS)
    layout, cell = new_cell()
    hbt_row._strap_to_bus(cell, "C", "C", pin, 0.0, spans, bus, current)
    index = layout.find_layer(*tech.layer("Metal1.drawing"))
    widths = sorted(round(shape.dbox.width(), 3) for shape in cell.shapes(index).each())
    print(f"collector at {current * 1e3} mA: Metal1 widths {widths}, {count(cell, 'Via1.drawing')} Via1")
    assert widths[0] == width
    assert count(cell, "Via1.drawing") == count(cell, "Via2.drawing") == cuts


def test_base_legs_share_the_current():
    spans = hbt_row.strap_spans(PITCH)
    pin = db.DBox(-0.975, -1.26, 0.975, -1.02)
    bus = db.DBox(-10.0, -4.21, 10.0, -3.83)
    layout, cell = new_cell()
    hbt_row._strap_to_bus(cell, "B", "B", pin, 0.0, spans, bus, 1e-5)
    print(f"base strap: {count(cell, 'Metal1.drawing')} Metal1 shapes, {count(cell, 'Via1.drawing')} Via1")
    assert count(cell, "Via1.drawing") == count(cell, "Via2.drawing") == 6

    # the bar along the pin is as narrow as the pin, so it sets the limit: 0.36 mA a side with the margin
    limit = 2 * tech.wire_current_ma("Metal1", 0.24) / tech.CURRENT_MARGIN * 1e-3
    layout, cell = new_cell()
    hbt_row._strap_to_bus(cell, "B", "B", pin, 0.0, spans, bus, limit)
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="a strap of 0.240 um"):
        hbt_row._strap_to_bus(cell, "B", "B", pin, 0.0, spans, bus, limit * 1.001)


@pytest.mark.parametrize("current", [float("nan"), -1e-3, "1 mA", None])
def test_garbled_current_fails(current):
    layout, cell = new_cell()
    with pytest.raises(tech.TechError):
        hbt_row._landing(cell, "leg", db.DBox(0, 0, *LEG), "Metal1", "Metal3", current)
