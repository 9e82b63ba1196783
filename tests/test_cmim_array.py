"""Common-centroid MIM capacitor array"""

import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from tools import klayout, ngspice_models

from designs.correlator import sizing
from designs.primitives.benches import cmim_ratio
from gusset import device, draw, pattern, route, tech, views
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
    "one_group": ({"units": {"A": 4}}, ("two or four groups", "not 1")),
    "three_groups": ({"units": {"A": 2, "B": 2, "C": 2}}, ("two or four groups", "not 3")),
    "five_groups": ({"units": {name: 2 for name in "ABCDE"}}, ("two or four groups", "not 5")),
    "four_two_odd": ({"units": {"A": 1, "B": 1, "C": 2, "D": 2}}, ("A, B", "odd")),
    "four_reserved": ({"units": {"A": 2, "B": 2, "C": 2, "VSS": 2}}, ("'VSS'", "kept")),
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


# Four groups

HOLD = {node: 4 for node in ("H1P", "H1N", "H2P", "H2N")}
FOUR_PORTS = list(HOLD) + ["COM", "VSS"]


def test_four_groups_tile_the_latin_square():
    spec = cmim_array.spec("hold4", units=HOLD, w="4u", l="4u")
    for row in spec.grid:
        print(" ".join(row))
    assert (spec.rows, spec.columns) == (4, 4)
    assert_centred(spec)
    names = list(HOLD)
    assert spec.grid == [[names[index] for index in row] for row in cmim_array.LATIN]
    for index in range(4):
        assert sorted(spec.grid[index]) == sorted(names)
        assert sorted(row[index] for row in spec.grid) == sorted(names)

    # one corner, two edge slots and one inner slot a group
    for group in names:
        slots = [(row, column) for row in range(4) for column in range(4) if spec.grid[row][column] == group]
        outer = [sum(1 for place in (row, column) if place in (0, 3)) for row, column in slots]
        assert sorted(outer) == [0, 1, 1, 2], (group, slots)


def test_four_groups_of_eight_tile_two_squares():
    spec = cmim_array.spec("hold8", units={name: 8 for name in "ABCD"}, w="4u", l="4u")
    assert (spec.rows, spec.columns) == (4, 8)
    assert_centred(spec)
    assert [row[:4] for row in spec.grid] == [row[4:] for row in spec.grid]


@pytest.mark.parametrize("units", [{"A": 2, "B": 2, "C": 2, "D": 2}, {"A": 2, "B": 2, "C": 4, "D": 4},
                                   {"A": 4, "B": 4, "C": 2, "D": 2}], ids=["two_each", "c4_d4", "a4_b4"])
def test_four_groups_folded(units):
    spec = cmim_array.spec("folded", units=units, w="4u", l="4u")
    print(f"{units}: {spec.rows} x {spec.columns}")
    assert_centred(spec)
    assert cmim_array.circuit(spec).ports == list(units) + ["COM", "VSS"]


def test_four_single_units_refused():
    with pytest.raises(ArrayError, match="A, B, C, D have odd unit counts"):
        cmim_array.spec("ones", units={name: 1 for name in "ABCD"}, w="4u", l="4u", rows=2)


def test_dummies_renamed_beside_a_group_named_d():
    circuit = cmim_array.circuit(cmim_array.spec("abcd", units={name: 2 for name in "ABCD"}, w="4u", l="4u"))
    names = [instance.name for instance in circuit.instances]
    assert len(names) == len(set(names))
    assert [name for name in names if name.startswith("D")][:3] == ["D1", "D2", "DUMMY1"]


# Single capacitors

def test_single_circuit():
    spec = cmim_array.single_spec("cint", w="8u", l="8u")
    circuit = cmim_array.single_circuit(spec)
    text = views.spice(circuit, "tests/test_cmim_array.py")
    print(text)
    assert circuit.ports == ["PLUS", "MINUS"]
    assert [line for line in text.splitlines() if line.startswith("X")] == ["XC1 PLUS MINUS cap_cmim w=8u l=8u"]


BAD_SINGLE = {
    "small_side": ({"w": "2u"}, ("2u", "tab")),
    "huge": ({"w": "76u", "l": "76u"}, ("MIM.g",)),
    "float_side": ({"w": 8.0}, ("'4u'", "8.0")),
    "garbled_side": ({"l": "eightu"}, ("eightu",)),
    "off_grid": ({"w": "8.005u"}, ("8.005u", "10 nm")),
}


