"""Straps, landings, explicit orders and joined buses of the HBT rows"""

import json

import klayout.db as db
import pytest

from tools import ROOT, klayout

from gusset import draw, route, tech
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


# Explicit orders

CLAMP_CURRENT = 0.45e-3


def clamps(**changed):
    """Two single units cross-coupled, each net on both sides of the row."""
    fields = {
        "name": "clamps",
        "devices": {"QCLP": {"C": "XP", "B": "XP", "E": "XN"}, "QCLN": {"C": "XN", "B": "XN", "E": "XP"}},
        "units": {"QCLP": 1, "QCLN": 1},
        "currents": {"XP": CLAMP_CURRENT, "XN": CLAMP_CURRENT, "VSS": 0.0},
        "top": ["XP", "XN"],
        "bottom": ["XP", "XN"],
        "ports": ["VSS", "XN", "XP"],
        "order": ["X", "QCLP", "QCLN", "X"],
    }
    fields.update(changed)
    return fields


def replicas():
    """Three diodes, one with its emitter on the bulk, so three nets on both sides and a shield."""
    return {
        "name": "replicas",
        "devices": {"QTREPLICA": {"C": "BIASD", "B": "BIASD", "E": "BIASR"},
                    "QRREPLICA": {"C": "BIASR", "B": "BIASR", "E": "BIASF"},
                    "QB2": {"C": "VB2D", "B": "VB2D", "E": "VSS"}},
        "units": {"QTREPLICA": 1, "QRREPLICA": 1, "QB2": 1},
        "currents": {"BIASD": 0.2e-3, "BIASR": 0.2e-3, "BIASF": 0.2e-3, "VB2D": 50e-6, "VSS": 50e-6},
        "top": ["BIASD", "BIASR", "VB2D"],
        "bottom": ["BIASD", "BIASR", "VB2D", "BIASF", "VSS"],
        "ports": ["BIASD", "BIASF", "BIASR", "VB2D", "VSS"],
        "order": ["X", "QTREPLICA", "QRREPLICA", "QB2", "X"],
    }


def test_explicit_order_places_two_single_units():
    spec = hbt_row.RowSpec(**clamps())
    print("clamp order:", " ".join(spec.order))
    assert spec.order == ["X", "QCLP", "QCLN", "X"]
    assert spec.joined() == ["XP", "XN"]
    circuit = hbt_row.circuit(spec)
    assert [instance.name for instance in circuit.instances] == ["D1", "QCLP_1", "QCLN_1", "D2"]


def test_common_centroid_refuses_two_single_units():
    with pytest.raises(hbt_row.RowError, match="odd unit counts"):
        hbt_row.RowSpec(**clamps(order=[]))


def test_bulk_on_both_sides_needs_no_riser():
    spec = hbt_row.RowSpec(**replicas())
    assert spec.joined() == ["BIASD", "BIASR", "VB2D"]
    spec = hbt_row.RowSpec(**clamps(top=["XP", "XN", "VSS"], bottom=["XP", "XN", "VSS"]))
    assert spec.joined() == ["XP", "XN"]


BAD_ROWS = {
    "one_unit_short": ({"order": ["X", "QCLP", "X"]}, ("0 units of QCLN", "not 1")),
    "one_unit_over": ({"order": ["X", "QCLP", "QCLN", "QCLN", "X"]}, ("2 units of QCLN", "not 1")),
    "unknown_device": ({"order": ["X", "QCLP", "QCLX", "X"]}, ("'QCLX'",)),
    "inner_dummy": ({"order": ["QCLP", "X", "QCLN"]}, ("slot 1", "ends")),
    "garbled_slot": ({"order": ["X", "QCLP", 7, "QCLN"]}, ("7",)),
    "order_as_text": ({"order": "X QCLP QCLN X"}, ("not a list",)),
    "units_not_devices": ({"units": {"QCLP": 1, "QCLN": 1, "QEXTRA": 1}}, ("QEXTRA", "same devices")),
    "collector_not_above": ({"top": ["XN"]}, ("C of QCLP", "XP", "top")),
    "emitter_not_below": ({"bottom": ["XP"]}, ("XN", "bottom")),
    "twice_in_top": ({"top": ["XP", "XN", "XP"]}, ("XP listed twice", "top")),
    "bus_without_current": ({"currents": {"XP": CLAMP_CURRENT, "VSS": 0.0}}, ("without a current", "XN")),
}


