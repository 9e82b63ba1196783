"""Wiring resistance of HBT nets on synthetic cells"""

import os
import subprocess
import sys

import klayout.db as db
import numpy
import pytest

from gusset import tech, wiring
from gusset.draw import add

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "annotate.py")
DBU = tech.DBU
PITCH = 4.0
PAD = 0.4

# stand-in unit pins, in the unit's own um
PINS = {"C": ("Metal1", db.DBox(-0.6, 1.0, 0.6, 1.2)),
        "B": ("Metal1", db.DBox(-0.6, -1.2, 0.6, -1.0)),
        "E": ("Metal2", db.DBox(-0.6, -0.3, 0.6, 0.3))}
STRAP_X = {"C": 0.0, "B": -0.45, "E": 0.45}

PAIR = [("OUTP", "INP", "TAIL"), ("OUTN", "INN", "TAIL")]
ROW = [("VSS", "VSS", "VSS"), PAIR[0], PAIR[1], PAIR[1], PAIR[0], ("VSS", "VSS", "VSS")]


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * expected


def dbox_region(box):
    return db.Region(box.to_itype(DBU))


def dbox_polygon(box):
    return db.Polygon(box.to_itype(DBU))


# synthetic drawing

def unit_cell(layout):
    """A stand-in for a placed npn13G2: its pin shapes and TEXT labels, nothing else."""
    cell = layout.create_cell("npn13G2")
    text = layout.layer(*tech.layer("TEXT.drawing"))
    for terminal, (metal, area) in PINS.items():
        add(cell, f"{metal}.drawing", area)
        add(cell, f"{metal}.pin", area)
        cell.shapes(text).insert(db.DText(terminal, db.DTrans(area.center().x, area.center().y)))
    return cell


