"""Current mirror generator, its ratio bench and a hand calculation"""

import json
import os
import re
import subprocess
import sys

import pytest

from tools import klayout, ngspice_models

from designs.correlator import sizing
from designs.primitives import cells
from designs.primitives.benches import mirror_ratio
from gusset import device, measure, pattern, tech, views
from gusset.primitives import mirror

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "designs", "primitives", "benches", "mirror.sp")
POST = os.path.join(ROOT, "designs", "primitives", "benches", "mirror_ratio.py")
KIT = "ihp-sg13g2"
LIMIT_PCT = 0.5




# Sizes

def test_six_sizes_three_of_each_pcell():
    assert len(mirror.SIZES) == 6
    by_pcell = {}
    for name, sizes in mirror.SIZES.items():
        by_pcell.setdefault(sizes["pcell"], []).append(name)
    assert {pcell: len(names) for pcell, names in by_pcell.items()} == {"nmos": 3, "pmosHV": 3}
    assert set(mirror.SIZES) <= set(cells.SPECS)


def total(unit, count):
    """W and L of a group of unit fingers, as um."""
    return round(count * device.to_um(unit["w"]), 6), device.to_um(unit["l"])


def as_um(params):
    return round(device.to_um(params["w"]), 6), device.to_um(params["l"])


@pytest.mark.parametrize("cell, reference, outputs", [
    ("mirror_n_x9", sizing.CMFB_DIODE, [sizing.OUTPUT_SINK, sizing.OUTPUT_SINK]),
    ("mirror_p_x3", sizing.MIRROR_DIODE, [sizing.MIRROR_OUTPUT]),
    ("mirror_p", sizing.PMOS_DIODE, [sizing.TAIL_SOURCE]),
    ("mirror_p_x4", sizing.PMOS_DIODE, [sizing.REPLICA_SOURCE]),
])
def test_correlator_sizes(cell, reference, outputs):
    spec = mirror.spec(cell, **mirror.SIZES[cell])
    assert total(spec.unit, spec.groups["IN"]) == as_um(reference)
    assert [total(spec.unit, spec.groups[port]) for port in spec.outputs] == [as_um(out) for out in outputs]


@pytest.mark.parametrize("name", sorted(mirror.SIZES))
def test_size_specs(name):
    spec = mirror.spec(name, **mirror.SIZES[name])
    assert spec.order[0] == spec.order[-1] == pattern.DUMMY
    assert spec.order == list(reversed(spec.order))
    odd = [port for port, count in spec.groups.items() if count % 2]
    assert len(odd) <= 1, odd
    currents = spec.currents()
    assert currents[spec.rail] == pytest.approx(sum(currents[port] for port in spec.groups))


# Bad input, with words each message must hold