@pytest.mark.parametrize("case", sorted(BAD_ROWS))
def test_bad_row(case):
    changed, words = BAD_ROWS[case]
    with pytest.raises(hbt_row.RowError) as caught:
        hbt_row.RowSpec(**clamps(**changed))
    print(caught.value)
    assert isinstance(caught.value, ValueError)
    for word in words:
        assert word in str(caught.value)


# Pads that grow to hold their cuts

ONE_CUT = tech.CUT_LIMITS["Via3"] / tech.CURRENT_MARGIN * 1e-3


@pytest.mark.parametrize("current, width", [(ONE_CUT, 0.38), (ONE_CUT * 1.001, 0.70)])
def test_riser_at_and_past_one_cut(current, width):
    # two cuts side by side need 2 x 0.19 + 0.22 + 2 x 0.05 um
    found = hbt_row.riser_width(current, 0.38)
    print(f"riser at {current * 1e3:.4f} mA: {found} um")
    assert found == pytest.approx(width)


def test_riser_that_cannot_hold_its_cuts():
    with pytest.raises(hbt_row.RowError, match="do not fit"):
        hbt_row.fitted_width("Via3", 0.38, 0.10, 1e-4)


@pytest.mark.parametrize("current", [float("nan"), -1e-3, None])
def test_garbled_riser_current_fails(current):
    with pytest.raises(tech.TechError):
        hbt_row.riser_width(current, 0.38)


def test_collector_landing_grows_for_its_cuts():
    # 0.45 mA needs a 0.675 um strap and two cuts, which a pad of the strap's width cannot hold
    spans = hbt_row.strap_spans(PITCH)
    pin = db.DBox(-0.925, 1.01, 0.925, 1.25)
    bus = db.DBox(-10.0, 4.28, 10.0, 4.66)
    layout, cell = new_cell()
    hbt_row._strap_to_bus(cell, "C", "C", pin, 0.0, spans, bus, CLAMP_CURRENT)
    print(f"collector at {CLAMP_CURRENT * 1e3} mA: {count(cell, 'Via1.drawing')} Via1, "
          f"{count(cell, 'Via2.drawing')} Via2")
    assert count(cell, "Via1.drawing") == count(cell, "Via2.drawing") == 2


# Drawn rows with joined buses

DRIVER = """\
import json
import sys

sys.path.insert(0, root)
from gusset import device
from gusset.primitives import hbt_row


def corners(box):
    return [box.left, box.bottom, box.right, box.top]


result = {}
for name, fields in json.load(open(specs)).items():
    layout = device.new_layout()
    drawn = hbt_row.draw(layout, device.Library(layout), hbt_row.RowSpec(**fields))
    layout.write(name + ".gds")
    units = [instance.dbbox() for instance in drawn.cell.each_inst() if instance.cell.name.startswith("npn13G2")]
    result[name] = {
        "buses": {net: corners(bus) for net, bus in drawn.buses.items()},
        "lower": {net: corners(bus) for net, bus in drawn.lower.items()},
        "risers": {net: corners(riser) for net, riser in drawn.risers.items()},
        "hole": corners(drawn.ring.inner),
        "units": [corners(unit) for unit in units],
        "size": [drawn.cell.dbbox().width(), drawn.cell.dbbox().height()],
    }
    print("drew", name, "%.2f x %.2f um" % tuple(result[name]["size"]))
json.dump(result, open(out, "w"), indent=1)
"""


