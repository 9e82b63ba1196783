"""Circuits and netlists"""

import os
import subprocess
import sys

import pytest

from designs.correlator import sizing
from designs.correlator.circuit import correlator, multiplier_core
from designs.primitives import cells
from gusset import views
from gusset.device import to_um
from gusset.circuit import Circuit, CircuitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "tests/test_circuit.py"


def one_transistor():
    circuit = Circuit("one", ["C", "B", "E", "VSS"])
    circuit.add("Q1", "npn13G2", {"Nx": 1}, {"C": "C", "B": "B", "E": "E"})
    circuit.currents = {"C": 1e-3, "B": 1e-5, "E": 1e-3, "VSS": 0.0}
    return circuit


def test_spice():
    lines = views.spice(one_transistor(), GENERATOR).splitlines()
    assert lines[0].startswith("*") and GENERATOR in lines[0]
    assert lines[1] == ".subckt one C B E VSS"
    assert "XQ1 C B E VSS npn13G2 Nx=1" in lines
    assert lines[-1] == ".ends one"


def test_bad_instances():
    circuit = one_transistor()
    with pytest.raises(CircuitError):
        circuit.add("Q1", "npn13G2", {"Nx": 1}, {"C": "C", "B": "B", "E": "E"})
    with pytest.raises(CircuitError):
        circuit.add("Q2", "inductor9", {}, {})
    with pytest.raises(CircuitError):
        circuit.add("Q3", "npn13G2", {"Nx": 1}, {"C": "C", "X": "B"})


def test_net_without_current():
    circuit = one_transistor()
    del circuit.currents["B"]
    with pytest.raises(CircuitError):
        circuit.check()
    with pytest.raises(CircuitError):
        views.spice(circuit, GENERATOR)


def test_quad_dummies():
    circuit = cells.circuit("hbt_quad")
    assert len(circuit.instances) == 10
    dummies = [instance for instance in circuit.instances if instance.dummy]
    assert len(dummies) == 2
    for dummy in dummies:
        assert dummy.pins == {"C": "VSS", "B": "VSS", "E": "VSS"}


def pins(circuit, device, terminal):
    return {instance.pins[terminal] for instance in circuit.device(device)}


def test_multiplier_core():
    core = multiplier_core()
    assert core.ports == ["TP", "TN", "RFP", "RFN", "MIDP", "MIDN", "TAIL", "VSS"]
    assert pins(core, "Q1", "B") == pins(core, "Q4", "B") == {"TP"}
    assert pins(core, "Q2", "B") == pins(core, "Q3", "B") == {"TN"}
    assert pins(core, "Q1", "C") == pins(core, "Q3", "C") == {"MIDP"}
    assert pins(core, "Q1", "E") == pins(core, "Q2", "E") == {"EA"}
    assert pins(core, "Q5", "C") == {"EA"}
    assert pins(core, "Q5", "B") == {"RFP"}
    assert core.current("TAIL") == pytest.approx(2e-3)


def test_correlator_front_end():
    circuit = correlator()
    assert circuit.ports == ["RFP", "RFN", "TP", "TN", "DUMP", "INT", "POL", "SHARE", "OUTP", "OUTN", "IBIAS", "VDD",
                             "VSS"]

    # every device is a kit PCell, and the core is whole behind the coupling capacitors
    core = {instance.name: instance for instance in multiplier_core().instances}
    inside = {instance.name: instance for instance in circuit.instances if instance.name in core}
    assert set(inside) == set(core)
    assert pins(circuit, "Q1", "B") == {"TBP"} and pins(circuit, "Q5", "B") == {"RBP"}
    for port, base in (("RFP", "RBP"), ("RFN", "RBN"), ("TP", "TBP"), ("TN", "TBN")):
        capacitor = circuit.device(f"C{port}")[0]
        assert capacitor.pcell == "cmim" and capacitor.pins == {"PLUS": port, "MINUS": base}

    # thin oxide only where every terminal stays near ground: the tails, stage 2's low side and its switches
    thin = {instance.device for instance in circuit.instances if instance.pcell in ("nmos", "pmos")}
    assert {"MTAIL", "MTDIODE", "MS2TAIL", "MSXP", "MSXN", "MDOUTP", "MDOUTN", "MWSP", "MWSN", "MWXP",
            "MWXN"} <= thin
    for sink in ("MSINKP", "MSINKN", "MLP", "MLN", "MOUTP", "MOUTN", "MRXP", "MRXN", "MINTB", "MPINTB"):
        assert circuit.device(sink)[0].pcell in ("nmosHV", "pmosHV")

    # matched devices are drawn as unit fingers that add up to the sized device
    for name, sized in (("MTAIL", sizing.TAIL), ("MS2TAIL", sizing.STAGE2_TAIL), ("MPREPLICA", sizing.REPLICA_SOURCE),
                        ("MSINKP", sizing.FOLLOWER_SINK), ("MOUTP", sizing.MIRROR_OUTPUT), ("MSXN", sizing.OUTPUT_SINK)):
        units = circuit.device(name)
        assert sum(to_um(unit.params["w"]) for unit in units) == pytest.approx(to_um(sized["w"])), name
        assert {unit.params["l"] for unit in units} == {sized["l"]}, name

    # thin-oxide pmos sit in wells at their own source, never at VDD
    for instance in circuit.instances:
        if instance.pcell == "pmos":
            assert instance.pins["bulk"] == instance.pins["S"], instance.name