BAD = {
    "zero_reference": ({"reference": 0}, ("IN", "at least 1")),
    "negative_output": ({"outputs": [-2]}, ("OUT", "at least 1")),
    "three_odd_groups": ({"reference": 1, "outputs": [3, 5]}, ("IN, OUT1, OUT2", "odd", "explicit order")),
    "order_one_short": ({"outputs": [2], "order": ["X", "IN", "OUT", "IN", "X"]}, ("1 units of OUT", "not 2")),
    "order_one_over": ({"outputs": [2], "order": ["IN", "OUT", "OUT", "OUT", "IN"]},
                       ("3 units of OUT", "not 2")),
    "order_unknown_port": ({"outputs": [2], "order": ["IN", "OUT", "OUT2", "IN"]}, ("'OUT2'", "no group")),
    "order_inner_dummy": ({"outputs": [2], "order": ["IN", "OUT", "X", "OUT", "IN"]}, ("slot 2", "ends")),
    "order_as_text": ({"order": "X IN OUT X"}, ("not a list",)),
    "short_hv_nmos": ({"pcell": "nmosHV", "l": "0.44u"}, ("l = 0.44u", "0.45")),
    "float_count": ({"outputs": [2.0]}, ("OUT", "not an integer")),
    "string_count": ({"reference": "2"}, ("IN", "not an integer")),
    "boolean_count": ({"reference": True}, ("IN", "not an integer")),
    "no_outputs": ({"outputs": []}, ("outputs",)),
    "unknown_pcell": ({"pcell": "inductor9"}, ("unknown PCell", "inductor9")),
    "unknown_kind": ({"pcell": "rppd"}, ("rppd", "kind")),
    "thin_pmos_kind": ({"pcell": "pmos"}, ("pmos", "kind")),
    "short_pmos": ({"pcell": "pmosHV", "l": "0.13u"}, ("l = 0.13u",)),
    "narrow_finger": ({"w": "0.3u"}, ("w = 0.3u",)),
    "float_width": ({"w": 2e-6}, ("w", "string")),
    "garbled_length": ({"l": "long"}, ("long",)),
    "zero_current": ({"current": 0.0}, ("current",)),
    "nan_current": ({"current": float("nan")}, ("current",)),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input(case):
    arguments, words = BAD[case]
    with pytest.raises(mirror.MirrorError) as caught:
        mirror.spec("bad_mirror", **arguments)
    assert isinstance(caught.value, ValueError)
    for word in words:
        assert word in str(caught.value), str(caught.value)


# Circuit

@pytest.mark.parametrize("name", sorted(mirror.SIZES))
def test_circuit_one_instance_a_unit(name):
    spec = mirror.spec(name, **mirror.SIZES[name])
    circuit = mirror.circuit(spec)
    assert len(circuit.instances) == len(spec.order)
    for port, count in spec.groups.items():
        assert len(circuit.device(port)) == count
    dummies = [instance for instance in circuit.instances if instance.dummy]
    assert len(dummies) == 2
    assert all(set(instance.pins.values()) == {spec.rail} for instance in dummies)
    assert circuit.ports == spec.ports
    text = views.spice(circuit, "tests/test_mirror.py")
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert all("ng=1" in line for line in text.splitlines() if line.startswith("X"))


def test_reference_is_diode_connected():
    circuit = mirror.circuit(mirror.spec("mirror_n_x3", **mirror.SIZES["mirror_n_x3"]))
    for instance in circuit.instances:
        if not instance.dummy:
            assert instance.pins["G"] == "IN"
    assert all(instance.pins["D"] == "IN" for instance in circuit.device("IN"))


def test_pmos_body_is_the_rail():
    circuit = mirror.circuit(mirror.spec("mirror_p_x3", **mirror.SIZES["mirror_p_x3"]))
    lines = [line.split() for line in views.spice(circuit, "tests/test_mirror.py").splitlines()
             if line.startswith("X")]
    assert all(fields[4] == "VDD" and fields[5] == "sg13_hv_pmos" for fields in lines)


# Drawn cells

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    path = folder / "mirror.json"
    klayout(folder, "tests/klayout/mirror.py", out=path)
    assert path.is_file(), "tests/klayout/mirror.py wrote no JSON"
    return json.loads(path.read_text())


def test_every_size_drawn(drawn):
    assert set(mirror.SIZES) <= set(drawn)


def test_centroids_at_centre(drawn):
    for name, cell in drawn.items():
        groups = [group for group in cell["units"] if group != pattern.DUMMY]
        assert sorted(cell["centroids"]) == sorted(groups), name
        for group, (x, y) in cell["centroids"].items():
            assert abs(x - cell["centre"][0]) <= tech.DBU, (name, group, x, cell["centre"])
            assert abs(y - cell["centre"][1]) <= tech.DBU, (name, group, y, cell["centre"])


@pytest.mark.parametrize("name, reference, output", [
    ("n_one_to_three", 2, 6), ("n_three_to_one", 6, 2),
    ("p_one_to_three", 2, 6), ("p_three_to_one", 6, 2),
])
def test_unequal_groups_both_ways(drawn, name, reference, output):
    cell = drawn[name]
    assert cell["units"] == {"X": 2, "IN": reference, "OUT": output}
    assert cell["order"] == list(reversed(cell["order"]))


def test_units_placed_and_ringed(drawn):
    for name, cell in drawn.items():
        assert cell["instances"] == len(cell["order"]), name
        assert sum(cell["units"].values()) == len(cell["order"]), name
        assert all(cell["inside"]), name
        pcell = cell["models"][0]
        assert cell["models"] == [pcell], name
        assert cell["ring"] == {"net": mirror.RAILS[pcell], "kind": "substrate" if pcell == "nmos" else "nwell"}


def test_labels_match_ports(drawn):
    for name, cell in drawn.items():
        texts = [label["text"] for label in cell["labels"]]
        assert sorted(texts) == sorted(cell["ports"]), name
        for label in cell["labels"]:
            metal_name, pin = cell["pins"][label["text"]]
            assert label["metal"] == metal_name, (name, label)
            assert label["pin"] == [pin], (name, label)


# Ratio bench deck

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def deck_elements():
    """Element lines of the deck, outside its control block."""
    inside = False
    elements = []
    with open(DECK) as handle:
        for line in handle:
            word = line.strip().lower()
            if word.startswith(".control"):
                inside = True
            elif word.startswith(".endc"):
                inside = False
            elif not inside and word and word[0] not in "*.+":
                elements.append(line.split())
    assert elements, f"{DECK} holds no elements"
    return elements


def test_deck_feeds_and_holds_every_cell():
    elements = deck_elements()
    instances = {fields[-1]: fields[1:-1] for fields in elements if fields[0][0] in "xX"}
    assert set(instances) == set(mirror.SIZES)
    sources = [fields for fields in elements if fields[0][0] in "vV"]
    currents = [fields for fields in elements if fields[0][0] in "iI"]
    holds = [fields for fields in elements if fields[0][0] in "eE"]
    for name, nodes in instances.items():
        spec = mirror.spec(name, **mirror.SIZES[name])
        assert len(nodes) == len(spec.ports), name
        reference = nodes[0]

        # the reference's design current, through a sense source
        sense = [fields for fields in sources if reference in fields[1:3] and spice_value(fields[3]) == 0]
        assert len(sense) == 1, (name, sense)
        fed = [node for node in sense[0][1:3] if node != reference][0]
        feeds = [fields for fields in currents if fed in fields[1:3]]
        assert len(feeds) == 1, (name, feeds)
        assert spice_value(feeds[0][3]) == pytest.approx(spec.current, rel=1e-9), name

        # every output held at the reference's drain voltage, through a sense source
        for output in nodes[1:len(spec.groups)]:
            sense = [fields for fields in sources if output in fields[1:3] and spice_value(fields[3]) == 0]
            assert len(sense) == 1, (name, output)
            held = [node for node in sense[0][1:3] if node != output][0]
            drivers = [fields for fields in holds if fields[1] == held]
            assert len(drivers) == 1, (name, output)
            assert drivers[0][2:6] == ["0", reference, "0", "1"], (name, drivers[0])


def test_deck_prints_every_ratio():
    with open(DECK) as handle:
        text = handle.read()
    printed = set()
    for line in re.findall(r"^print\s+(.*)$", text, re.MULTILINE):
        printed |= set(line.split())
    assert printed == set(mirror_ratio.expected_ratios())


# Ratio figures

TWO = {"a_out_ratio": ("a", 3.0), "b_out_ratio": ("b", 1.0)}


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_just_past_the_limit():
    over = mirror_ratio.figures(log(a_out_ratio=3 * 1.00501, b_out_ratio=1.0), TWO)
    under = mirror_ratio.figures(log(a_out_ratio=3 * 1.00499, b_out_ratio=1.0), TWO)
    assert over["ratio_error_pct"] > LIMIT_PCT
    assert under["ratio_error_pct"] < LIMIT_PCT
    low = mirror_ratio.figures(log(a_out_ratio=3 * 0.99499, b_out_ratio=1.0), TWO)
    assert low["ratio_error_pct"] > LIMIT_PCT


@pytest.mark.parametrize("a, b, cell", [(1.004, 1.002, "a"), (1.002, 1.004, "b")])
def test_worst_in_both_orders(a, b, cell):
    found = mirror_ratio.figures(log(a_out_ratio=3 * a, b_out_ratio=b), TWO)
    assert found["ratio_error_pct"] == pytest.approx(0.4)
    assert found[f"{cell}_error_pct"] == pytest.approx(0.4)
    assert min(found["a_error_pct"], found["b_error_pct"]) == pytest.approx(0.2)


def test_worst_output_of_one_cell():
    expected = {"c_out1_ratio": ("c", 9.0), "c_out2_ratio": ("c", 9.0)}
    for first, second in ((9 * 0.997, 9 * 1.001), (9 * 1.001, 9 * 0.997)):
        found = mirror_ratio.figures(log(c_out1_ratio=first, c_out2_ratio=second), expected)
        assert found["c_error_pct"] == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    log(a_out_ratio=3.0),
    log(a_out_ratio=3.0, b_out_ratio="nan"),
    log(a_out_ratio=3.0, b_out_ratio="1.0e-0x"),
    log(a_out_ratio=3.0, b_out_ratio=1.0) + "b_out_ratio = 1.1\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(measure.MeasureError):
        mirror_ratio.figures(text, TWO)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def full_log(scale=1.0, drop=None):
    lines = []
    for figure, (_, ratio) in mirror_ratio.expected_ratios().items():
        if figure != drop:
            lines.append(f"{figure} = {ratio * scale:.6e}")
    return "\n".join(lines) + "\n"


def test_post_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(full_log(1.001))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = measure.parse_figures(result.stdout, ["ratio_error_pct"] + [f"{name}_error_pct" for name in mirror.SIZES])
    assert found["ratio_error_pct"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("text", [full_log(drop="mirror_p_x3_out_ratio"),
                                  full_log().replace("mirror_n_out_ratio = ", "mirror_n_out_ratio = x"),
                                  None])
def test_post_script_fails_without_a_figure(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# Hand calculation: a 1:3 nmos mirror on its schematic at tt. Every unit is alike and sees the
# same V_GS and V_DS, so I_OUT = 3 I_IN = 150 uA. Within 5 % catches a factor of 2.

def test_schematic_ratio_at_tt(tmp_path):
    ngspice = ngspice_models(tmp_path)
    models = os.path.join(ngspice, "models", "cornerMOSlv.lib")
    if not os.path.isfile(models):
        pytest.fail(f"{models} is missing")

    # write the deck beside the kit's .spiceinit
    spec = mirror.spec("mirror_n_x3", **mirror.SIZES["mirror_n_x3"])
    assert spec.ratio("OUT") == 3
    deck = [
        "* mirror_n_x3 schematic at tt",
        f".lib {models} mos_tt",
        views.spice(mirror.circuit(spec), "tests/test_mirror.py"),
        "Vdd vdd 0 1.2",
        f"Iref vdd feed {spec.current}",
        "Vin feed in 0",
        "Ehold copy 0 in 0 1",
        "Vout copy out 0",
        "Xdut in out 0 mirror_n_x3",
        ".control",
        "set num_threads=1",
        "op",
        "let ratio = i(Vout) / i(Vin)",
        "let output = i(Vout)",
        "print ratio output",
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")

    # run on one thread
    print("running ngspice on the mirror_n_x3 schematic")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), text
    found = measure.parse_figures(text, ["ratio", "output"])
    assert found["ratio"] == pytest.approx(3.0, rel=0.05), text
    assert found["output"] == pytest.approx(150e-6, rel=0.05), text


# Correlator mirrors: an hv nmos mirror with two odd groups, seven outputs, and outputs far apart

CORRELATOR = {
    "ibias": {"pcell": "nmosHV", "w": "4u", "l": "0.5u", "reference": 1, "outputs": [4, 4, 1]},
    "pgate": {"pcell": "pmosHV", "w": "5u", "l": "0.5u", "reference": 4, "outputs": [16, 4, 4, 4, 4, 8, 16]},
    "ngate_2u": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 3, "outputs": [120, 18]},
    "ngate_6u": {"pcell": "nmos", "w": "6u", "l": "1u", "reference": 1, "outputs": [40, 6]},
}


def test_hv_nmos_at_its_shortest_channel():
    spec = mirror.spec("hv", pcell="nmosHV", l="0.45u")
    assert spec.rail == "VSS"
    assert mirror.RINGS["nmosHV"] == "substrate_ring"
    lines = [line.split() for line in views.spice(mirror.circuit(spec), "tests/test_mirror.py").splitlines()
             if line.startswith("X")]
    assert all(fields[4] == "VSS" and fields[5] == "sg13_hv_nmos" for fields in lines)


def test_two_odd_groups_pair_about_the_centre():
    spec = mirror.spec("ibias", **CORRELATOR["ibias"])
    print("ibias order:", " ".join(spec.order))
    assert spec.order == "X OUT1 OUT2 OUT2 OUT1 IN OUT3 OUT1 OUT2 OUT2 OUT1 X".split()
    assert spec.offsets() == {"IN": -0.5, "OUT1": 0.0, "OUT2": 0.0, "OUT3": 0.5}


def test_two_odd_groups_either_way_round():
    spec = mirror.spec("odd", reference=4, outputs=[3, 1])
    offsets = spec.offsets()
    print("offsets:", offsets)
    assert offsets["IN"] == 0.0
    assert offsets["OUT1"] == pytest.approx(-0.5 / 3)
    assert offsets["OUT2"] == pytest.approx(0.5)


def test_explicit_order_kept():
    order = ["X", "OUT1", "IN", "OUT2", "X"]
    spec = mirror.spec("given", reference=1, outputs=[1, 1], order=order)
    assert spec.order == order
    assert spec.offsets() == {"OUT1": -1.0, "IN": 0.0, "OUT2": 1.0}


@pytest.mark.parametrize("name", sorted(CORRELATOR))
def test_correlator_specs(name):
    spec = mirror.spec(name, **CORRELATOR[name])
    offsets = spec.offsets()
    odd = [port for port, count in spec.groups.items() if count % 2]
    assert all(offsets[port] == 0.0 for port in spec.groups if port not in odd or len(odd) == 1), offsets
    assert len(spec.order) == sum(spec.groups.values()) + 2


DRIVER = """\
import json
import sys

sys.path.insert(0, root)
from gusset import device, draw
from gusset.primitives import mirror

result = {}
for name, sizes in json.load(open(specs)).items():
    layout = device.new_layout()
    spec = mirror.spec(name, **sizes)
    made = mirror.draw(layout, device.Library(layout), spec)
    centre = made.centre()
    units = [instance.dbbox() for instance in made.cell.each_inst() if instance.cell.is_pcell_variant()]
    pitch = sorted(box.left for box in units)
    result[name] = {
        "centre": [centre.x, centre.y],
        "centroids": {group: [point.x, point.y] for group, point in made.centroids().items()},
        "pitch": pitch[1] - pitch[0],
        "ring": {"net": made.rings[0].net, "kind": made.rings[0].kind,
                 "inside": all(box.inside(made.rings[0].inner) for box in units)},
        "labels": sorted(label["text"] for label in draw.pin_labels(made.cell)),
        "size": [made.cell.dbbox().width(), made.cell.dbbox().height()],
    }
    print("drew", name, "%.2f x %.2f um" % tuple(result[name]["size"]))
json.dump(result, open(out, "w"), indent=1)
"""


@pytest.fixture(scope="module")
def correlator_drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("correlator_mirrors")
    (folder / "specs.json").write_text(json.dumps(CORRELATOR))
    (folder / "driver.py").write_text(DRIVER)
    klayout(folder, str(folder / "driver.py"), root=ROOT, specs=folder / "specs.json", out=folder / "drawn.json")
    return json.loads((folder / "drawn.json").read_text())


@pytest.mark.parametrize("name", sorted(CORRELATOR))
def test_correlator_mirror_drawn(correlator_drawn, name):
    cell = correlator_drawn[name]
    spec = mirror.spec(name, **CORRELATOR[name])
    print(f"{name}: {cell['size'][0]:.2f} x {cell['size'][1]:.2f} um, pitch {cell['pitch']:.3f} um")
    assert cell["labels"] == sorted(spec.ports)
    assert cell["ring"] == {"net": spec.rail, "kind": "nwell" if spec.pcell == "pmosHV" else "substrate",
                            "inside": True}
    centre_x, centre_y = cell["centre"]
    for group, (x, y) in cell["centroids"].items():
        expected = centre_x + spec.offsets()[group] * cell["pitch"]
        assert abs(x - expected) <= tech.DBU, (group, x, expected)
        assert abs(y - centre_y) <= tech.DBU, (group, y, centre_y)