@pytest.fixture(scope="module")
def joined(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbt_rows")
    specs = {"clamps": clamps(), "replicas": replicas(),
             "shielded": clamps(name="shielded", top=["XP", "XN", "VSS"], bottom=["XP", "XN", "VSS"])}
    (folder / "specs.json").write_text(json.dumps(specs))
    (folder / "driver.py").write_text(DRIVER)
    klayout(folder, str(folder / "driver.py"), root=ROOT, specs=folder / "specs.json", out=folder / "rows.json")
    drawn = json.loads((folder / "rows.json").read_text())
    return folder, specs, drawn


def read_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def bus_nets(cell, buses):
    """The extracted net under the middle of each bus, by its cluster id."""
    l2n, metals = route._extract(cell)
    found = {}
    for key, (left, bottom, right, top) in buses.items():
        net = l2n.probe_net(metals[hbt_row.BUS_METAL], db.DPoint((left + right) / 2, (bottom + top) / 2))
        assert net is not None, key
        found[key] = net.cluster_id
    return found


def every_bus(drawn):
    buses = {("upper", net): bus for net, bus in drawn["buses"].items()}
    buses.update({("lower", net): bus for net, bus in drawn["lower"].items()})
    return buses


@pytest.mark.parametrize("name", ["clamps", "replicas", "shielded"])
def test_joined_buses_are_one_net(joined, name):
    folder, specs, rows = joined
    drawn = rows[name]
    layout, cell = read_cell(folder / f"{name}.gds")
    nets = bus_nets(cell, every_bus(drawn))
    print(f"{name}: {drawn['size'][0]:.2f} x {drawn['size'][1]:.2f} um, nets {nets}")
    spec = hbt_row.RowSpec(**specs[name])
    both = [net for net in spec.top if net in spec.bottom]
    assert sorted(drawn["lower"]) == sorted(both)
    for net in both:
        assert nets["upper", net] == nets["lower", net], net
    names = sorted({net for _, net in nets})
    ids = {net: nets.get(("upper", net), nets.get(("lower", net))) for net in names}
    assert len(set(ids.values())) == len(names), ids


def test_joined_buses_part_without_their_riser(joined):
    folder, specs, rows = joined
    drawn = rows["clamps"]
    layout, cell = read_cell(folder / "clamps.gds")
    index = layout.find_layer(*tech.layer(f"{hbt_row.RISER_METAL}.drawing"))
    cell.shapes(index).clear()
    nets = bus_nets(cell, every_bus(drawn))
    for net in ("XP", "XN"):
        assert nets["upper", net] != nets["lower", net], net


@pytest.mark.parametrize("name", ["clamps", "replicas", "shielded"])
def test_risers_outside_the_units_inside_the_ring(joined, name):
    folder, specs, rows = joined
    drawn = rows[name]
    spec = hbt_row.RowSpec(**specs[name])
    first = min(unit[0] for unit in drawn["units"])
    last = max(unit[2] for unit in drawn["units"])
    hole = db.DBox(*drawn["hole"])
    assert sorted(drawn["risers"]) == sorted(spec.joined())
    for index, net in enumerate(spec.joined()):
        riser = db.DBox(*drawn["risers"][net])
        print(f"{name} {net}: riser {riser}")
        assert riser.right < first if index % 2 == 0 else riser.left > last, net
        assert hole.contains(riser.p1) and hole.contains(riser.p2), net
        assert riser.width() >= tech.wire_width(hbt_row.RISER_METAL, spec.currents[net]) - 1e-9
        assert riser.bottom == pytest.approx(drawn["lower"][net][1])
        assert riser.top == pytest.approx(drawn["buses"][net][3])


@pytest.mark.parametrize("name", ["clamps", "replicas", "shielded"])
def test_one_pin_a_net_on_the_upper_bus(joined, name):
    folder, specs, rows = joined
    drawn = rows[name]
    spec = hbt_row.RowSpec(**specs[name])
    layout, cell = read_cell(folder / f"{name}.gds")
    labels = draw.pin_labels(cell)
    texts = sorted(label["text"] for label in labels)
    assert texts == sorted(spec.ports), texts
    for label in labels:
        if label["text"] == spec.bulk:
            continue
        assert label["metal"] == hbt_row.BUS_METAL
        assert len(label["pin"]) == 1
        pin, bus = label["pin"][0], db.DBox(*drawn["buses"][label["text"]]).enlarged(1e-6, 1e-6)
        assert bus.contains(pin.p1) and bus.contains(pin.p2), label["text"]
