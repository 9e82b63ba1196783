"""Matched rppd resistor pair"""

import json
import os
import re
import subprocess
import sys

import pytest

from tools import klayout, ngspice_models

from designs.correlator import sizing
from designs.primitives.benches import rppd_ratio
from gusset import device, measure, pattern, tech, views
from gusset.primitives import rppd_array
from gusset.primitives.rppd_array import RppdArrayError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "designs", "primitives", "benches", "rppd.sp")
POST = os.path.join(ROOT, "designs", "primitives", "benches", "rppd_ratio.py")
KIT = "ihp-sg13g2"

# rppd at res_typ, from the kit's model card: sheet resistance (ohm) and end resistance (ohm m)
SHEET_RESISTANCE = 260.0
END_RESISTANCE = 35e-6

# the ratio row's bar, in percent
RATIO_LIMIT_PCT = 0.25




def specs():
    return {name: rppd_array.spec(name, **sizes) for name, sizes in rppd_array.SIZES.items()}


# Sizes

def test_three_sizes_with_the_correlator_load():
    assert len(rppd_array.SIZES) == 3
    load = rppd_array.SIZES["rppd_array"]
    assert load["w"] == sizing.LOAD["w"]
    assert load["current"] == pytest.approx(sizing.TAIL_CURRENT / 2)
    counts = {sizes["segments"] for sizes in rppd_array.SIZES.values()}
    widths = {sizes["w"] for sizes in rppd_array.SIZES.values()}
    assert len(counts) == 3 and len(widths) == 3


def test_cells_list_the_sizes():
    # import here, so that a broken generator elsewhere fails this test alone
    from designs.primitives import cells
    assert set(rppd_array.SIZES) <= set(cells.SPECS)
    for name in rppd_array.SIZES:
        assert views.spice(cells.circuit(name), "x") == views.spice(rppd_array.circuit(specs()[name]), "x")


# Row order

@pytest.mark.parametrize("segments", [4, 6, 8, 10, 12, 14, 16])
def test_order_centred_and_mirrored(segments):
    row = rppd_array.order(segments)
    print(f"{segments} segments: {' '.join(row)}")
    assert row.count("A") == row.count("B") == segments
    assert [{"A": "B", "B": "A"}[name] for name in reversed(row)] == row
    centre = pattern.row_centre(row)
    for group, centroid in pattern.centroids(row).items():
        assert abs(centroid - centre) < 1e-9, (group, row)


def test_order_of_four():
    assert rppd_array.order(4) == "A B B A B A A B".split()


@pytest.mark.parametrize("segments, words", [
    (0, ("0", "positive")), (-4, ("-4", "positive")), (2.5, ("2.5", "integer")), ("4", ("'4'", "integer")),
    (True, ("True", "integer")), (3, ("3", "even")), (2, ("2", "at least 4")), (18, ("18", "16")),
])
def test_bad_counts(segments, words):
    with pytest.raises(RppdArrayError) as caught:
        rppd_array.spec("bad", segments=segments)
    for word in words:
        assert word in str(caught.value), caught.value


# Spec

@pytest.mark.parametrize("key, values", [
    ("segments", (4, 6)), ("segments", (6, 4)),
    ("l", ("1.27u", "1.3u")), ("l", ("1.3u", "1.27u")),
    ("w", ("4u", "2u")), ("w", ("2u", "4u")),
])
def test_unequal_resistors_refused(key, values):
    first, second = values
    with pytest.raises(RppdArrayError) as caught:
        rppd_array.spec("bad", **{key: {"A": first, "B": second}})
    assert f"A has {first} and B has {second}" in str(caught.value)


def test_equal_resistors_given_apart():
    given = rppd_array.spec("apart", segments={"A": 6, "B": 6}, w={"A": "2u", "B": "2u"},
                            l={"A": "2u", "B": "2u"}, current=0.2e-3)
    assert (given.segments, given.w, given.l) == (6, "2u", "2u")


