"""Circuits and netlists"""

import os
import subprocess
import sys

import pytest

from designs.correlator.circuit import multiplier_core
from designs.primitives import cells
from gusset import views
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


def test_committed_netlists(tmp_path):
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "write_netlists.py"),
                    "--out", str(tmp_path)], check=True, capture_output=True)
    committed = sorted(os.listdir(os.path.join(ROOT, "netlists")))
    assert sorted(os.listdir(tmp_path)) == committed
    for name in committed:
        with open(os.path.join(ROOT, "netlists", name)) as handle:
            assert (tmp_path / name).read_text() == handle.read(), name