def test_stage2_windows_and_polarity():
    circuit = correlator()

    # straight onto pair 1 while POL is low, crossed onto pair 2 while it is high, both gated by INT
    assert pins(circuit, "MWSP", "S") == {"H1P"} and pins(circuit, "MWSN", "S") == {"H1N"}
    assert pins(circuit, "MWXP", "S") == {"H2N"} and pins(circuit, "MWXN", "S") == {"H2P"}
    assert pins(circuit, "MWSP", "D") == pins(circuit, "MWXP", "D") == {"XP"}
    assert pins(circuit, "MWSP", "G") == {"GS"} and pins(circuit, "MWXP", "G") == {"GX"}
    assert pins(circuit, "MGSP", "S") == pins(circuit, "MGXP", "S") == {"INT"}
    assert pins(circuit, "MGSP", "G") == {"POL"} and pins(circuit, "MGXP", "G") == {"GS"}

    # both pairs alike, each node on its own C_h, and SHARE joins the P sides to OUTP and the N sides to OUTN
    for node in ("H1P", "H1N", "H2P", "H2N"):
        units = circuit.device(f"C{node}")
        area = sum(to_um(unit.params["w"]) * to_um(unit.params["l"]) for unit in units)
        assert area == pytest.approx(to_um(sizing.HOLD_CAPACITOR["w"]) * to_um(sizing.HOLD_CAPACITOR["l"]))
        assert pins(circuit, f"C{node}", "PLUS") == {node}
        assert pins(circuit, f"MSH{node}", "G") == {"SHARE"}
        assert pins(circuit, f"MSH{node}", "S") == {"OUT" + node[-1]}

    # six dump switches, one a node, and the X reset, all to the reference
    for node in ("H1P", "H1N", "H2P", "H2N", "OUTP", "OUTN"):
        assert pins(circuit, f"MD{node}", "D") == {node} and pins(circuit, f"MD{node}", "G") == {"DUMP"}
        assert pins(circuit, f"MD{node}", "S") == {"VREF"}
    assert pins(circuit, "MRXP", "S") == {"VREF"} and pins(circuit, "MRXP", "G") == {"INTB"}

    # the reset gate's driver runs from the clamped rail and follows INT
    assert pins(circuit, "MINTP", "S") == {"RAIL"} and pins(circuit, "MINTP", "G") == {"INT"}
    assert pins(circuit, "MINTB", "G") == {"INT"} and pins(circuit, "MINTB", "D") == {"INTB"}

    # a correlated pulse lowers MIDP, so QS2N's collector must feed XP
    assert pins(circuit, "QS2P", "B") == {"B2P"} and pins(circuit, "MOUTP", "G") == {"C2N"}


def test_correlator_netlist_has_no_ideal_element():
    lines = views.spice(correlator(), GENERATOR).splitlines()
    body = [line for line in lines[2:-1] if line.strip()]
    assert body and all(line.startswith("X") for line in body)
    models = {line.split()[-1 - len([word for word in line.split() if "=" in word])] for line in body}
    assert models <= {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def test_committed_netlists(tmp_path):
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "write_netlists.py"),
                    "--out", str(tmp_path)], check=True, capture_output=True)
    committed = sorted(os.listdir(os.path.join(ROOT, "netlists")))
    assert sorted(os.listdir(tmp_path)) == committed
    for name in committed:
        with open(os.path.join(ROOT, "netlists", name)) as handle:
            assert (tmp_path / name).read_text() == handle.read(), name
