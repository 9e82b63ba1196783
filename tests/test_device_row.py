"""Rows of unmatched devices"""

import json
import os
import textwrap

import klayout.db as db
import pytest

from tools import klayout

from gusset import tech, views
from gusset.draw import add, pad_size
from gusset.primitives import device_row, guard_ring
from gusset.primitives.device_row import Device, RowError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# one cut of Via1 carries 0.4 mA, less the margin of 1.5
ONE_CUT = tech.CUT_LIMITS["Via1"] / tech.CURRENT_MARGIN * 1e-3


def mos(name, pcell, w, l, ng, d, g, s):
    params = {"w": w, "l": l}
    if ng:
        params["ng"] = ng
    return Device(name, pcell, params, {"D": d, "G": g, "S": s})


def resistor(name, w, l, plus, minus, b=None):
    params = {"w": w, "l": l}
    if b is not None:
        params["b"] = b
    return Device(name, "rppd", params, {"PLUS": plus, "MINUS": minus})


# Every size of the correlator's unmatched devices, one row a kind
ROWS = {
    "row_nmos": {"devices": [
        mos("MWSP", "nmos", "1u", "0.13u", "1", "A", "WIN", "B"),
        mos("MSHR", "nmos", "12u", "0.13u", "2", "B", "SHARE", "C"),
        mos("MLOG", "nmos", "2u", "0.13u", None, "LOGIC", "A", "VSS"),
        mos("MBIAS", "nmos", "0.3u", "2u", None, "C", "BIAS", "VSS"),
        mos("MCAP", "nmos", "100u", "10u", "10", "VSS", "NGATE", "VSS"),
    ], "currents": {"A": 50e-6, "B": 1e-3, "C": 20e-6, "WIN": 0, "SHARE": 0, "LOGIC": 10e-6, "BIAS": 0,
                    "NGATE": 0, "VSS": 1.2e-3}},
    "row_nmoshv": {"devices": [
        mos("MXR", "nmosHV", "16u", "0.5u", "4", "X", "XRST", "VSS"),
        mos("MCL1", "nmosHV", "8u", "0.45u", "2", "VDD", "VSS", "VSS"),
        mos("MCL2", "nmosHV", "10u", "0.45u", "2", "X", "VDD", "OUT"),
    ], "currents": {"X": 0.5e-3, "XRST": 0, "VDD": 2e-3, "OUT": 0.3e-3, "VSS": 2.5e-3}},
    "row_pmos": {"body": "CMTA", "ring": "nwell", "devices": [
        mos("MCM1", "pmos", "6u", "0.3u", "1", "OUTP", "CMFB", "CMTA"),
        mos("MCM2", "pmos", "6u", "0.3u", "1", "OUTN", "CMFB", "CMTA"),
        mos("MG", "pmos", "1u", "0.13u", None, "CMFB", "OUTP", "CMTA"),
    ], "currents": {"OUTP": 100e-6, "OUTN": 100e-6, "CMFB": 10e-6, "CMTA": 210e-6}},
    "row_pmos_int": {"body": "INT", "ring": "nwell", "devices": [
        mos("MI", "pmos", "1u", "0.13u", None, "Y", "Z", "INT"),
    ], "currents": {"Y": 5e-6, "Z": 0, "INT": 5e-6}},
    "row_pmoshv": {"body": "VDD", "ring": "nwell", "devices": [
        mos("MT", "pmosHV", "20u", "0.45u", "4", "TAIL", "PB", "VDD"),
        mos("MR", "pmosHV", "10u", "0.45u", "2", "REP", "PB", "VDD"),
    ], "currents": {"TAIL": 1e-3, "PB": 0, "REP": 0.5e-3, "VDD": 1.5e-3}},
    "row_rppd": {"devices": [
        resistor("R1", "0.5u", "6u", "N1", "N2", "0"),
        resistor("R2", "2u", "0.75u", "N2", "N3"),
        resistor("R3", "1u", "0.9u", "N3", "N4"),
        resistor("R4", "1u", "5.7u", "N4", "N5"),
        resistor("R5", "2u", "3.6u", "N5", "VSS"),
        resistor("R6", "0.5u", "18u", "BIAS", "N6"),
        resistor("R7", "2u", "1.44u", "N6", "N7"),
        resistor("R8", "1u", "16.6u", "N7", "VSS"),
    ], "currents": {"N1": 50e-6, "N2": 50e-6, "N3": 50e-6, "N4": 50e-6, "N5": 50e-6, "BIAS": 20e-6,
                    "N6": 20e-6, "N7": 20e-6, "VSS": 70e-6}},
    # a body that no terminal reaches, so it needs no current
    "row_pmos_tied": {"body": "VDD", "ring": "nwell", "devices": [
        mos("MS", "pmos", "1u", "0.13u", None, "Y", "Z", "SRC"),
    ], "currents": {"Y": 5e-6, "Z": 0, "SRC": 5e-6}},
    # a few milliamperes on every kind, and a gate on a supply
    "row_heavy": {"devices": [
        mos("MH1", "nmos", "12u", "0.13u", "2", "OUT", "VDD", "VSS"),
        mos("MH2", "nmosHV", "16u", "0.5u", "4", "OUT", "IN", "VSS"),
        resistor("RH", "2u", "1.44u", "OUT", "VDD"),
    ], "currents": {"OUT": 3e-3, "VDD": 3e-3, "IN": 0, "VSS": 6e-3}},
}