@pytest.mark.parametrize("case", sorted(BAD_SINGLE))
def test_bad_single(case):
    changed, words = BAD_SINGLE[case]
    sizes = {"w": "8u", "l": "8u"}
    sizes.update(changed)
    with pytest.raises(ArrayError) as caught:
        cmim_array.single_spec("bad", **sizes)
    for word in words:
        assert word in str(caught.value), str(caught.value)


def test_single_at_the_area_limit():
    # 75u x 75u is exactly MIM.g; 75.01u is just past it
    cmim_array.single_spec("largest", w="75u", l="75u")
    with pytest.raises(ArrayError, match="MIM.g"):
        cmim_array.single_spec("past", w="75.01u", l="75u")


def test_unnamed_single():
    with pytest.raises(ArrayError, match="cell name"):
        cmim_array.single_spec("", w="8u", l="8u")


# Drawn four-group arrays and single capacitors

FOUR = {
    "hold4": {"units": HOLD, "w": "4u", "l": "4u"},
    "quad_c4_d4": {"units": {"A": 2, "B": 2, "C": 4, "D": 4}, "w": "4u", "l": "4u"},
    "quad_a4_b4": {"units": {"A": 4, "B": 4, "C": 2, "D": 2}, "w": "4u", "l": "4u"},
}
SINGLE = {"coupling": {"w": "36.5u", "l": "36.5u"}, "integrator": {"w": "8u", "l": "8u"}}

DRIVER = """\
import json
import sys

sys.path.insert(0, root)
from gusset import device
from gusset.primitives import cmim_array

cases = json.load(open(specs))
result = {}
for kind, make_spec, make_draw in (("four", cmim_array.spec, cmim_array.draw),
                                   ("single", cmim_array.single_spec, cmim_array.draw_single)):
    for name, sizes in cases[kind].items():
        layout = device.new_layout()
        made = make_draw(layout, device.Library(layout), make_spec(name, **sizes))
        layout.write(name + ".gds")
        result[name] = {
            "units": {group: [[point.x, point.y] for point in points] for group, points in made.units.items()},
            "pins": {net: [metal_name, [pin.left, pin.bottom, pin.right, pin.top]]
                     for net, (metal_name, pin) in made.pins.items()},
            "rings": len(made.rings),
            "size": [made.cell.dbbox().width(), made.cell.dbbox().height()],
        }
        print("drew", name, "%.2f x %.2f um" % tuple(result[name]["size"]))
json.dump(result, open(out, "w"), indent=1)
"""


@pytest.fixture(scope="module")
def correlator_drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmim_correlator")
    (folder / "specs.json").write_text(json.dumps({"four": FOUR, "single": SINGLE}))
    (folder / "driver.py").write_text(DRIVER)
    klayout(folder, str(folder / "driver.py"), root=ROOT, specs=folder / "specs.json", out=folder / "drawn.json")
    return folder, json.loads((folder / "drawn.json").read_text())


def read_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def probe(l2n, metals, metal_name, x, y):
    net = l2n.probe_net(metals[metal_name], db.DPoint(x, y))
    assert net is not None, (metal_name, x, y)
    return net


@pytest.mark.parametrize("name", sorted(FOUR))
def test_four_group_centroids(correlator_drawn, name):
    folder, drawn = correlator_drawn
    cell = drawn[name]
    points = [point for group in cell["units"].values() for point in group]
    centre_x = (min(x for x, _ in points) + max(x for x, _ in points)) / 2
    centre_y = (min(y for _, y in points) + max(y for _, y in points)) / 2
    print(f"{name}: {cell['size'][0]:.2f} x {cell['size'][1]:.2f} um")
    assert sorted(group for group in cell["units"] if group != pattern.DUMMY) == sorted(FOUR[name]["units"])
    for group, units in cell["units"].items():
        if group == pattern.DUMMY:
            continue
        assert len(units) == FOUR[name]["units"][group]
        x = sum(point[0] for point in units) / len(units)
        y = sum(point[1] for point in units) / len(units)
        assert abs(x - centre_x) <= tech.DBU and abs(y - centre_y) <= tech.DBU, (group, x, y, centre_x, centre_y)


