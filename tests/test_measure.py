"""Bench figures"""

import os
import subprocess
import sys

import pytest

from designs.primitives.benches import match
from gusset import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MATCH = os.path.join(ROOT, "designs", "primitives", "benches", "match.py")


# Offset and balance
def test_offset():
    assert abs(measure.offset_uv(1.01e-3, 1e-3, 27) - 257) < 0.5
    assert measure.offset_uv(1e-3, 1.01e-3, 27) == measure.offset_uv(1.01e-3, 1e-3, 27)


@pytest.mark.parametrize("currents", [(0.0, 1e-3), (1e-3, 0.0), (-1e-3, 1e-3), (1e-3, -1e-3)])
def test_broken_offset(currents):
    assert measure.offset_uv(*currents, 27) == measure.BROKEN_OFFSET_UV


def test_thermal_voltage():
    assert measure.thermal_voltage(27) == pytest.approx(25.865e-3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.thermal_voltage(-300)


def test_balance():
    assert measure.balance_db(1e-3, 1e-5) == pytest.approx(40)


def test_worst_and_weakest():
    assert measure.worst([3.0, 1.0]) == 3.0
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.weakest([3.0, 1.0]) == 1.0
    assert measure.weakest([1.0, 3.0]) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.weakest([])


# Parsing
def test_parse():
    text = "noise line\n  quad_a_ic_p   =   4.993600e-04  \nquad_a_ic_n = 5.0e-04\n"
    found = measure.parse_figures(text, ["quad_a_ic_p", "quad_a_ic_n"])
    assert found == {"quad_a_ic_p": 4.9936e-4, "quad_a_ic_n": 5.0e-4}


def test_parse_failures():
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("quad_a_ic_p = 4.993600e-04\n", ["quad_a_ic_p", "quad_a_ic_n"])
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("quad_a_ic_p = abc\n", ["quad_a_ic_p"])
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("quad_a_ic_p = 1e-3\nquad_a_ic_p = 2e-3\n", ["quad_a_ic_p"])


# Bench figures
def bench_text(pairs):
    lines = []
    for pair, (positive, negative, differential, common) in pairs.items():
        lines += [f"{pair}_ic_p = {positive:e}", f"{pair}_ic_n = {negative:e}",
                  f"{pair}_id = {differential:e}", f"{pair}_icm = {common:e}"]
    return "\n".join(lines) + "\n"


UNBALANCED = (1.01e-3, 1e-3, 1e-3, 1e-4)
MATCHED = (1e-3, 1e-3, 1e-3, 1e-5)


@pytest.mark.parametrize("a, b", [(UNBALANCED, MATCHED), (MATCHED, UNBALANCED)], ids=["a", "b"])
def test_quad_figures(a, b):
    found = match.figures("quad", bench_text({"quad_a": a, "quad_b": b}), 27)
    assert abs(found["offset_uv"] - 257) < 0.5
    assert found["balance_db"] == pytest.approx(20)


def core_text(readings):
    return "".join(f"{name}_ic_p = {p:e}\n{name}_ic_n = {n:e}\n" for name, (p, n) in readings.items())


BALANCED = (1e-3, 1e-3)
ONE_PERCENT = (1.01e-3, 1e-3)


@pytest.mark.parametrize("up, down", [(ONE_PERCENT, BALANCED), (BALANCED, ONE_PERCENT)], ids=["up", "down"])
def test_core_figures(up, down):
    found = match.figures("core", core_text({"core_balanced": BALANCED, "core_up": up, "core_down": down}), 27)
    assert abs(found["rf_offset_uv"] - 257) < 0.5
    assert found["template_offset_uv"] == pytest.approx(0, abs=1e-9)


def test_core_template_offset():
    found = match.figures("core", core_text({"core_balanced": ONE_PERCENT, "core_up": BALANCED,
                                             "core_down": BALANCED}), 27)
    assert abs(found["template_offset_uv"] - 257) < 0.5
    assert found["rf_offset_uv"] == pytest.approx(0, abs=1e-9)


def test_core_missing_reading():
    with pytest.raises(measure.MeasureError):
        match.figures("core", core_text({"core_balanced": BALANCED, "core_up": BALANCED}), 27)


def test_unknown_bench():
    with pytest.raises(measure.MeasureError):
        match.figures("nosuchbench", bench_text({"pair": MATCHED}), 27)


# Script
def run_match(environment):
    merged = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    merged.update(environment)
    return subprocess.run([sys.executable, MATCH, "quad"], env=merged, capture_output=True, text=True)


def test_script(tmp_path):
    (tmp_path / "run.log").write_text(bench_text({"quad_a": UNBALANCED, "quad_b": MATCHED}))
    result = run_match({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert result.returncode == 0, result.stderr
    assert "offset_uv = 257" in result.stdout


def test_script_without_folder():
    result = run_match({"SIGNOFF_TEMP": "27"})
    assert result.returncode != 0


def test_script_with_missing_line(tmp_path):
    text = bench_text({"quad_a": UNBALANCED, "quad_b": MATCHED})
    (tmp_path / "run.log").write_text(text.replace("quad_b_icm", "quad_b_other"))
    result = run_match({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert result.returncode != 0
    assert "quad_b_icm" in result.stderr


# Single values
def test_number():
    assert measure.number("4.5e-03", "gm") == pytest.approx(4.5e-3)
    for garbled in ("abc", "nan", "inf", ""):
        with pytest.raises(measure.MeasureError):
            measure.number(garbled, "gm")


# Ratio errors and the post-script frame
def test_ratio_error_either_order():
    assert measure.ratio_error_pct(1.003, 1.0) == pytest.approx(0.3)
    assert measure.ratio_error_pct(1.0, 1.003) == pytest.approx(0.2991, abs=1e-4)
    assert measure.ratio_error_pct(3.0, 3.0) == 0


@pytest.mark.parametrize("readings", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0)])
def test_ratio_error_needs_positive_readings(readings):
    with pytest.raises(measure.MeasureError):
        measure.ratio_error_pct(*readings)


def test_run_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("a = 2\nb = 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.run_post("demo", lambda text: {"ratio": measure.parse_figures(text, ["a", "b"])["b"] / 2})
    assert capsys.readouterr().out == "ratio = 2\n"


@pytest.mark.parametrize("case", ["no_folder", "no_log", "garbled"])
def test_run_post_fails_without_printing(tmp_path, monkeypatch, capsys, case):
    if case == "no_folder":
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if case == "garbled":
        (tmp_path / "run.log").write_text("a = two\n")
    with pytest.raises(SystemExit):
        measure.run_post("demo", lambda text: measure.parse_figures(text, ["a"]))
    assert capsys.readouterr().out == ""
