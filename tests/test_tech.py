"""SG13G2 layers, rules and current limits"""

import math

import pytest

from gusset import tech

# At each limit: the narrowest width
@pytest.mark.parametrize("metal, current, width", [
    pytest.param("Metal1", 0.36e-3 / 1.5, 0.16, id="Metal1"),
    pytest.param("Metal2", 0.4e-3, 0.20, id="Metal2"),
    pytest.param("Metal5", 0.4e-3, 0.20, id="Metal5"),
    pytest.param("TopMetal1", 1.64 * 15e-3 / 1.5, 1.64, id="TopMetal1"),
    pytest.param("TopMetal2", 2.0 * 16e-3 / 1.5, 2.00, id="TopMetal2"),
])
def test_width_at_limit(metal, current, width):
    assert tech.wire_width(metal, current) == pytest.approx(width)


# Just past each limit: just over the boundary width
@pytest.mark.parametrize("metal, current, boundary", [
    ("Metal1", 0.2401e-3, 0.36),
    ("Metal2", 0.4001e-3, 0.30),
    ("Metal3", 0.4001e-3, 0.30),
    ("Metal4", 0.4001e-3, 0.30),
    ("Metal5", 0.4001e-3, 0.30),
    ("TopMetal1", 16.41e-3, 1.64),
    ("TopMetal2", 21.34e-3, 2.00),
])
def test_width_past_limit(metal, current, boundary):
    width = tech.wire_width(metal, current)
    assert boundary < width <= boundary + tech.rule("grid") + 1e-9
    assert tech.wire_current_ma(metal, width) >= current * 1e3 * tech.CURRENT_MARGIN


def test_wide_line():
    assert tech.wire_width("Metal3", 2e-3) == pytest.approx(1.5)


@pytest.mark.parametrize("cut, limit", [("Cont", 0.3), ("Via1", 0.4), ("TopVia1", 1.4)])
@pytest.mark.parametrize("count", [1, 2, 3])
def test_cut_count(cut, limit, count):
    at_limit = count * limit * 1e-3 / tech.CURRENT_MARGIN
    assert tech.cut_count(cut, at_limit) == count
    assert tech.cut_count(cut, at_limit * 1.001) == count + 1


@pytest.mark.parametrize("current", [-1e-3, math.nan, "1m"], ids=["negative", "nan", "string"])
def test_bad_current(current):
    with pytest.raises(tech.TechError):
        tech.wire_width("Metal1", current)
    with pytest.raises(tech.TechError):
        tech.cut_count("Via1", current)


def test_unknown_layers():
    with pytest.raises(tech.TechError):
        tech.wire_width("Metal9", 1e-3)
    with pytest.raises(tech.TechError):
        tech.cut_count("Via9", 1e-3)
    with pytest.raises(tech.TechError):
        tech.layer("Metal9.drawing")


def test_kit():
    tech.check_kit(tech.KIT)
    with pytest.raises(tech.TechError):
        tech.check_kit("nokit")


def test_layers():
    assert tech.layer("Metal1.drawing") == (8, 0)
    assert tech.layer("Activ.drawing") == (1, 0)


def test_rules():
    assert tech.rule("M1.a") == 0.16
    with pytest.raises(tech.TechError):
        tech.rule("M9.z")
