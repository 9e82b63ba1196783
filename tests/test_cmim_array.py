"""Common-centroid MIM capacitor array"""

import json
import os
import re
import subprocess
import sys

import pytest

from tools import klayout, ngspice_models

from designs.correlator import sizing
from designs.primitives.benches import cmim_ratio
from gusset import device, pattern, tech, views
from gusset.primitives import cmim_array
from gusset.primitives.cmim_array import ArrayError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "designs", "primitives", "benches", "cmim.sp")
POST = os.path.join(ROOT, "designs", "primitives", "benches", "cmim_ratio.py")
KIT = "ihp-sg13g2"

# cap_cmim at typical, SG13G2 Process Specification, Section 2.12
AREA_CAPACITANCE = 1.5e-3        # CMIMA, pF/um2
PERIMETER_CAPACITANCE = 40e-6    # CMIMP, pF/um

# the ratio row's bar, in percent
RATIO_LIMIT_PCT = 0.5

PORTS = ["A", "B", "COM", "VSS"]
UNEQUAL = [{"A": 2, "B": 6}, {"A": 6, "B": 2}]




def specs():
    return {name: cmim_array.spec(name, **sizes) for name, sizes in cmim_array.SIZES.items()}


def assert_centred(spec):
    rows, columns = spec.rows, spec.columns
    for group in spec.units:
        slots = [(row, column) for row in range(rows) for column in range(columns) if spec.grid[row][column] == group]
        assert len(slots) == spec.units[group], (spec.name, group)
        assert sum(row for row, _ in slots) * 2 == (rows - 1) * len(slots), (spec.name, group, "y")
        assert sum(column for _, column in slots) * 2 == (columns - 1) * len(slots), (spec.name, group, "x")


# Sizes

def test_three_sizes_with_the_hold_capacitor():
    assert len(cmim_array.SIZES) == 3
    hold = cmim_array.spec("cmim_hold", **cmim_array.SIZES["cmim_hold"])
    side = device.to_um(sizing.HOLD_CAPACITOR["w"]) * device.to_um(sizing.HOLD_CAPACITOR["l"])
    for count in hold.units.values():
        assert count * device.to_um(hold.w) * device.to_um(hold.l) == pytest.approx(side)
    shapes = {(sizes["w"], sizes["l"], sizes["units"]) for sizes in cmim_array.SIZES.values()}
    assert len(shapes) == 3


# Grid order

@pytest.mark.parametrize("name", sorted(cmim_array.SIZES))
def test_every_size_centred(name):
    spec = specs()[name]
    assert_centred(spec)
    print(f"{name}: {spec.rows} x {spec.columns}")


@pytest.mark.parametrize("units", UNEQUAL, ids=["a2_b6", "a6_b2"])
def test_unequal_groups_centred(units):
    spec = cmim_array.spec("unequal", units=units, w="4u", l="4u", rows=2)
    assert_centred(spec)
    assert list(spec.units) == list(units)


def test_one_odd_group_in_the_middle():
    spec = cmim_array.spec("odd", units={"A": 1, "B": 8}, w="3u", l="3u")
    assert (spec.rows, spec.columns) == (3, 3)
    assert spec.grid[1][1] == "A"
    assert_centred(spec)


def test_rows_chosen_when_not_given():
    spec = cmim_array.spec("free", units=8, w="3u", l="3u")
    assert (spec.rows, spec.columns) == (4, 4)
    assert_centred(spec)


