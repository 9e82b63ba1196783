"""Correlator layout"""

import json
import os

import klayout.db as db
import pytest

from designs.correlator import layout as layout_module
from designs.correlator.circuit import correlator
from gusset import draw, route, tech
from tests.tools import ROOT

GDS = os.path.join(ROOT, "build", "gds", "correlator.gds")
MATCHED = os.path.join(ROOT, "build", "gds", "correlator.matched.json")

# Groups that share a row with a matched group but are not matched to anything: the IBIAS diode and
# the PGATE sink take the two odd slots of their mirror, and each follower, clamp and replica is one
# unit beside another single unit.
UNMATCHED = {
    ("ibias_mirror", "MBIAS"), ("ibias_mirror", "MPSINK"),
    ("followers", "QFOLLOWP"), ("followers", "QFOLLOWN"),
    ("clamps", "QCLP"), ("clamps", "QCLN"),
    ("replicas", "QTREPLICA"), ("replicas", "QRREPLICA"), ("replicas", "QB2"),
}


def built(path):
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing; run make layouts first")
    return path


def read_top(path):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cell()


# Matched groups
def test_matched_groups_are_centred():
    with open(built(MATCHED)) as handle:
        matched = json.load(handle)
    held = 0
    for block, found in sorted(matched.items()):
        centre = found["centre"]
        for group, centroid in sorted(found["groups"].items()):
            if (block, group) in UNMATCHED:
                continue
            print(f"{block} {group}: {centroid[0] - centre[0]:+.4f}, {centroid[1] - centre[1]:+.4f} um")
            assert abs(centroid[0] - centre[0]) <= tech.DBU + 1e-9, (block, group)
            assert abs(centroid[1] - centre[1]) <= tech.DBU + 1e-9, (block, group)
            held += 1
    assert {"multiplier_quad", "multiplier_pair", "load_array", "hold_array", "stage2_pair", "pgate_mirror",
            "ngate_mirror", "sink_mirror", "stage2_load_p", "stage2_load_n", "ibias_mirror"} <= set(matched)
    assert held >= 20


# Labels
def test_every_net_is_labelled():
    _, top = read_top(built(GDS))
    assert draw.missing_labels(top, correlator().nets()) == []


def test_a_layout_with_one_label_removed_fails(tmp_path):
    layout, top = read_top(built(GDS))
    removed = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == "MIDP":
                top.shapes(index).erase(shape)
                removed += 1
    assert removed >= 1
    copy = tmp_path / "correlator.gds"
    layout.write(str(copy))
    _, again = read_top(str(copy))
    assert draw.missing_labels(again, correlator().nets()) == ["MIDP"]


def test_a_label_off_the_metals_does_not_count():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(235, 0)).insert(db.DText("A", db.DTrans()))
    draw.label(cell, "Metal2", "B", 0.0, 0.0)
    assert draw.missing_labels(cell, ["A", "B"]) == ["A"]
    assert draw.missing_labels(cell, ["B", "A"]) == ["A"]


def test_no_cell_fails():
    with pytest.raises(ValueError, match="no cell"):
        draw.missing_labels(None, ["A"])


# Floorplan
def blocks(widest):
    """Three boxed blocks: a 10 x 4, a 2 x 2 and a widest x 1."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    found = {}
    for name, width, height in (("a", 10, 4), ("b", 2, 2), ("c", widest, 1)):
        cell = layout.create_cell(name)
        draw.metal(cell, "Metal1", db.DBox(0, 0, width, height))
        found[name] = layout_module.Block(cell, {})
    return layout, found


def test_floorplan_places_beside_and_on_the_axis(monkeypatch):
    layout, found = blocks(4)
    monkeypatch.setattr(layout_module, "PLACEMENT", [("a", None, None, None), ("b", "a", "left", "top"),
                                                     ("c", "a", "above", "axis")])
    placed = layout_module._floorplan(found)
    gap = layout_module.GAP
    assert (placed["b"] * found["b"].cell.dbbox()) == db.DBox(-gap - 2, 2, -gap, 4)
    assert (placed["c"] * found["c"].cell.dbbox()) == db.DBox(3, 4 + gap, 7, 5 + gap)


def test_floorplan_refuses_an_overlap_and_a_missing_block(monkeypatch):
    layout, found = blocks(30)
    monkeypatch.setattr(layout_module, "PLACEMENT", [("a", None, None, None), ("b", "a", "above", "left"),
                                                     ("c", "a", "above", "axis")])
    with pytest.raises(route.RouteError, match="block c overlaps block b"):
        layout_module._floorplan(found)
    monkeypatch.setattr(layout_module, "PLACEMENT", [("a", None, None, None), ("b", "a", "above", "left")])
    with pytest.raises(route.RouteError, match="places no c"):
        layout_module._floorplan(found)
