"""PCell terminals and the layout build, inside KLayout"""

import json
import os

import klayout.db as db
import pytest

from tools import klayout

from gusset import device, tech

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Words each error message must hold
BAD = {
    "unknown_pcell": ("inductor9",),
    "unknown_parameter": ("nosuch",),
    "float_length": ("w", "string"),
    "off_grid_finger": ("finger", "10 nm"),
    "even_bends_wide_spacing": ("even b", "ps"),
    "close_segments": ("segments",),
    "wrong_kit": ("nokit",),
}




@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("terminals")
    path = folder / "result.json"
    klayout(folder, "tests/klayout/terminals.py", out=path)
    assert path.is_file(), "terminals.py wrote no JSON"
    return json.loads(path.read_text())


def test_every_pcell_placed(found):
    placed = {case["pcell"] for case in found["placed"].values()}
    assert placed == set(device.TERMINALS)


@pytest.mark.parametrize("case", ["npn13G2", "nmos", "pmos", "pmos_one_finger", "nmosHV", "pmosHV",
                                  "rppd", "cmim", "ptap1", "ntap1", "nmos_narrow_finger"])
def test_terminals(found, case):
    result = found["placed"][case]
    assert "error" not in result, result.get("error")
    expected = set(device.TERMINALS[result["pcell"]])
    assert set(result["terminals"]) == expected
    assert all(count >= 1 for count in result["terminals"].values()), result["terminals"]


def test_two_fingers(found):
    for pcell in ("nmos", "pmos", "nmosHV", "pmosHV"):
        assert found["placed"][pcell]["terminals"]["S"] == 2, pcell
        assert found["placed"][pcell]["terminals"]["D"] == 1, pcell


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input(found, case):
    result = found["bad"][case]
    assert result["class"] in ("DeviceError", "TechError"), result
    for word in BAD[case]:
        assert word in result["message"], result


# Layout build
def test_build_layout(tmp_path):
    klayout(tmp_path, "scripts/build_layouts.py", cells="hbt_pair_x2", out=tmp_path)
    path = tmp_path / "hbt_pair_x2.gds"
    assert path.is_file()
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["hbt_pair_x2"]


# Drawn centroids
def test_drawn_centroids(tmp_path):
    path = tmp_path / "centroids.json"
    klayout(tmp_path, "tests/klayout/centroids.py", out=path)
    drawn = json.loads(path.read_text())
    assert set(drawn) == {"hbt_quad", "hbt_quad_x4", "hbt_pair", "hbt_pair_x2", "hbt_pair_x8"}
    for name, row in drawn.items():
        assert row["order"][0] == row["order"][-1] == "X", name
        assert len(row["centroids"]) in (2, 4), name
        for group, centroid in row["centroids"].items():
            assert abs(centroid - row["centre"]) <= tech.DBU, (name, group, centroid, row["centre"])


# TRANS areas of neighbouring units
def test_trans_intrusions(tmp_path):
    path = tmp_path / "trans.json"
    klayout(tmp_path, "tests/klayout/trans.py", out=path)
    found = json.loads(path.read_text())
    assert found[f"{tech.rule('hbt_pitch_x'):.2f}"] == []
    assert found["6.70"] == []
    just_under = found["5.79"]
    assert len(just_under) == 4, just_under
    assert all(area > 0 for _, _, area in just_under)
    assert len(found["4.46"]) == 4