def via_stack(cell, x, y, bottom, top):
    metals = tech.METALS
    for level in range(metals.index(bottom), metals.index(top)):
        cut = tech.VIAS[metals[level]]
        half = tech.CUT_SIZE[cut] / 2
        add(cell, f"{metals[level]}.drawing", db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        add(cell, f"{metals[level + 1]}.drawing", db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        add(cell, f"{cut}.drawing", db.DBox(x - half, y - half, x + half, y + half))


def label(cell, metal, text, x, y, pin=None):
    layout = cell.layout()
    layer = tech.layer(f"{metal}.drawing")[0]
    cell.shapes(layout.layer(layer, wiring.TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if pin is not None:
        add(cell, f"{metal}.pin", pin)
        cell.shapes(layout.layer(layer, wiring.PIN_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_row(units=ROW, common="left", name="row", skip_label=None, break_net=None):
    """Units at PITCH in a row, each net on its own Metal3 bus: collectors above, bases and
    emitters below, a pin and label at the bus's left end or at the centroid of its straps.
    Dummies on VSS are tied locally, each piece with its own label."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    unit = unit_cell(layout)
    above = sorted({key[0] for key in units if key[0] != "VSS"})
    below = sorted({net for key in units for net in key[1:] if net != "VSS"})
    bus_y = {net: 4.0 + index for index, net in enumerate(above)}
    bus_y.update({net: -4.0 - index for index, net in enumerate(below)})
    left, right = -3.0, (len(units) - 1) * PITCH + 3.0

    # buses with their labels
    for net, y in bus_y.items():
        if net == break_net:
            add(top, "Metal3.drawing", db.DBox(left, y - 0.25, PITCH * 1.5 - 0.5, y + 0.25))
            add(top, "Metal3.drawing", db.DBox(PITCH * 1.5 + 0.5, y - 0.25, right, y + 0.25))
            label(top, "Metal3", net, right - 0.25, y, db.DBox(right - 0.5, y - 0.25, right, y + 0.25))
        else:
            add(top, "Metal3.drawing", db.DBox(left, y - 0.25, right, y + 0.25))
        if net == skip_label:
            continue
        taps = [index * PITCH + STRAP_X[terminal] for index, key in enumerate(units)
                for terminal, other in zip(wiring.TERMINALS, key) if other == net]
        x = left + 0.25 if common == "left" else sum(taps) / len(taps)
        label(top, "Metal3", net, x, y, db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25))

    # units and their straps
    for index, key in enumerate(units):
        x = index * PITCH
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
        if key == ("VSS", "VSS", "VSS"):
            add(top, "Metal1.drawing", db.DBox(x - 0.6, -1.2, x + 0.6, 1.2))
            via_stack(top, x, 0.0, "Metal1", "Metal2")
            label(top, "Metal1", "VSS", x, 0.8)
            continue
        for terminal, net in zip(wiring.TERMINALS, key):
            metal, pin = PINS[terminal]
            sx = x + STRAP_X[terminal]
            y_pin, y_bus = pin.center().y, bus_y[net]
            add(top, f"{metal}.drawing", db.DBox(sx - 0.1, min(y_pin, y_bus), sx + 0.1, max(y_pin, y_bus)))
            via_stack(top, sx, y_bus, metal, "Metal3")
    return layout, top


def magic_text(units=ROW, cell="row", extra=()):
    ports = sorted({net for key in units for net in key})
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{index} {' '.join(key)} VSS npn13g2 nx=1" for index, key in enumerate(units)]
    lines += list(extra)
    lines += [f"Cw{index} {a} {b} {1e-15 * (index + 1):g}" for index, (a, b) in enumerate(zip(ports, ports[1:]))]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def row():
    layout, top = draw_row()
    result = wiring.extract(layout, top, source="row.gds")
    for line in result.skip_lines():
        print(line)
    return result


# hand calculations

def test_straight_wire_against_squares():
    # thin end ports, so that the wire between them is 20 squares less 0.2 %
    wire = db.DBox(0, 0, 10, 0.5)
    ends = [db.DBox(0, 0, 0.01, 0.5), db.DBox(9.99, 0, 10, 0.5)]
    ports = [(f"end {index}", [("Metal2", dbox_polygon(end))]) for index, end in enumerate(ends)]
    reduced = wiring.port_network({"Metal2": dbox_region(wire)}, ports)
    measured = wiring.effective_resistances(reduced)[0]
    expected = 20 * 0.088
    print(f"Metal2 10 x 0.5 um: {measured:.4f} ohm, hand {expected:.4f} ohm")
    assert within(measured, expected, 0.05)
    assert not within(measured, 2 * expected, 0.05) and not within(measured, expected / 2, 0.05)


@pytest.mark.parametrize("cuts", [1, 4])
def test_via_stack_against_cut_count(cuts):
    size, space = tech.CUT_SIZE["Via1"], tech.rule("V1.b")
    side = 2 if cuts == 4 else 1
    pad = db.DBox(0, 0, 2 * 0.05 + side * size + (side - 1) * space, 2 * 0.05 + side * size + (side - 1) * space)
    boxes = [db.DBox(0.05 + i * (size + space), 0.05 + j * (size + space),
                     0.05 + i * (size + space) + size, 0.05 + j * (size + space) + size)
             for i in range(side) for j in range(side)]
    geometry = {metal: dbox_region(pad) for metal in ("Metal1", "Metal2", "Metal3", "Metal4")}
    for cut in ("Via1", "Via2", "Via3"):
        geometry[cut] = db.Region([box.to_itype(DBU) for box in boxes])
    ports = [("Metal1 pad", [("Metal1", dbox_polygon(pad))]), ("Metal4 pad", [("Metal4", dbox_polygon(pad))])]
    measured = wiring.effective_resistances(wiring.port_network(geometry, ports))[0]
    expected = 3 * 9.0 / cuts
    print(f"Metal1 to Metal4, {cuts} cuts a level: {measured:.3f} ohm, hand {expected:.3f} ohm")
    assert within(measured, expected, 0.10)
    assert not within(measured, 2 * expected, 0.10) and not within(measured, expected / 2, 0.10)


# reduction

def t_network(r0, r1, r2):
    """Terminals 0, 1 and 2 joined at node 3."""
    matrix = numpy.zeros((4, 4))
    for node, ohms in enumerate((r0, r1, r2)):
        g = 1 / ohms
        matrix[node, node] += g
        matrix[3, 3] += g
        matrix[node, 3] -= g
        matrix[3, node] -= g
    return matrix


def test_kron_of_a_t_matches_the_star_mesh_form():
    r = (2.0, 3.0, 7.0)
    reduced = wiring.kron(t_network(*r), [0, 1, 2])
    g = [1 / value for value in r]
    for i in range(3):
        for j in range(3):
            if i != j:
                assert reduced[i, j] == pytest.approx(-g[i] * g[j] / sum(g), rel=1e-12)
    assert numpy.allclose(reduced.sum(axis=1), 0)
    assert wiring.effective_resistances(reduced) == pytest.approx([r[0] + r[1], r[0] + r[2]], rel=1e-12)
    assert wiring.joined_resistance(reduced, [1, 2]) == pytest.approx(r[0] + r[1] * r[2] / (r[1] + r[2]), rel=1e-12)
    print(f"T of {r} ohm reduced exactly")


def test_shared_trunk_is_underestimated_by_a_star():
    trunk, branch, units, current = 5.0, 2.0, 4, 1e-3

    # common point 0, trunk to node units + 1, a branch to each terminal
    size = units + 2
    matrix = numpy.zeros((size, size))
    for a, b, ohms in [(0, size - 1, trunk)] + [(k, size - 1, branch) for k in range(1, units + 1)]:
        matrix[[a, b], [a, b]] += 1 / ohms
        matrix[a, b] -= 1 / ohms
        matrix[b, a] -= 1 / ohms
    reduced = wiring.kron(matrix, range(units + 1))
    effective = wiring.effective_resistances(reduced)
    assert effective == pytest.approx([trunk + branch] * units)

    # every terminal sinks the same current into the common point
    exact = numpy.linalg.solve(reduced[1:, 1:], numpy.full(units, current))
    star = numpy.array(effective) * current
    trunk_exact = exact - current * branch
    trunk_star = star - current * branch
    print(f"drop at each terminal: exact {exact[0] * 1e3:.2f} mV, star {star[0] * 1e3:.2f} mV")
    assert exact == pytest.approx(numpy.full(units, units * current * trunk + current * branch))
    assert trunk_exact / trunk_star == pytest.approx(numpy.full(units, units))

    # the written resistors rebuild the reduced network
    rebuilt = numpy.zeros_like(reduced)
    for i, j, ohms in wiring.resistor_list(reduced):
        rebuilt[[i, j], [i, j]] += 1 / ohms
        rebuilt[i, j] -= 1 / ohms
        rebuilt[j, i] -= 1 / ohms
    assert numpy.allclose(rebuilt, reduced, rtol=1e-9, atol=0)


def test_open_network_fails():
    ports = [("left", [("Metal2", dbox_polygon(db.DBox(0, 0, 0.1, 0.5)))]),
             ("right", [("Metal2", dbox_polygon(db.DBox(5.9, 0, 6, 0.5)))])]
    geometry = {"Metal2": dbox_region(db.DBox(0, 0, 2, 0.5)) + dbox_region(db.DBox(4, 0, 6, 0.5))}
    with pytest.raises(wiring.WiringError, match="no wiring joins right to left"):
        wiring.port_network(geometry, ports)


# extraction from a drawn row

def test_row_nets_and_bulk_skip_reported(row, capsys):
    assert sorted(row.nets) == ["INN", "INP", "OUTN", "OUTP", "TAIL"]
    assert list(row.skipped) == ["VSS"]
    assert any("VSS not annotated" in line and "bulk" in line for line in row.skip_lines())
    assert len(row.units) == len(ROW)
    assert [unit.key() for unit in row.units] == ROW
    assert len(row.nets["TAIL"].terminals) == 4
    print(row.skip_lines()[0])
    assert "VSS not annotated" in capsys.readouterr().out


def test_row_emitter_by_hand(row):
    # the nearest emitter: Metal3 bus from the pin to the strap, one Via2, the Metal2 strap from its pad to the E pin
    sheet, cut = tech.SHEET_RESISTANCE, tech.CUT_RESISTANCE
    strap = (6.0 - PAD / 2 - 0.3) / 0.2 * sheet["Metal2"]
    bus = (PITCH + STRAP_X["E"] - (-3.0 + 0.5)) / 0.5 * sheet["Metal3"]
    expected = strap + bus + cut["Via2"]
    nearest = row.nets["TAIL"].resistances[0]
    print(f"TAIL to the first unit: {nearest:.3f} ohm, hand {expected:.3f} ohm")
    assert within(nearest, expected, 0.10)


def test_unlabelled_hbt_net_fails():
    layout, top = draw_row(skip_label="INP")
    with pytest.raises(wiring.WiringError, match="net with no label"):
        wiring.extract(layout, top)


def test_net_in_two_pieces_fails():
    layout, top = draw_row(break_net="TAIL")
    with pytest.raises(wiring.WiringError, match="TAIL is drawn in 2 pieces"):
        wiring.extract(layout, top)


def test_bulk_is_skipped_only_by_name():
    # with no bulk net named, the dummies' VSS pieces are an open like any other
    layout, top = draw_row()
    with pytest.raises(wiring.WiringError, match="VSS is drawn in 2 pieces"):
        wiring.extract(layout, top, bulk=None)
    result = wiring.extract(*draw_row(units=PAIR), bulk=None)
    assert result.skipped == {} and "VSS" not in result.nets


# matched check

@pytest.mark.parametrize("ra, rb", [(100.0, 99.0), (99.0, 100.0)])
def test_one_percent_apart_agree(ra, rb):
    row = wiring.compare("A", "B", "E", ra, rb)
    print(row)
    assert row.agree and row.difference_pct == pytest.approx(1.0)


@pytest.mark.parametrize("ra, rb", [(100.0, 98.99), (98.99, 100.0)])
def test_just_past_one_percent_disagrees(ra, rb):
    row = wiring.compare("A", "B", "E", ra, rb)
    print(row)
    assert not row.agree and row.difference_pct == pytest.approx(1.01)


@pytest.mark.parametrize("value", [float("nan"), -1.0, None, "10"])
def test_garbled_resistance_fails(value):
    with pytest.raises(wiring.WiringError):
        wiring.compare("A", "B", "C", value, 10.0)
    with pytest.raises(wiring.WiringError):
        wiring.compare("A", "B", "C", 10.0, value)


def test_matched_pair_mirrored_and_not():
    # two units; each net's common point at the centroid of its straps mirrors the shared emitter
    centred = wiring.matched(wiring.extract(*draw_row(units=PAIR, common="centroid")), [PAIR])
    for row in centred:
        print(row)
    assert [row.terminal for row in centred] == ["C", "B", "E"]
    collector, base, emitter = centred
    assert emitter.agree and emitter.difference_pct < 1e-6

    # OUTP's bus lies one pitch past OUTN's, so its Metal1 strap is 5 squares longer
    assert collector.ra - collector.rb == pytest.approx(1.0 / 0.2 * tech.SHEET_RESISTANCE["Metal1"], rel=1e-3)
    assert not collector.agree and not base.agree

    # a common point at the bus's end favours the nearer unit
    ended = wiring.matched(wiring.extract(*draw_row(units=PAIR, common="left")), [PAIR])
    for row in ended:
        print(row)
    assert not ended[2].agree and ended[2].ra < ended[2].rb


def test_matched_on_skipped_or_missing_device_fails(row):
    with pytest.raises(wiring.WiringError, match="no unit"):
        wiring.matched(row, [(PAIR[0], ("OUTP", "INN", "TAIL"))])
    with pytest.raises(wiring.WiringError, match="VSS has no wiring resistance"):
        row.device_resistance(("VSS", "VSS", "VSS"), "E")


# annotated netlist

def resistors(text):
    found = []
    for line in text.splitlines():
        if line.startswith("Rwa"):
            name, a, b, ohms, tc = line.split()
            assert tc == "tc1=3.5e-3"
            found.append((a, b, float(ohms)))
    return found


def test_annotate_good_case(row):
    magic = magic_text()
    text = wiring.annotate(magic, row, "row", "row.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* row: generated by scripts/annotate.py from ")
    assert "row.gds" in lines[0] and "row.spice" in lines[0]
    assert any("VSS not annotated" in line for line in lines[:4])

    # every capacitor kept, one network a net
    for line in magic.splitlines():
        if line.startswith("Cw"):
            assert line in lines
    networks = {}
    for a, b, ohms in resistors(text):
        nets = {node.split("__w")[0] for node in (a, b)}
        assert len(nets) == 1, f"a resistor joins {a} and {b}"
        networks.setdefault(nets.pop(), []).append((a, b, ohms))
    assert sorted(networks) == sorted(row.nets)
    for net, branches in networks.items():
        count = len(row.nets[net].terminals)
        assert len(branches) == count * (count + 1) // 2
        print(f"{net}: {count} terminals, {len(branches)} resistors")

        # the written network is the reduced one
        index = {row.nets[net].node(position): position for position in range(count + 1)}
        rebuilt = numpy.zeros((count + 1, count + 1))
        for a, b, ohms in branches:
            i, j = index[a], index[b]
            rebuilt[[i, j], [i, j]] += 1 / ohms
            rebuilt[i, j] -= 1 / ohms
            rebuilt[j, i] -= 1 / ohms
        assert numpy.allclose(rebuilt, row.nets[net].conductance, rtol=1e-5, atol=0)

    # each annotated terminal on its own node, the bulk left alone
    unit_lines = [line.split() for line in lines if line.startswith("X")]
    nodes = [node for tokens in unit_lines for node in tokens[1:4]]
    moved = [node for node in nodes if "__w" in node]
    assert len(moved) == len(set(moved)) == sum(len(net.terminals) for net in row.nets.values())
    assert nodes.count("VSS") == 6
    assert all(tokens[4] == "VSS" and tokens[5] == "npn13g2" for tokens in unit_lines)


@pytest.mark.parametrize("case, text, message", [
    ("garbled line", magic_text(extra=["Q7 OUTP INP TAIL npn"]), "unknown line"),
    ("unknown model", magic_text(extra=["X9 OUTP INP TAIL VSS mystery nx=1"]), "unknown device line"),
    ("missing .subckt", magic_text().replace(".subckt", "* subckt"), "outside the subcircuit"),
    ("second .subckt", magic_text().replace(".ends row\n", ".ends row\n.subckt row A\n.ends row\n"),
     "a second .subckt"),
    ("missing .ends", magic_text().replace(".ends row\n", ""), "no .ends"),
    ("empty text", "", "empty"),
    ("title only", "* row, extracted by Magic\n", "no .subckt"),
    ("one unit fewer", magic_text(units=ROW[:-2] + ROW[-1:]), "units differ"),
    ("other nets", magic_text(units=ROW[:1] + [("OUTP", "INN", "TAIL")] + ROW[2:]), "units differ"),
    ("a unit on one of Magic's inner nodes", magic_text(units=ROW[:1] + [("OUTP", "INP", "TAIL__label1xt0")] + ROW[2:]),
     "units differ"),
    ("taken node name", magic_text(extra=["Cw99 TAIL__w1 VSS 1e-15"]), r"annotated already \(TAIL__w1\)"),
])
def test_annotate_refuses(row, case, text, message):
    with pytest.raises(wiring.WiringError, match=message) as error:
        wiring.annotate(text, row, "row")
    print(f"{case}: {error.value}")


def test_annotate_takes_magic_spelling(row):
    # Magic writes internal nets in the schematic's spelling
    units = [tuple(net.lower() if net == "TAIL" else net for net in key) for key in ROW]
    text = wiring.annotate(magic_text(units=units), row, "row")
    assert "TAIL" not in text
    assert any(a == "tail" and b.startswith("tail__w") for a, b, _ in resistors(text))


def test_annotate_keeps_magic_resistance_from_the_label(row):
    # Magic's network runs from the label to the other devices, ours from the label to the HBTs
    text = wiring.annotate(magic_text(extra=["Rw0 TAIL TAIL__label1xt0 3.2", "XM1 TAIL__label1xt0 G VSS VSS "
                                             "sg13_lv_nmos w=1u l=1u"]), row, "row")
    assert "Rw0 TAIL TAIL__label1xt0 3.2" in text
    assert any(line.startswith("Rwa") and "TAIL__w1" in line for line in text.splitlines())


def test_annotate_refuses_its_own_output(row):
    once = wiring.annotate(magic_text(), row, "row")
    with pytest.raises(wiring.WiringError, match="annotated already") as error:
        wiring.annotate(once, row, "row")
    print(error.value)


def test_missing_and_empty_file_fail(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.read_text(str(tmp_path / "row.spice"))
    (tmp_path / "empty.spice").write_text("\n")
    with pytest.raises(wiring.WiringError, match="empty"):
        wiring.read_text(str(tmp_path / "empty.spice"))


# the script

def test_script_writes_netlist_and_table(tmp_path):
    layout, top = draw_row()
    layout.write(str(tmp_path / "row.gds"))
    (tmp_path / "row.spice").write_text(magic_text())
    command = [sys.executable, SCRIPT, "row", "--gds-dir", str(tmp_path), "--extracted-dir", str(tmp_path),
               "--out", str(tmp_path / "annotated")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "VSS not annotated" in result.stdout
    assert "TAIL" in result.stdout
    text = (tmp_path / "annotated" / "row.spice").read_text()
    assert text.startswith("* row: generated by scripts/annotate.py")
    table = (tmp_path / "annotated" / "row.wiring.csv").read_text().splitlines()
    assert table[0].startswith("# generated by scripts/annotate.py")
    assert table[1] == "net,x_um,y_um,terminal,ohms"
    assert len(table) == 2 + 4 * 3
    matched = (tmp_path / "annotated" / "row.matched.csv").read_text().splitlines()
    assert matched[0].startswith("# generated by scripts/annotate.py")
    assert matched[1].split(",")[:3] == ["device_a", "device_b", "terminal"]
    assert [line.split(",")[2] for line in matched[2:]] == ["C", "B", "E"]
    assert "matched devices:" in result.stdout

    # a missing extraction fails the run
    (tmp_path / "row.spice").unlink()
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0 and "FAIL row" in result.stdout


# differential pairs of a drawn row

def test_differential_pairs_of_row(row):
    pairs = wiring.differential_pairs(row)
    print(pairs)
    assert pairs == [(PAIR[1], PAIR[0])]


# The devices of each differential pair in the drawn cells differ by 3 to 43 % in their wiring to
# the net's label, because the P and N buses are stacked and each label is a single point. The
# offset benches, which see the whole network, read 3 to 90 uV in the core. Only an AssertionError
# is the expected miss, so that a missing build fails.
DRAWN_CELLS = ["hbt_pair", "hbt_quad", "multiplier_core"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the devices of each drawn differential pair differ by more than 1 % "
                          "in wiring resistance to the net's label (Wiring page)")
@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_drawn_pairs_match(cell):
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing; run make layouts first")
    drawn = wiring.extract_gds(path, cell)
    rows = wiring.matched(drawn, wiring.differential_pairs(drawn))
    for row in rows:
        print(row)
    assert rows
    assert all(row.agree for row in rows)


# supply nets made ideal in resistance
SUPPLY = """* top, extracted by Magic
.subckt top A VDD VSS
XM1 A__label1xt0 G VSS__label2xt0 VSS sg13_lv_nmos w=1u l=1u
XM2 VDD__label3xt1 A VDD__label3xt1 VDD sg13_lv_pmos w=1u l=1u
Rw0 A A__label1xt0 4.5
Rw1 VSS VSS__label2xt0 2.25
Rw2 VSS__label2xt0 VSS__label2xt3 7.0
Rw3 VDD VDD__label3xt1 1.5
Cw0 VSS__label2xt0 VSS 1e-15
Cw1 A__label1xt0 VSS__label2xt3 2e-15
.ends top
"""


def test_ideal_nets_join_the_inner_nodes_and_keep_the_rest():
    text, dropped = wiring.ideal_nets(SUPPLY, "top", ["VSS", "VDD"])
    assert dropped == 3
    assert "Rw0 A A__label1xt0 4.5" in text
    assert "XM1 A__label1xt0 G VSS VSS sg13_lv_nmos w=1u l=1u" in text
    assert "XM2 VDD A VDD VDD sg13_lv_pmos w=1u l=1u" in text
    assert "Cw1 A__label1xt0 VSS 2e-15" in text
    assert "Cw0" not in text and "__label2" not in text and "__label3" not in text


def test_ideal_nets_of_one_net_leave_the_other():
    text, dropped = wiring.ideal_nets(SUPPLY, "top", ["VDD"])
    assert dropped == 1
    assert "Rw2 VSS__label2xt0 VSS__label2xt3 7.0" in text


@pytest.mark.parametrize("nets, message", [([], "no net given"), (["VCC"], "vcc is no net"),
                                            (["A"], None)])
def test_ideal_nets_refusals(nets, message):
    if message is None:
        text, dropped = wiring.ideal_nets(SUPPLY, "top", nets)
        assert dropped == 1
        return
    with pytest.raises(wiring.WiringError, match=message):
        wiring.ideal_nets(SUPPLY, "top", nets)


def test_ideal_nets_of_a_net_without_resistors_fail():
    text = SUPPLY.replace("Rw3 VDD VDD__label3xt1 1.5\n", "").replace("VDD__label3xt1", "VDD")
    with pytest.raises(wiring.WiringError, match="no resistor on VDD"):
        wiring.ideal_nets(text, "top", ["VDD"])


def test_ideal_nets_refuse_a_garbled_line():
    with pytest.raises(wiring.WiringError, match="unknown line"):
        wiring.ideal_nets(SUPPLY.replace("Rw1 VSS", "Rw1 VSS VSS"), "top", ["VSS"])