def row(name):
    return device_row.spec(name, **ROWS[name])


def switch(**changes):
    """One nmos switch, its fields replaced by changes."""
    fields = {"name": "M1", "pcell": "nmos", "params": {"w": "1u", "l": "0.13u", "ng": "1"},
              "pins": {"D": "A", "G": "WIN", "S": "B"}}
    fields.update(changes)
    return Device(**fields)


SWITCH_CURRENTS = {"A": 50e-6, "B": 50e-6, "WIN": 0.0}


# Spec

@pytest.mark.parametrize("name", sorted(ROWS))
def test_correlator_sizes_pass(name):
    spec = row(name)
    print(f"{name}: {len(spec.devices)} devices, nets {' '.join(spec.nets)}")
    assert spec.nets[-1] == spec.body
    assert len(spec.nets) == len(set(spec.nets))


def test_bulk_equal_to_the_body_passes():
    device = switch(pins={"D": "A", "G": "WIN", "S": "B", "bulk": "VSS"})
    spec = device_row.spec("row", [device], currents=SWITCH_CURRENTS)
    assert spec.currents["VSS"] == 0.0


BAD = {
    "unknown_pcell": ({"devices": [switch(pcell="inductor9")]}, ("M1", "unknown PCell", "inductor9")),
    "hbt": ({"devices": [switch(pcell="npn13G2")]}, ("unknown PCell", "npn13G2")),
    "pmos_in_substrate": ({"devices": [switch(pcell="pmos")]}, ("M1", "pmos", "substrate")),
    "nmos_in_nwell": ({"ring": "nwell", "body": "VDD"}, ("M1", "nmos", "nwell")),
    "rppd_in_nwell": ({"ring": "nwell", "body": "VDD",
                       "devices": [resistor("R1", "1u", "2u", "A", "B")]}, ("R1", "rppd", "nwell")),
    "unknown_ring": ({"ring": "pwell"}, ("unknown ring", "pwell")),
    "other_bulk": ({"devices": [switch(pins={"D": "A", "G": "WIN", "S": "B", "bulk": "SUB"})]},
                   ("M1", "bulk SUB", "VSS")),
    "twice": ({"devices": [switch(), switch(pins={"D": "B", "G": "WIN", "S": "A"})]}, ("M1", "twice")),
    "no_gate": ({"devices": [switch(pins={"D": "A", "S": "B"})]}, ("M1", "terminal G")),
    "unknown_terminal": ({"devices": [switch(pins={"D": "A", "G": "WIN", "S": "B", "B": "VSS"})]},
                         ("M1", "no terminal 'B'")),
    "short_channel": ({"devices": [switch(params={"w": "1u", "l": "0.125u"})]}, ("M1", "l = 0.125u", "0.13")),
    "short_hv_channel": ({"devices": [switch(pcell="nmosHV", params={"w": "1u", "l": "0.445u"})]},
                         ("l = 0.445u", "0.45")),
    "short_pmos_hv": ({"ring": "nwell", "body": "VDD",
                       "devices": [switch(pcell="pmosHV", params={"w": "1u", "l": "0.395u"})]},
                      ("l = 0.395u", "0.4")),
    "narrow_finger": ({"devices": [switch(params={"w": "0.59u", "l": "0.13u", "ng": "2"})]},
                      ("M1", "0.295 um", "0.3")),
    "trap_finger": ({"devices": [switch(params={"w": "0.295u", "l": "0.13u"})]}, ("M1", "0.295 um")),
    "narrow_rppd": ({"devices": [resistor("R1", "0.495u", "2u", "A", "B")]}, ("R1", "w = 0.495u", "0.5")),
    "short_rppd": ({"devices": [resistor("R1", "1u", "0.495u", "A", "B")]}, ("R1", "l = 0.495u", "0.5")),
    "bent_rppd": ({"devices": [resistor("R1", "1u", "2u", "A", "B", b="1")]}, ("R1", "b = 1", "straight")),
    "off_grid": ({"devices": [switch(params={"w": "1.001u", "l": "0.13u"})]}, ("w = 1.001u", "grid")),
    "garbled_width": ({"devices": [switch(params={"w": "wide", "l": "0.13u"})]}, ("M1", "wide")),
    "float_length": ({"devices": [switch(params={"w": "1u", "l": 0.13e-6})]}, ("M1", "l", "string")),
    "garbled_fingers": ({"devices": [switch(params={"w": "1u", "l": "0.13u", "ng": "2.5"})]},
                        ("M1", "ng", "2.5")),
    "no_fingers": ({"devices": [switch(params={"w": "1u", "l": "0.13u", "ng": "0"})]}, ("M1", "ng = 0")),
    "no_length": ({"devices": [switch(params={"w": "1u"})]}, ("M1", "needs l")),
    "unknown_parameter": ({"devices": [switch(params={"w": "1u", "l": "0.13u", "m": "2"})]},
                          ("M1", "'m'")),
    "params_not_dict": ({"devices": [switch(params=["1u", "0.13u"])]}, ("M1", "params")),
    "pins_not_dict": ({"devices": [switch(pins="A WIN B")]}, ("M1", "pins")),
    "blank_net": ({"devices": [switch(pins={"D": "", "G": "WIN", "S": "B"})]}, ("M1 D net",)),
    "spaced_net": ({"devices": [switch(pins={"D": "A 1", "G": "WIN", "S": "B"})]}, ("M1 D net",)),
    "spaced_name": ({"devices": [switch(name="M 1")]}, ("device name",)),
    "not_a_device": ({"devices": [{"name": "M1"}]}, ("not a Device",)),
    "no_devices": ({"devices": []}, ("devices",)),
    "devices_none": ({"devices": None}, ("devices",)),
    "blank_body": ({"body": ""}, ("body",)),
    "currents_none": ({"currents": None}, ("no current for net A",)),
    "missing_current": ({"currents": {"A": 50e-6, "B": 50e-6}}, ("no current for net WIN",)),
    "missing_body_current": ({"devices": [switch(pins={"D": "A", "G": "WIN", "S": "VSS"})],
                              "currents": {"A": 50e-6, "WIN": 0.0}}, ("no current for net VSS",)),
    "unknown_net": ({"currents": {**SWITCH_CURRENTS, "AA": 1e-6}}, ("AA", "no device")),
    "negative_current": ({"currents": {**SWITCH_CURRENTS, "A": -1e-6}}, ("net A", "-1e-06")),
    "nan_current": ({"currents": {**SWITCH_CURRENTS, "A": float("nan")}}, ("net A", "nan")),
    "text_current": ({"currents": {**SWITCH_CURRENTS, "A": "50u"}}, ("net A", "'50u'")),
    "boolean_current": ({"currents": {**SWITCH_CURRENTS, "A": True}}, ("net A", "True")),
    "currents_list": ({"currents": [50e-6]}, ("currents",)),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input(case):
    arguments = {"devices": [switch()], "currents": SWITCH_CURRENTS}
    changes, words = BAD[case]
    arguments.update(changes)
    with pytest.raises(RowError) as caught:
        device_row.spec("bad_row", **arguments)
    print(f"{case}: {caught.value}")
    assert isinstance(caught.value, ValueError)
    for word in words:
        assert word in str(caught.value), str(caught.value)


@pytest.mark.parametrize("name", ["", None, 3])
def test_bad_cell_name(name):
    with pytest.raises(RowError, match="cell name"):
        device_row.spec(name, [switch()], currents=SWITCH_CURRENTS)


@pytest.mark.parametrize("factor, fails", [(1.0, False), (1.001, True)])
def test_drain_strip_at_and_past_its_cut(factor, fails):
    # a 0.3 um finger holds one Via1 cut on its drain strip
    device = switch(params={"w": "0.3u", "l": "2u"})
    currents = dict(SWITCH_CURRENTS, A=ONE_CUT * factor)
    if fails:
        with pytest.raises(RowError, match="2 Via1 cuts"):
            device_row.spec("row", [device], currents=currents)
    else:
        device_row.spec("row", [device], currents=currents)


def test_drain_share_split_over_strips():
    # two drain strips of a four-finger device take half the current each
    device = switch(params={"w": "1.2u", "l": "0.13u", "ng": "4"})
    device_row.spec("row", [device], currents=dict(SWITCH_CURRENTS, A=2 * ONE_CUT))
    with pytest.raises(RowError, match="2 Via1 cuts"):
        device_row.spec("row", [device], currents=dict(SWITCH_CURRENTS, A=2 * ONE_CUT * 1.001))


# Circuit

@pytest.mark.parametrize("name", sorted(ROWS))
def test_circuit_one_instance_a_device(name):
    spec = row(name)
    circuit = device_row.circuit(spec)
    assert [instance.name for instance in circuit.instances] == [item.name for item in spec.devices]
    for instance, item in zip(circuit.instances, spec.devices):
        assert instance.pcell == item.pcell
        assert instance.params == item.params
        assert instance.pins == {**item.pins, "bulk": spec.body}
    nets = {net for item in spec.devices for net in item.pins.values()} | {spec.body}
    assert sorted(circuit.ports) == sorted(nets)
    assert circuit.bulk == spec.body
    text = views.spice(circuit, "tests/test_device_row.py")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert all(spec.body in fields for fields in lines)


def test_pmos_body_is_a_signal_net():
    circuit = device_row.circuit(row("row_pmos"))
    lines = [line.split() for line in views.spice(circuit, "x").splitlines() if line.startswith("X")]
    assert all(fields[4] == "CMTA" and fields[5] == "sg13_lv_pmos" for fields in lines)
    assert "CMTA" in circuit.ports


# Tracks

def test_overlapping_spans_take_different_rows():
    rows = device_row.assign_tracks({"A": (0.0, 2.0), "B": (1.0, 3.0)})
    assert rows["A"] != rows["B"]


def test_touching_and_disjoint_spans_share_a_row():
    rows = device_row.assign_tracks({"A": (0.0, 2.0), "B": (2.0, 3.0), "C": (5.0, 6.0)})
    assert rows == {"A": 0, "B": 0, "C": 0}


def test_overlap_by_one_grid_step():
    rows = device_row.assign_tracks({"A": (0.0, 2.005), "B": (2.0, 3.0)})
    assert rows == {"A": 0, "B": 1}


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_unequal_spans_either_order(first, second):
    # a long span over two short ones takes a row, and the short ones share the other
    rows = device_row.assign_tracks({first: (0.0, 10.0), second: (1.0, 2.0), "C": (3.0, 4.0)})
    print(f"{first} long, {second} short: {rows}")
    assert rows[first] != rows[second]
    assert rows[second] == rows["C"]
    assert max(rows.values()) == 1


@pytest.mark.parametrize("spans", [{"A": (1.0, 2.0), "B": (0.0, 5.0)}, {"A": (0.0, 5.0), "B": (1.0, 2.0)}])
def test_nested_spans_either_way(spans):
    rows = device_row.assign_tracks(spans)
    assert sorted(rows.values()) == [0, 1]


def test_left_edge_needs_no_more_rows_than_the_deepest_overlap():
    spans = {"A": (0, 3), "B": (1, 4), "C": (3, 6), "D": (4, 7), "E": (6, 9)}
    rows = device_row.assign_tracks(spans)
    assert max(rows.values()) + 1 == 2
    for net, row_index in rows.items():
        for other, other_row in rows.items():
            if net < other and row_index == other_row:
                (a, b), (c, d) = spans[net], spans[other]
                assert b <= c or d <= a, (net, other)


def test_backward_span_is_refused():
    with pytest.raises(RowError, match="backwards"):
        device_row.assign_tracks({"A": (2.0, 1.0)})


def test_track_and_stub_hold_a_via_from_above():
    assert device_row.track_height(0.0) >= pad_size("Via3")
    assert device_row.stub_width(0.0) >= pad_size("Via2")
    # 2 mA needs two 0.4 mA cuts with the margin of 1.5, and 1.5 um of Metal3
    assert tech.cut_count("Via2", 2e-3) == 8
    assert device_row.track_height(2e-3) >= max(pad_size("Via2", 8), tech.wire_width("Metal3", 2e-3))


# Connectivity check on drawn shapes, without PCells

def connected_row():
    """Two tracks, each under a terminal of one switch, and the source on the ring."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("row")
    ring = guard_ring.substrate_ring(cell, db.DBox(0, 0, 10, 6), "VSS")
    tracks = {"A": db.DBox(1, 1, 9, 1.5), "WIN": db.DBox(1, 2.5, 9, 3)}
    for track in tracks.values():
        add(cell, "Metal3.drawing", track)
    spec = device_row.spec("row", [switch(pins={"D": "A", "G": "WIN", "S": "VSS"})],
                           currents={"A": 1e-6, "WIN": 0.0, "VSS": 1e-6})
    pins = {net: ("Metal3", track) for net, track in tracks.items()}
    pins["VSS"] = ("Metal1", ring.side("left"))
    terminals = {"M1": {"D": [("Metal3", db.DBox(2, 1, 3, 1.5))], "G": [("Metal3", db.DBox(2, 2.5, 3, 3))],
                        "S": [("Metal1", ring.side("bottom"))]}}
    made = device_row.DrawnRow(cell, pins=pins, rings=[ring], terminals=terminals, tracks=tracks)
    return layout, made, spec


def test_check_passes_a_joined_row():
    layout, made, spec = connected_row()
    clusters = device_row.check(made, spec)
    assert sorted(clusters) == ["A", "VSS", "WIN"]
    assert len(set(clusters.values())) == 3


def test_check_finds_a_short():
    layout, made, spec = connected_row()
    add(made.cell, "Metal3.drawing", db.DBox(8, 1, 8.5, 3))
    with pytest.raises(RowError, match="short between net A .* and net WIN"):
        device_row.check(made, spec)


def test_check_finds_a_short_through_vias():
    layout, made, spec = connected_row()
    for layer in ("Metal2.drawing", "Via2.drawing"):
        add(made.cell, layer, db.DBox(4, 1.1, 4.3, 1.4))
        add(made.cell, layer, db.DBox(4, 2.6, 4.3, 2.9))
    add(made.cell, "Metal2.drawing", db.DBox(4, 1.1, 4.3, 2.9))
    with pytest.raises(RowError, match="short"):
        device_row.check(made, spec)


def test_check_finds_an_open():
    layout, made, spec = connected_row()
    made.terminals["M1"]["D"].append(("Metal3", db.DBox(2, 4, 3, 4.5)))
    with pytest.raises(RowError, match="net A: open"):
        device_row.check(made, spec)


def test_check_finds_a_split_track():
    layout, made, spec = connected_row()
    index = made.cell.layout().find_layer(*tech.layer("Metal3.drawing"))
    region = db.Region(made.cell.shapes(index)) - db.Region(db.DBox(5, 0.5, 5.5, 2).to_itype(tech.DBU))
    made.cell.shapes(index).clear()
    made.cell.shapes(index).insert(region)
    made.terminals["M1"]["D"].append(("Metal3", db.DBox(7, 1, 8, 1.5)))
    with pytest.raises(RowError, match="net A: open"):
        device_row.check(made, spec)


# Drawn rows, in KLayout with the kit's PCells

SCRIPT = textwrap.dedent('''
    import json
    import sys

    sys.path.insert(0, root)

    import klayout.db as db
    from gusset import device, draw, tech
    from gusset.primitives import device_row

    def corners(shape):
        return [round(shape.left, 4), round(shape.bottom, 4), round(shape.right, 4), round(shape.top, 4)]

    def count(cell, name):
        index = cell.layout().find_layer(*tech.layer(name))
        return 0 if index is None else db.Region(cell.begin_shapes_rec(index)).count()

    # the caller keeps the layout, which would take its cells with it
    def fresh(spec, labels=True):
        layout = device.new_layout()
        return layout, device_row.draw(layout, device.Library(layout), spec, labels=labels)

    def found(made, spec):
        try:
            device_row.check(made, spec)
        except device_row.RowError as error:
            return str(error)
        return None

    def short(spec):
        layout, made = fresh(spec)
        first, second = [made.tracks[net].center() for net in made.tracks if net != spec.body][:2]
        bridge = db.DBox(first, second).enlarged(0.2, 0.1)
        made.cell.shapes(made.cell.layout().layer(*tech.layer("Metal3.drawing"))).insert(bridge)
        return found(made, spec)

    def cut_off(spec):
        layout, made = fresh(spec)
        net = next(iter(made.tracks))
        index = made.cell.layout().find_layer(*tech.layer("Via2.drawing"))
        area = db.Region(made.tracks[net].to_itype(tech.DBU))
        region = db.Region(made.cell.shapes(index)).not_interacting(area)
        made.cell.shapes(index).clear()
        made.cell.shapes(index).insert(region)
        return found(made, spec)

    result = {}
    with open(rows) as handle:
        cases = json.load(handle)
    for name, case in cases.items():
        print(f"drawing {name}")
        devices = [device_row.Device(**item) for item in case.pop("devices")]
        spec = device_row.spec(name, devices, **case)
        layout, made = fresh(spec)
        bare_layout, bare = fresh(spec, labels=False)
        clusters = device_row.check(made, spec)
        cell = made.cell
        size = cell.dbbox()
        instances = sorted((i for i in cell.each_inst() if i.cell.is_pcell_variant()),
                           key=lambda i: i.dbbox().center().x)
        ring = made.rings[0]
        result[name] = {
            "size": [size.width(), size.height()],
            "clusters": clusters,
            "pins": {net: [metal, corners(pin)] for net, (metal, pin) in made.pins.items()},
            "tracks": {net: corners(track) for net, track in made.tracks.items()},
            "labels": [dict(item, pin=[corners(pin) for pin in item["pin"]]) for item in draw.pin_labels(cell)],
            "unlabelled": len(draw.pin_labels(bare.cell)),
            "units": {unit: [[point.x, point.y] for point in points] for unit, points in made.units.items()},
            "instances": [[i.cell.pcell_declaration().name(),
                           {key: str(value) for key, value in i.pcell_parameters_by_name().items()},
                           i.dbbox().inside(ring.inner)] for i in instances],
            "ring": [ring.net, ring.kind],
            "clearance": min(min(i.dbbox().left - ring.inner.left, ring.inner.right - i.dbbox().right,
                                 i.dbbox().bottom - ring.inner.bottom, ring.inner.top - i.dbbox().top)
                             for i in instances),
            "metal4": count(cell, "Metal4.drawing"),
            "open": cut_off(spec),
        }
        if len([net for net in made.tracks if net != spec.body]) > 1:
            result[name]["short"] = short(spec)
        print(f"{name}: {size.width():.2f} x {size.height():.2f} um")

    with open(out, "w") as handle:
        json.dump(result, handle, indent=1)
''')


def as_json(rows):
    return {name: dict(case, devices=[vars(item) for item in case["devices"]]) for name, case in rows.items()}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("device_row")
    (folder / "rows.json").write_text(json.dumps(as_json(ROWS)))
    (folder / "draw_rows.py").write_text(SCRIPT)
    klayout(folder, str(folder / "draw_rows.py"), root=ROOT, rows=folder / "rows.json", out=folder / "drawn.json")
    path = folder / "drawn.json"
    assert path.is_file(), "the KLayout script wrote no JSON"
    return json.loads(path.read_text())


def test_every_row_drawn(drawn):
    assert sorted(drawn) == sorted(ROWS)
    for name, cell in drawn.items():
        width, height = cell["size"]
        print(f"{name}: {width:.2f} x {height:.2f} um")


def test_devices_placed_as_given(drawn):
    for name, cell in drawn.items():
        spec = row(name)
        assert list(cell["units"]) == [item.name for item in spec.devices], name
        assert all(len(points) == 1 for points in cell["units"].values())
        xs = [points[0][0] for points in cell["units"].values()]
        assert xs == sorted(xs), name
        assert len(cell["instances"]) == len(spec.devices), name
        for (pcell, params, inside), item in zip(cell["instances"], spec.devices):
            assert pcell == item.pcell, (name, item.name)
            for parameter, value in item.params.items():
                assert params[parameter] == value, (name, item.name, parameter)
            assert inside, (name, item.name)


def test_ring_keeps_its_gap(drawn):
    for name, cell in drawn.items():
        assert cell["clearance"] >= device_row.RING_GAP - 1e-6, (name, cell["clearance"])


def test_every_net_has_its_pin(drawn):
    for name, cell in drawn.items():
        spec = row(name)
        assert sorted(cell["pins"]) == sorted(spec.nets), name
        for net, (metal_name, pin) in cell["pins"].items():
            if net == spec.body:
                assert metal_name == "Metal1", name
                continue
            assert metal_name == "Metal3", (name, net)
            assert pin == cell["tracks"][net], (name, net)
        assert cell["ring"] == [spec.body, spec.ring], name


def test_labels_match_pins(drawn):
    for name, cell in drawn.items():
        assert sorted(label["text"] for label in cell["labels"]) == sorted(cell["pins"]), name
        for label in cell["labels"]:
            metal_name, pin = cell["pins"][label["text"]]
            assert label["metal"] == metal_name, (name, label)
            assert label["pin"] == [pin], (name, label)
        assert cell["unlabelled"] == 0, name


def test_connectivity_joins_each_net_alone(drawn):
    for name, cell in drawn.items():
        spec = row(name)
        assert sorted(cell["clusters"]) == sorted(spec.nets), name
        assert len(set(cell["clusters"].values())) == len(spec.nets), name


def test_planted_faults_are_found(drawn):
    for name, cell in drawn.items():
        print(f"{name}: short {cell.get('short')!r}, open {cell['open']!r}")
        assert cell["open"] and "open" in cell["open"], name
        if "short" in cell:
            assert cell["short"] and "short" in cell["short"], name


def test_tracks_reachable_from_above(drawn):
    least = pad_size("Via3")
    for name, cell in drawn.items():
        assert cell["metal4"] == 0, name
        for net, (left, bottom, right, top) in cell["tracks"].items():
            assert right - left >= least - 1e-6 and top - bottom >= least - 1e-6, (name, net)


def test_tracks_hold_a_landing_of_their_current(drawn):
    # a wire from above lands with all the Via3 cuts that the net's current needs
    for name, cell in drawn.items():
        spec = row(name)
        for net, (left, bottom, right, top) in cell["tracks"].items():
            least = device_row.landing(spec.currents[net])
            assert right - left >= least - 1e-6 and top - bottom >= least - 1e-6, (name, net)


def test_landing_steps_with_the_cut_count():
    # 0.4 mA per Via3 with the margin of 1.5: one cut up to 0.267 mA, two just past it
    edge = 0.4e-3 / tech.CURRENT_MARGIN
    assert device_row.landing(edge) == pad_size("Via3", 1)
    assert device_row.landing(edge * 1.01) == pad_size("Via3", 2) > pad_size("Via3", 1)


def test_tracks_sized_for_their_current(drawn):
    for name, cell in drawn.items():
        spec = row(name)
        for net, (left, bottom, right, top) in cell["tracks"].items():
            assert top - bottom >= tech.wire_width("Metal3", spec.currents[net]) - 1e-6, (name, net)


def test_tracks_keep_their_space(drawn):
    for name, cell in drawn.items():
        boxes = sorted(cell["tracks"].items())
        for index, (net, (left, bottom, right, top)) in enumerate(boxes):
            for other, (other_left, other_bottom, other_right, other_top) in boxes[index + 1:]:
                across = max(other_left - right, left - other_right)
                along = max(other_bottom - top, bottom - other_top)
                assert max(across, along) >= tech.rule("Mn.e") - 1e-6, (name, net, other)
