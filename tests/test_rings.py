"""Guard-ring continuity check on synthetic cells"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from gusset import rings, tech
from gusset.draw import add
from gusset.primitives import guard_ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ring_check.py")
HOLE = db.DBox(0, 0, 12, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def place_device(layout, top, name, x, y, width=2.0, height=1.0):
    """A stand-in for a kit device: a cell of the PCell's name holding Activ and GatPoly."""
    cell = layout.create_cell(name)
    add(cell, "Activ.drawing", db.DBox(0, 0, width, height))
    add(cell, "GatPoly.drawing", db.DBox(width / 2 - 0.1, -0.2, width / 2 + 0.1, height + 0.2))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def ringed(kind="substrate", device="nmos", hole=HOLE, at=(5.0, 2.5)):
    layout = new_layout()
    top = layout.create_cell("TOP")
    draw = guard_ring.substrate_ring if kind == "substrate" else guard_ring.nwell_ring
    ring = draw(top, hole)
    if device:
        place_device(layout, top, device, *at)
    return layout, top, ring


def cut(top, name, area):
    """Remove what lies in area from one layer of the top cell."""
    index = top.layout().find_layer(*tech.layer(name))
    region = db.Region(top.shapes(index)) - db.Region(area.to_itype(tech.DBU))
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def drop_contacts(top, keep):
    index = top.layout().find_layer(*tech.layer("Cont.drawing"))
    boxes = [shape.dbbox() for shape in top.shapes(index).each()]
    top.shapes(index).clear()
    for box in boxes:
        if keep(box):
            top.shapes(index).insert(box)


def findings(top, **options):
    result = rings.check_cell(top, **options)
    for finding in result.findings:
        print(f"  {finding}")
    return result


def near(finding, x, y, within):
    return abs(finding.x - x) <= within and abs(finding.y - y) <= within


# closed rings
@pytest.mark.parametrize("kind, device", [("substrate", "nmos"), ("substrate", "npn13G2"), ("nwell", "pmosHV")])
def test_closed_ring_passes(kind, device):
    layout, top, ring = ringed(kind, device)
    result = findings(top)
    assert result.findings == []
    assert len(result.rings) == 1 and result.rings[0].kind == kind
    assert result.rings[0].devices == [device]
    assert 0 < result.rings[0].largest_spacing <= guard_ring.RING_PITCH
    assert result.rings[0].contacts > 2 * (HOLE.width() + HOLE.height()) / guard_ring.RING_PITCH


# a deleted segment, in diffusion and metal or in metal alone
@pytest.mark.parametrize("layers", [("Activ.drawing", "Metal1.drawing", "Cont.drawing"), ("Metal1.drawing",),
                                    ("Activ.drawing",)])
@pytest.mark.parametrize("area", [db.DBox(11.5, 2, 12.7, 4), db.DBox(4, -0.7, 6, 0.5), db.DBox(-0.7, -0.7, 0.5, 6.7)])
def test_deleted_segment_fails_at_its_place(layers, area):
    layout, top, ring = ringed()
    for name in layers:
        cut(top, name, area)
    result = findings(top)
    assert result.findings, f"a ring cut at {area} in {layers} passed"
    centre = area.center()
    assert any(near(finding, centre.x, centre.y, max(area.width(), area.height())) for finding in result.findings)


def test_thinned_contact_row_fails_at_its_place():
    layout, top, ring = ringed()
    top_side = ring.side("top").center().y
    kept = []

    def keep(box):
        # every other contact of the top side between x = 3 and 8
        if abs(box.center().y - top_side) < 0.01 and 3 < box.center().x < 8:
            kept.append(box)
            return len(kept) % 2 == 1
        return True

    drop_contacts(top, keep)
    result = findings(top)
    assert result.findings
    assert all(abs(finding.y - top_side) < 0.01 and 3 < finding.x < 8 for finding in result.findings)
    assert result.rings[0].largest_spacing > guard_ring.RING_PITCH


