"""Parsing in the rate and review scripts"""

import os

import pytest

from tools import load_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


rate = load_script("scripts/simulation_rate.py", "simulation_rate")
review = load_script("designs/correlator/study/review_runs.py", "review_runs")

GOOD = """points = 1.000800e+04
Circuit Equations = 196
Transient timepoints = 10008
Total analysis time (seconds) = 3.43
Transient analysis time = 3.39695
"""


# Rate script
def test_rate_reads_a_run():
    points, account = rate.read_run(GOOD)
    assert points == 10008
    assert account["Circuit Equations"] == 196
    assert account["Transient analysis time"] == pytest.approx(3.39695)


@pytest.mark.parametrize("broken", [
    GOOD.replace("points = 1.000800e+04\n", ""),
    GOOD.replace("Transient analysis time = 3.39695", "Transient analysis time = fast"),
    GOOD.replace("Transient timepoints = 10008", "Transient timepoints = 10007"),
    GOOD.replace("Transient analysis time = 3.39695", "Transient analysis time = 0"),
], ids=["missing", "garbled", "counts-differ", "zero-time"])
def test_rate_refuses_a_broken_run(broken):
    with pytest.raises(SystemExit):
        rate.read_run(broken)


# Review script
def test_review_number():
    assert review.number("0.885", "V_BE") == pytest.approx(0.885)


@pytest.mark.parametrize("text", ["", "abc", "nan", "inf"])
def test_review_number_refuses(text):
    with pytest.raises(SystemExit):
        review.number(text, "V_BE")


def test_review_find_refuses_a_missing_line():
    with pytest.raises(SystemExit):
        review.find(r"^RESULT hbt_typ -40 .*$", "RESULT hbt_typ 27 vbe_quad=0.8", "vbe_typ_tm40", "RESULT line")


# Rate script cases
@pytest.mark.parametrize("arguments", [[], ["nokit_core"], ["correlator", "multiplier_core"]])
def test_rate_refuses_unknown_case(monkeypatch, arguments):
    monkeypatch.setattr(rate.sys, "argv", ["simulation_rate.py"] + arguments)
    with pytest.raises(SystemExit) as stop:
        rate.main()
    assert "usage" in str(stop.value)


def test_rate_needs_its_netlist(monkeypatch, tmp_path):
    netlist, template, maker = rate.CASES["correlator"]
    monkeypatch.setitem(rate.CASES, "correlator", (str(tmp_path / "missing.spice"), template, maker))
    monkeypatch.setattr(rate.sys, "argv", ["simulation_rate.py", "correlator"])
    with pytest.raises(SystemExit) as stop:
        rate.main()
    assert "missing" in str(stop.value)