@pytest.mark.parametrize("arguments, words", [
    ({"nets": {"nosuch": "X"}}, ("nosuch", "no port")),
    ({"segments": {"A": 4, "C": 4}}, ("C", "no resistor")),
    ({"l": {"A": "2u"}}, ("B", "no value")),
    ({"nets": {"A1": ""}}, ("A1", "not a net name")),
    ({"nets": {"A1": "B_J2"}}, ("B_J2", "joins")),
    ({"w": 4e-6}, ("w", "string")),
    ({"l": "0.4u"}, ("0.4u", "minimum")),
    ({"l": "1.272u"}, ("1.272u", "grid")),
    ({"w": "4q"}, ("4q",)),
    ({"current": 0}, ("current", "positive")),
    ({"current": -1e-3}, ("current", "positive")),
    ({"current": float("nan")}, ("current", "positive")),
    ({"w": "1u", "current": 1e-3}, ("1 mA", "1u")),
])
def test_bad_sizes(arguments, words):
    with pytest.raises(ValueError) as caught:
        rppd_array.spec("bad", **arguments)
    for word in words:
        assert word in str(caught.value), caught.value


def test_current_limit_of_the_width():
    """1.2 mA a um with a 1.5 margin: 1.25 um carries exactly 1 mA, 1.2 um does not."""
    rppd_array.spec("edge", w="1.25u", current=1e-3)
    with pytest.raises(RppdArrayError):
        rppd_array.spec("edge", w="1.2u", current=1e-3)


# Circuit

@pytest.mark.parametrize("name", sorted(rppd_array.SIZES))
def test_one_instance_a_segment(name):
    spec = specs()[name]
    circuit = rppd_array.circuit(spec)
    text = views.spice(circuit, "tests/test_rppd_array.py")
    print(text)
    assert len(circuit.instances) == 2 * spec.segments + 2
    assert len(circuit.device("A")) == len(circuit.device("B")) == spec.segments
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    for instance in circuit.instances:
        assert instance.pcell == "rppd"
        assert instance.params == {"w": spec.w, "l": spec.l, "b": "0"}
    dummies = [instance for instance in circuit.instances if instance.dummy]
    assert [circuit.instances.index(dummy) for dummy in dummies] == [0, len(circuit.instances) - 1]
    for dummy in dummies:
        assert dummy.pins == {"PLUS": "VSS", "MINUS": "VSS"}


@pytest.mark.parametrize("name", sorted(rppd_array.SIZES))
def test_each_resistor_one_chain(name):
    """From A1 the segments of A lead to A2 one after another, and likewise for B."""
    spec = specs()[name]
    circuit = rppd_array.circuit(spec)
    for resistor in rppd_array.RESISTORS:
        remaining = list(circuit.device(resistor))
        net = f"{resistor}1"
        while remaining:
            touching = [unit for unit in remaining if net in unit.pins.values()]
            assert len(touching) == 1, (resistor, net)
            unit = touching[0]
            remaining.remove(unit)
            net = unit.pins["MINUS"] if unit.pins["PLUS"] == net else unit.pins["PLUS"]
        assert net == f"{resistor}2"
    assert circuit.currents["A1"] == circuit.currents["B2"] == spec.current


def test_renamed_ports():
    spec = rppd_array.spec("loads", nets={"A1": "VDD", "B1": "VDD", "A2": "MIDP", "B2": "MIDN"})
    circuit = rppd_array.circuit(spec)
    assert circuit.ports == ["VDD", "MIDP", "MIDN", "VSS"]
    assert circuit.currents["VDD"] == pytest.approx(2e-3)


def test_join_tracks_do_not_collide():
    """On each side, joins that share a track (B's as images of A's) keep a slot apart."""
    for name, spec in specs().items():
        last = len(spec.order) - 1
        joins = rppd_array.join_tracks(spec)
        for side in ("top", "bottom"):
            spans = []
            for join_side, left, right, track in joins:
                if join_side == side:
                    spans.append((left, right, track))
                else:
                    spans.append((last - right, last - left, track))
            for first in spans:
                for second in spans:
                    if first is not second and first[2] == second[2]:
                        assert first[1] < second[0] or second[1] < first[0], (name, side, first, second)


# Drawn arrays

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rppd_array")
    path = folder / "drawn.json"
    klayout(folder, "tests/klayout/rppd_array.py", out=path)
    assert path.is_file(), "rppd_array.py wrote no JSON"
    return json.loads(path.read_text())


def test_every_size_drawn(drawn):
    assert set(drawn) == set(rppd_array.SIZES)