def test_pitch_limit_either_side():
    layout, top, ring = ringed()
    spacing = rings.check_cell(top).rings[0].largest_spacing
    assert findings(top, pitch=spacing).findings == []
    assert findings(top, pitch=spacing - 0.001).findings


def test_ring_without_contacts_fails():
    layout, top, ring = ringed()
    drop_contacts(top, lambda box: False)
    assert any("no contact" in finding.message for finding in findings(top).findings)


# devices and holes
def test_device_outside_the_ring_fails():
    layout, top, _ = ringed(device=None)
    place_device(layout, top, "nmos", 20.0, 2.0)
    messages = [finding.message for finding in findings(top).findings]
    assert any("outside every closed ring" in message for message in messages)
    assert any("encloses no device" in message for message in messages)


def test_device_across_the_ring_fails():
    layout, top, ring = ringed(at=(11.0, 2.5))
    assert any("outside every closed ring" in finding.message for finding in findings(top).findings)


@pytest.mark.parametrize("kind, device", [("substrate", "pmosHV"), ("nwell", "nmos"), ("nwell", "npn13G2")])
def test_device_in_a_ring_of_the_wrong_kind_fails(kind, device):
    layout, top, ring = ringed(kind, device)
    assert any("not a" in finding.message for finding in findings(top).findings)


@pytest.mark.parametrize("open_first", [True, False])
def test_two_rings_in_either_order(open_first):
    layout = new_layout()
    top = layout.create_cell("TOP")
    holes = [db.DBox(0, 0, 12, 6), db.DBox(20, 0, 32, 6)]
    if not open_first:
        holes.reverse()
    for hole in holes:
        guard_ring.substrate_ring(top, hole)
        place_device(layout, top, "nmos", hole.left + 5, 2.5)
    gap = db.DBox(holes[0].right - 0.5, 2, holes[0].right + 0.7, 4)
    cut(top, "Activ.drawing", gap)
    result = findings(top)
    assert len(result.rings) == 2
    assert result.findings and all(near(finding, gap.center().x, gap.center().y, 2.0)
                                   for finding in result.findings if "outside" not in finding.message)
    assert any("outside every closed ring" in finding.message for finding in result.findings)


def test_stray_diffusion_fails():
    layout, top, _ = ringed()
    add(top, "Activ.drawing", db.DBox(20, 0, 21, 1))
    assert any("neither" in finding.message for finding in findings(top).findings)


def test_cell_without_rings_or_transistors_has_nothing_to_check():
    layout = new_layout()
    top = layout.create_cell("TOP")
    place_device(layout, top, "cmim", 0, 0)
    result = findings(top)
    assert result.rings == [] and result.findings == [] and result.devices == 1


def test_transistor_without_any_ring_fails():
    layout = new_layout()
    top = layout.create_cell("TOP")
    place_device(layout, top, "nmos", 0, 0)
    assert any("outside every closed ring" in finding.message for finding in findings(top).findings)