# Bad input, with words the message must hold
BAD = {
    "zero": ({"units": 0}, ("0", "positive")),
    "negative": ({"units": -2}, ("-2", "positive")),
    "fraction": ({"units": 2.5}, ("2.5", "whole number")),
    "text_count": ({"units": "4"}, ("'4'", "whole number")),
    "boolean": ({"units": True}, ("True", "whole number")),
    "zero_in_dict": ({"units": {"A": 4, "B": 0}}, ("group B", "positive")),
    "two_odd": ({"units": 3, "rows": 2}, ("A, B", "odd")),
    "odd_pair": ({"units": {"A": 1, "B": 3}}, ("A, B", "odd")),
    "rows_do_not_divide": ({"units": 4, "rows": 3}, ("8 units", "3 rows")),
    "zero_rows": ({"units": 4, "rows": 0}, ("rows", "positive")),
    "one_column": ({"units": 2, "rows": 4}, ("4 rows", "one column")),
    "unknown_keyword": ({"units": 4, "nosuch": 1}, ("nosuch", "unknown")),
    "reserved_group": ({"units": {"A": 2, "COM": 2}}, ("COM", "kept")),
    "dummy_group": ({"units": {"A": 2, "X": 2}}, ("'X'", "kept")),
    "three_groups": ({"units": {"A": 2, "B": 2, "C": 2}}, ("two groups", "3")),
    "bad_group_name": ({"units": {"A": 2, "B-1": 2}}, ("'B-1'", "net name")),
    "float_side": ({"units": 4, "w": 4.0}, ("'4u'", "4.0")),
    "small_side": ({"units": 4, "w": "2u"}, ("2u", "tab")),
    "off_grid_side": ({"units": 4, "w": "4.005u"}, ("4.005u", "10 nm")),
    "huge_unit": ({"units": 2, "w": "76u", "l": "76u"}, ("MIM.g",)),
    "garbled_side": ({"units": 4, "w": "fouru"}, ("fouru",)),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input(case):
    arguments, words = BAD[case]
    sizes = {"w": "4u", "l": "4u"}
    sizes.update(arguments)
    with pytest.raises(ArrayError) as caught:
        cmim_array.spec("bad", **sizes)
    assert isinstance(caught.value, ValueError)
    for word in words:
        assert word in str(caught.value), str(caught.value)


def test_missing_size():
    with pytest.raises(ArrayError, match="no w"):
        cmim_array.spec("bad", units=4, l="4u")


# Circuit

@pytest.mark.parametrize("name", sorted(cmim_array.SIZES))
def test_one_instance_a_unit(name):
    spec = specs()[name]
    circuit = cmim_array.circuit(spec)
    assert circuit.ports == PORTS
    units = sum(spec.units.values())
    dummies = [instance for instance in circuit.instances if instance.dummy]
    assert len(circuit.instances) == units + spec.dummies()
    assert len(dummies) == (spec.rows + 2) * (spec.columns + 2) - units
    for instance in circuit.instances:
        expected = {"PLUS": "VSS", "MINUS": "VSS"} if instance.dummy else {"PLUS": instance.device, "MINUS": "COM"}
        assert instance.pins == expected, instance.name
    text = views.spice(circuit, "tests/test_cmim_array.py")
    assert not re.search(r"\bm\s*=", text), text
    assert text.count(" cap_cmim ") == len(circuit.instances)


def test_cells_list_the_sizes():
    from designs.primitives import cells
    for name in cmim_array.SIZES:
        assert name in cells.SPECS
        assert cells.circuit(name).ports == PORTS


# Drawn arrays

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim")
    path = folder / "cmim.json"
    klayout(folder, "tests/klayout/cmim_array.py", out=path)
    assert path.is_file(), "cmim_array.py wrote no JSON"
    return json.loads(path.read_text())


DRAWN = sorted(cmim_array.SIZES) + ["cmim_a2_b6", "cmim_a6_b2", "cmim_a1_b8"]


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_centroids_at_the_centre(drawn, name):
    cell = drawn[name]
    assert set(cell["centroids"]) == {"A", "B"}
    centre_x, centre_y = cell["centre"]
    for group, (x, y) in cell["centroids"].items():
        assert abs(x - centre_x) <= tech.DBU, (name, group, x, centre_x)
        assert abs(y - centre_y) <= tech.DBU, (name, group, y, centre_y)


@pytest.mark.parametrize("name", sorted(cmim_array.SIZES))
def test_drawn_units_match_the_circuit(drawn, name):
    spec = specs()[name]
    cell = drawn[name]
    assert cell["instances"] == len(cmim_array.circuit(spec).instances)
    assert cell["counts"][pattern.DUMMY] == spec.dummies()
    for group, count in spec.units.items():
        assert cell["counts"][group] == count


@pytest.mark.parametrize("name", DRAWN)
def test_pins_match_ports(drawn, name):
    cell = drawn[name]
    assert sorted(cell["pins"]) == sorted(PORTS)
    for net, pin in cell["pins"].items():
        assert pin["metal"] == "Metal4", net
        on_pin = [text for text in cell["labels"] if text["text"] == net and text["layer"] == pin["layer"]]
        assert len(on_pin) == 1, (net, cell["labels"])
        left, bottom, right, top = pin["box"]
        assert left <= on_pin[0]["x"] <= right and bottom <= on_pin[0]["y"] <= top, net
    assert {text["text"] for text in cell["labels"]} == set(PORTS)


# Hand calculation against ngspice

def test_group_capacitance_against_the_process_figures(tmp_path):
    ngspice = ngspice_models(tmp_path)

    # write a deck around the hold array's schematic, group A driven
    spec = specs()["cmim_hold"]
    deck = [
        "* cmim_hold group A at 1 MHz, schematic, cap_typ",
        f".lib {os.path.join(ngspice, 'models', 'cornerCAP.lib')} cap_typ",
        views.spice(cmim_array.circuit(spec), "tests/test_cmim_array.py"),
        "Vdrive a 0 dc 0 ac 1",
        "Xdut a 0 0 0 cmim_hold",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let group_pf = -imag(i(Vdrive)) / (2 * pi * 1e6) * 1e12",
        "print group_pf",
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    print(f"running ngspice in {tmp_path}")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    found = re.findall(r"^\s*group_pf\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, log
    simulated = float(found[0])

    # work out the group from the unit's area and perimeter
    width, length = device.to_um(spec.w), device.to_um(spec.l)
    unit = AREA_CAPACITANCE * width * length + PERIMETER_CAPACITANCE * 2 * (width + length)
    expected = spec.units["A"] * unit
    print(f"group A: {simulated:.4f} pF simulated, {expected:.4f} pF from area and perimeter")
    assert simulated == pytest.approx(expected, rel=0.10)


# Bench

def test_bench_measures_every_size():
    text = open(BENCH).read()
    placed = set(re.findall(r"^X\S+\s+(?:\S+\s+){4}(\S+)\s*$", text, re.MULTILINE))
    assert placed == set(cmim_array.SIZES) == set(cmim_ratio.CELLS)
    for cell in cmim_ratio.CELLS:
        for group in cmim_ratio.GROUPS:
            assert f"{cell}_{group}_ff" in text


def log_of(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def even(capacitance=100.0, **changed):
    values = {f"{cell}_{group}_ff": capacitance for cell in cmim_ratio.CELLS for group in cmim_ratio.GROUPS}
    values.update(changed)
    return values


def post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True, cwd=ROOT)


def printed(result):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


@pytest.mark.parametrize("first, second, over", [
    (100.5, 100.0, False), (100.51, 100.0, True), (99.51, 100.0, False), (99.49, 100.0, True),
], ids=["at_limit", "just_past", "low_inside", "low_past"])
def test_just_past_the_limit(tmp_path, first, second, over):
    result = post(tmp_path, log_of(even(cmim_x8_a_ff=first, cmim_x8_b_ff=second)))
    assert result.returncode == 0, result.stderr
    found = printed(result)
    assert (found["ratio_error_pct"] > RATIO_LIMIT_PCT + 1e-9) == over, found
    assert found["cmim_x8_ratio_error_pct"] == found["ratio_error_pct"]


@pytest.mark.parametrize("worse", ["cmim_hold", "cmim_x2"])
def test_worst_cell_in_either_order(tmp_path, worse):
    better = "cmim_x2" if worse == "cmim_hold" else "cmim_hold"
    values = even(**{f"{worse}_a_ff": 101.0, f"{better}_b_ff": 100.2})
    found = printed(post(tmp_path, log_of(values)))
    assert found["ratio_error_pct"] == pytest.approx(1.0)
    assert found[f"{better}_ratio_error_pct"] == pytest.approx(abs(100 / 100.2 - 1) * 100, rel=1e-4)


def test_either_group_larger(tmp_path):
    found = printed(post(tmp_path, log_of(even(cmim_hold_b_ff=98.0))))
    assert found["ratio_error_pct"] == pytest.approx(100 * (100 / 98 - 1), rel=1e-4)
    found = printed(post(tmp_path, log_of(even(cmim_hold_a_ff=98.0))))
    assert found["ratio_error_pct"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("text", [
    log_of({name: value for name, value in even().items() if name != "cmim_x2_b_ff"}),
    log_of(even(cmim_x2_b_ff="1.0e-1x")),
    log_of(even(cmim_x2_b_ff="nan")),
    log_of(even(cmim_x2_b_ff=0.0)),
    log_of(even(cmim_x2_b_ff=-100.0)),
    "",
], ids=["missing", "garbled", "nan", "zero", "negative", "empty"])
def test_bad_log_fails(tmp_path, text):
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cmim_ratio" in result.stderr


def test_no_run_log(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and result.stdout == ""