@pytest.mark.parametrize("name", sorted(FOUR))
def test_four_group_wiring(correlator_drawn, name):
    folder, drawn = correlator_drawn
    cell = drawn[name]
    layout, top = read_cell(folder / f"{name}.gds")
    l2n, metals = route._extract(top)

    # each pin on Metal4, every unit's top plate on its group's pin and its bottom plate on COM
    nets = {}
    for net, (metal_name, (left, bottom, right, top_edge)) in cell["pins"].items():
        assert metal_name == "Metal4", net
        nets[net] = probe(l2n, metals, metal_name, (left + right) / 2, (bottom + top_edge) / 2).cluster_id
    assert sorted(nets) == sorted(list(FOUR[name]["units"]) + ["COM", "VSS"])
    assert len(set(nets.values())) == len(nets), nets
    for group, units in cell["units"].items():
        for x, y in units:
            plate = probe(l2n, metals, "TopMetal1", x, y).cluster_id
            assert plate == nets["VSS" if group == pattern.DUMMY else group], (group, x, y)
            assert probe(l2n, metals, "Metal5", x, y).cluster_id == nets["COM" if group != pattern.DUMMY else "VSS"]

    # the groups of the hold array run alike: equal Metal3 and Metal4 areas and cut counts
    if name != "hold4":
        return
    found = {}
    for group in FOUR[name]["units"]:
        left, bottom, right, top_edge = cell["pins"][group][1]
        net = probe(l2n, metals, "Metal4", (left + right) / 2, (bottom + top_edge) / 2)
        found[group] = {layer: round(l2n.shapes_of_net(net, metals[layer], True).area() * tech.DBU ** 2, 6)
                        for layer in ("Metal3", "Metal4", "Via3", "Via4")}
    print(found)
    first = next(iter(found.values()))
    assert all(values == first for values in found.values()), found


def cuts_inside(top, cut, pin):
    index = top.layout().find_layer(*tech.layer(f"{cut}.drawing"))
    region = db.Region(top.begin_shapes_rec(index))
    return region.count(), region.inside(db.Region(db.DBox(*pin).to_itype(tech.DBU))).count()


@pytest.mark.parametrize("name", sorted(SINGLE))
def test_single_plates_on_metal4(correlator_drawn, name):
    folder, drawn = correlator_drawn
    cell = drawn[name]
    layout, top = read_cell(folder / f"{name}.gds")
    l2n, metals = route._extract(top)
    assert cell["rings"] == 0
    assert sorted(cell["pins"]) == ["MINUS", "PLUS"]
    nets = {}
    for net, (metal_name, (left, bottom, right, top_edge)) in cell["pins"].items():
        assert metal_name == "Metal4", net
        nets[net] = probe(l2n, metals, metal_name, (left + right) / 2, (bottom + top_edge) / 2).cluster_id
    assert nets["PLUS"] != nets["MINUS"]

    # the top plate is PLUS and the bottom plate MINUS, probed at the MIM's centre
    side = device.to_um(SINGLE[name]["w"]) / 2
    assert probe(l2n, metals, "TopMetal1", side, side).cluster_id == nets["PLUS"]
    assert probe(l2n, metals, "Metal5", side, side).cluster_id == nets["MINUS"]
    texts = sorted((label["text"], label["metal"], len(label["pin"])) for label in draw.pin_labels(top))
    assert texts == [("MINUS", "Metal4", 1), ("PLUS", "Metal4", 1)]

    # resistance of the cuts from each plate to Metal4
    top_vias, _ = cuts_inside(top, "TopVia1", cell["pins"]["PLUS"][1])
    via4, under_plus = cuts_inside(top, "Via4", cell["pins"]["PLUS"][1])
    plus = tech.CUT_RESISTANCE["TopVia1"] / top_vias + tech.CUT_RESISTANCE["Via4"] / under_plus
    minus = tech.CUT_RESISTANCE["Via4"] / (via4 - under_plus)
    print(f"{name}: {cell['size'][0]:.2f} x {cell['size'][1]:.2f} um, {top_vias} TopVia1 and {under_plus} Via4 "
          f"on PLUS ({plus:.3f} ohm), {via4 - under_plus} Via4 on MINUS ({minus:.3f} ohm)")
    if name == "coupling":
        assert plus < 0.2 and minus < 0.1
    assert plus < 1.0 and minus < 0.5