@pytest.mark.parametrize("name", sorted(rppd_array.SIZES))
def test_centroids_at_the_centre(drawn, name):
    array = drawn[name]
    points = [point for group in array["units"].values() for point in group]
    xs, ys = [point[0] for point in points], [point[1] for point in points]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    assert array["centre"] == pytest.approx(centre, abs=1e-9)
    assert set(array["units"]) == {"A", "B", pattern.DUMMY}
    for group in ("A", "B"):
        units = array["units"][group]
        centroid = (sum(x for x, _ in units) / len(units), sum(y for _, y in units) / len(units))
        print(f"{name} {group}: centroid {centroid[0]:.4f}, {centroid[1]:.4f} um, centre {centre[0]:.4f}")
        assert abs(centroid[0] - centre[0]) <= tech.DBU, (group, centroid, centre)
        assert abs(centroid[1] - centre[1]) <= tech.DBU, (group, centroid, centre)
        assert array["centroids"][group] == pytest.approx(list(centroid), abs=1e-9)


@pytest.mark.parametrize("name", sorted(rppd_array.SIZES))
def test_segments_placed(drawn, name):
    spec = specs()[name]
    array = drawn[name]
    assert array["segments"] == 2 * spec.segments + 2
    for params in array["params"]:
        values = json.loads(params)
        assert (values["w"], values["l"], str(values["b"])) == (spec.w, spec.l, "0")
    dummies = sorted(point[0] for point in array["units"][pattern.DUMMY])
    every = sorted(point[0] for group in array["units"].values() for point in group)
    assert dummies == [every[0], every[-1]]
    assert all(array["inside"]), "a segment lies outside the ring's hole"


@pytest.mark.parametrize("name", sorted(rppd_array.SIZES))
def test_pins_match_ports(drawn, name):
    spec = specs()[name]
    ports = rppd_array.circuit(spec).ports
    array = drawn[name]
    labels = array["labels"]
    assert sorted(label["text"] for label in labels) == sorted(ports)
    assert set(array["pins"]) == set(ports)
    for label in labels:
        metal_name, pin = array["pins"][label["text"]]
        assert label["metal"] == metal_name
        assert label["pin"] == [pytest.approx(pin, abs=1e-6)], label


@pytest.mark.parametrize("name", sorted(rppd_array.SIZES))
def test_wiring_turns_a_into_b(drawn, name):
    """The wiring is its own image under a half turn, which takes A's ports onto B's."""
    array = drawn[name]
    for layer, area in array["asymmetry_um2"].items():
        assert area == 0, f"{name}: {area} um2 of {layer} has no image"
    for resistor, image in (("A", "B"), ("B", "A")):
        for end in ("1", "2"):
            turned = array["turned_pins"][resistor + end]
            assert turned == pytest.approx(array["pins"][image + end][1], abs=1e-6)


# Hand calculation