# missing and broken inputs
@pytest.mark.parametrize("layer", ["Cont.drawing", "Metal1.drawing"])
def test_missing_layer_fails(layer):
    layout, top, _ = ringed()
    layout.delete_layer(layout.find_layer(*tech.layer(layer)))
    with pytest.raises(rings.RingCheckError, match=layer.split(".")[0]):
        rings.check_cell(top)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(rings.RingCheckError, match="does not exist"):
        rings.check_gds(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(rings.RingCheckError):
        rings.check_gds(str(garbled))


def test_kit_device_names():
    assert rings.device_name("npn13G2$3") == "npn13G2"
    assert rings.device_name("pmosHV") == "pmosHV"
    assert rings.device_name("hbt_pair") is None
    assert rings.device_name("nmos_array") is None


# the script
def run_script(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, timeout=300)


def test_script_passes_a_closed_ring_and_fails_a_cut_one(tmp_path):
    layout, top, _ = ringed()
    good = tmp_path / "good.gds"
    layout.write(str(good))
    cut(top, "Activ.drawing", db.DBox(11.5, 2, 12.7, 4))
    bad = tmp_path / "bad.gds"
    layout.write(str(bad))

    passed = run_script(str(good))
    print(passed.stdout)
    assert passed.returncode == 0 and "PASS" in passed.stdout
    failed = run_script(str(good), str(bad))
    print(failed.stdout)
    assert failed.returncode == 1 and "at (12.151, 3.000) um: gap in the ring's diffusion" in failed.stdout


def test_script_fails_without_input(tmp_path):
    assert run_script().returncode == 1
    missing = run_script(str(tmp_path / "none.gds"))
    assert missing.returncode == 1 and "does not exist" in missing.stdout


def test_nested_rings_both_pass():
    layout, top, ring = ringed()
    guard_ring.substrate_ring(top, db.DBox(-3, -3, 15, 9))
    result = findings(top)
    assert result.findings == [] and len(result.rings) == 2
    assert all(report.devices == ["nmos"] for report in result.rings)


def test_ring_that_is_not_a_rectangle_fails():
    """An L-shaped loop is closed, but its contact spacing cannot be measured, which must not pass."""
    layout = new_layout()
    top = layout.create_cell("TOP")
    outline = db.Region(db.Box(0, 0, 12000, 4000)) + db.Region(db.Box(0, 0, 4000, 10000))
    outline.merge()
    band = outline - outline.sized(-300)
    metal_band = outline.sized(-20) - outline.sized(-280)
    for name, region in (("Activ.drawing", band), ("pSD.drawing", band.sized(50)), ("Metal1.drawing", metal_band)):
        top.shapes(layout.layer(*tech.layer(name))).insert(region)
    add(top, "Cont.drawing", db.DBox(0.07, 0.07, 0.23, 0.23))
    place_device(layout, top, "nmos", 1.0, 1.0)
    result = findings(top)
    assert len(result.rings) == 1
    assert any("not a rectangle" in finding.message for finding in result.findings)


def test_spacing_against_the_contact_count():
    """The 12.3 um centre line of the long side holds int(12.3 / 0.35) + 1 = 36 contacts, 12.3 / 35 apart."""
    layout, top, ring = ringed()
    report = findings(top).rings[0]
    assert report.largest_spacing == pytest.approx(12.3 / 35, abs=tech.rule("grid"))
    assert report.contacts == 2 * 36 + 2 * (int(6.3 / 0.35) + 1 - 2)


def test_gap_across_the_start_of_the_loop_fails():
    """The spacing from the last contact back to the first, around the lower-left corner, counts too."""
    layout, top, ring = ringed()
    corner = db.DPoint(ring.side("left").center().x, ring.side("bottom").center().y)
    drop_contacts(top, lambda box: box.center().distance(corner) > 0.6)
    result = findings(top)
    assert result.findings
    assert all(finding.x < 1.0 and finding.y < 1.0 for finding in result.findings)
    assert result.rings[0].largest_spacing > 1.0


@pytest.mark.parametrize("wide_first", [True, False])
def test_largest_spacing_either_order(wide_first):
    """Two thinned stretches of the top side, the wider one first or second along the loop."""
    layout, top, ring = ringed()
    top_side = ring.side("top").center().y
    stretches = [(2.0, 3.5), (7.0, 7.8)] if wide_first else [(2.0, 2.8), (7.0, 8.5)]
    drop_contacts(top, lambda box: not (abs(box.center().y - top_side) < 0.01
                                        and any(left < box.center().x < right for left, right in stretches)))
    result = findings(top)
    widest = max(right - left for left, right in stretches)
    assert widest < result.rings[0].largest_spacing < widest + 2 * guard_ring.RING_PITCH
    assert len(result.findings) == 2