def test_resistance_against_the_model_card(tmp_path):
    """The load array's A at tt on the schematic: squares times the sheet resistance, plus two ends."""
    ngspice = ngspice_models(tmp_path)
    spec = specs()["rppd_array"]
    deck = [
        "* rppd_array resistance at tt",
        f".lib {os.path.join(ngspice, 'models', 'cornerRES.lib')} res_typ",
        ".temp 27",
        views.spice(rppd_array.circuit(spec), "tests/test_rppd_array.py").strip(),
        "Vdd vdd 0 2.5",
        "X1 vdd a2 vdd b2 0 rppd_array",
        f"Ia a2 0 {spec.current}",
        f"Ib b2 0 {spec.current}",
        ".control",
        "set num_threads=1",
        "op",
        f"let resistance_a = (v(vdd) - v(a2)) / {spec.current}",
        f"let resistance_b = (v(vdd) - v(b2)) / {spec.current}",
        "print resistance_a resistance_b",
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    print(f"running ngspice in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"), timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = measure.parse_figures(log, ["resistance_a", "resistance_b"])

    width = device.to_um(spec.w) * 1e-6
    squares = spec.segments * device.to_um(spec.l) / device.to_um(spec.w)
    expected = squares * SHEET_RESISTANCE + 2 * spec.segments * END_RESISTANCE / width
    print(f"A = {values['resistance_a']:.2f} ohm, B = {values['resistance_b']:.2f} ohm, "
          f"hand calculation {expected:.2f} ohm")
    assert values["resistance_a"] == pytest.approx(expected, rel=0.10)
    assert values["resistance_a"] / values["resistance_b"] == pytest.approx(1.0, abs=1e-6)
    assert values["resistance_a"] == pytest.approx(sizing.LOAD_RESISTANCE, rel=0.02)


# Bench

SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


def spice_value(text):
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def bench_currents():
    """Each cell of the bench and the current that its A and B sinks draw."""
    text = open(BENCH).read()
    instances = dict(re.findall(r"^X(\w+)\s+(?:\S+\s+){5}(\S+)\s*$", text, re.MULTILINE))
    sinks = re.findall(r"^I([ab])_(\w+)\s+\S+\s+0\s+(\S+)\s*$", text, re.MULTILINE)
    found = {}
    for resistor, suffix, value in sinks:
        found.setdefault(instances[suffix], {})[resistor] = spice_value(value)
    return found


def test_bench_holds_every_size_at_its_current():
    found = bench_currents()
    assert set(found) == set(rppd_array.SIZES)
    for name, sizes in rppd_array.SIZES.items():
        assert found[name]["a"] == pytest.approx(sizes["current"]), name
        assert found[name]["b"] == pytest.approx(sizes["current"]), name
        text = open(BENCH).read()
        assert f"{name}_ra" in text and f"{name}_rb" in text


def log_of(values):
    """A run.log with each cell's printed resistances."""
    lines = ["Circuit: * rppd_array resistor ratio", ""]
    for name, (resistance_a, resistance_b) in values.items():
        lines.append(f"{name}_ra = {resistance_a}")
        lines.append(f"{name}_rb = {resistance_b}")
    return "\n".join(lines) + "\n"


def post(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def printed(result):
    return measure.parse_figures(result.stdout, ["ratio_error_pct"])["ratio_error_pct"]


def even(resistance=400.0):
    return {name: (resistance, resistance) for name in rppd_array.SIZES}


@pytest.mark.parametrize("ratio, over", [(1.0026, True), (1.0024, False), (1 / 1.0026, True)])
def test_just_past_the_limit(tmp_path, ratio, over):
    values = even()
    values["rppd_array_x6"] = (400.0 * ratio, 400.0)
    result = post(tmp_path, log_of(values))
    assert result.returncode == 0, result.stderr
    error = printed(result)
    print(f"ratio {ratio:.6f}: ratio_error_pct = {error:.4f}")
    assert (error > RATIO_LIMIT_PCT) == over


@pytest.mark.parametrize("worse", ["rppd_array", "rppd_array_x8"])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_cell_in_both_orders(tmp_path, worse, sign):
    values = even()
    other = "rppd_array_x8" if worse == "rppd_array" else "rppd_array"
    values[worse] = (400.0 * (1 + sign * 0.004), 400.0)
    values[other] = (400.0, 400.0 * (1 + sign * 0.001))
    result = post(tmp_path, log_of(values))
    assert result.returncode == 0, result.stderr
    figures = measure.parse_figures(result.stdout, ["ratio_error_pct", f"{worse}_ratio_error_pct",
                                                     f"{other}_ratio_error_pct"])
    assert figures["ratio_error_pct"] == pytest.approx(0.4, rel=1e-4)
    assert figures[f"{worse}_ratio_error_pct"] == figures["ratio_error_pct"]
    assert figures[f"{other}_ratio_error_pct"] == pytest.approx(abs(1 / (1 + sign * 0.001) - 1) * 100, rel=1e-4)


@pytest.mark.parametrize("case", ["missing_figure", "garbled", "nan", "negative", "twice", "no_log", "empty"])
def test_bad_log_fails(tmp_path, case):
    values = even()
    text = log_of(values)
    if case == "missing_figure":
        text = text.replace("rppd_array_x8_rb = 400.0\n", "")
    elif case == "garbled":
        text = text.replace("rppd_array_x6_ra = 400.0", "rppd_array_x6_ra = 4O0.0")
    elif case == "nan":
        text = text.replace("rppd_array_ra = 400.0", "rppd_array_ra = nan")
    elif case == "negative":
        text = text.replace("rppd_array_rb = 400.0", "rppd_array_rb = -400.0")
    elif case == "twice":
        text += "rppd_array_ra = 401.0\n"
    elif case == "no_log":
        text = None
    elif case == "empty":
        text = ""
    result = post(tmp_path, text)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_signoff_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0 and result.stdout.strip() == ""


def test_figures_in_process():
    found = rppd_ratio.figures(log_of({"one": (100.0, 99.0), "two": (50.0, 50.0)}), cells=["one", "two"])
    assert found["ratio_error_pct"] == pytest.approx(100 / 99 * 100 - 100)
    assert found["two_ratio_error_pct"] == 0
