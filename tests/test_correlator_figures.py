"""Correlator bench figures"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from designs.correlator.benches import figures
from designs.correlator.circuit import CORRELATOR_PORTS, correlator
from gusset import measure
from gusset.circuit import Circuit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "designs", "correlator", "benches")
SCRIPT = os.path.join(BENCHES, "figures.py")
STOP = 5e-9
CARRIER = 25e9


# Synthetic runs
def time_grid(start=0.0, stop=STOP):
    """Uneven steps between 0.2 and 0.5 ps, like a transient with a 0.5 ps ceiling."""
    steps = np.random.default_rng(7).uniform(0.2e-12, 0.5e-12, int((stop - start) / 0.35e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return start + time * (stop - start) / time[-1]


def write_run(path, waveforms, start=0.0, stop=STOP):
    time = time_grid(start, stop)
    columns = [np.broadcast_to(np.asarray(wave(time), dtype=float), time.shape) for wave in waveforms.values()]
    header = " ".join(["time", *waveforms])
    np.savetxt(path, np.column_stack([time, *columns]), fmt="%.12e", header=header, comments="")
    return path


def sine(amplitude, frequency, phase=0.0):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time + phase)


def constant(value):
    return lambda time: np.full_like(time, value)


def differential(name, wave):
    """A pair of columns carrying wave differentially around 1.2 V."""
    return {f"v({name}p)": lambda time: 1.2 + wave(time) / 2, f"v({name}n)": lambda time: 1.2 - wave(time) / 2}


def gain_tables(folder, products, stop=STOP, start=0.0):
    """Six runs whose output averages -product in phase and +product in antiphase."""
    tables = {}
    for tag, frequency in figures.GAIN_FREQUENCIES.items():
        for phase, sign in (("in", -1), ("anti", 1)):
            name = f"gain_{tag}_{phase}.txt"

            # Put a ripple on the output that only whole periods cancel
            ripple = sine(0.3e-3, 2 * frequency, 0.4)
            level = sign * products[tag]
            waves = differential("xdut.mid", lambda time, level=level, ripple=ripple: level + ripple(time))
            waves.update(differential("rf", sine(sign * 1e-3, frequency)))
            write_run(folder / name, waves, start, stop)
            tables[name] = figures.read_wrdata(folder / name)
    return tables


# Gain
def test_gain(tmp_path):
    found = figures.gain(gain_tables(tmp_path, {"22g": 2e-3, "25g": 4e-3, "29g": 1e-3}))
    assert found["gain_22g_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert found["gain_25g_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)
    assert found["gain_29g_db"] == pytest.approx(0, abs=1e-4)
    assert found["delta_22g_db"] == found["gain_22g_db"] - found["gain_25g_db"]
    assert found["delta_29g_db"] == found["gain_29g_db"] - found["gain_25g_db"]
    assert found["rf_pin_mv"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("product", [-2e-3, 0.0], ids=["inverted", "zero"])
def test_gain_floor(tmp_path, product):
    found = figures.gain(gain_tables(tmp_path, {"22g": 2e-3, "25g": product, "29g": 1e-3}))
    assert found["gain_25g_db"] == pytest.approx(-120)
    assert found["gain_22g_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)


def test_gain_short_run(tmp_path):
    tables = gain_tables(tmp_path, {"22g": 2e-3, "25g": 2e-3, "29g": 2e-3}, stop=4.9e-9)
    with pytest.raises(measure.MeasureError, match="stops"):
        figures.gain(tables)


def test_gain_window_before_data(tmp_path):
    tables = gain_tables(tmp_path, {"22g": 2e-3, "25g": 2e-3, "29g": 2e-3}, start=3.5e-9)
    with pytest.raises(measure.MeasureError, match="before the first sample"):
        figures.gain(tables)


# Two tones
def two_tone_rejection(folder, product, spur_25, spur_75):
    def wave(time):
        return -product + sine(spur_25, CARRIER, 0.3)(time) + sine(spur_75, 3 * CARRIER, 1.1)(time)

    write_run(folder / "two_tone_25g.txt", differential("xdut.mid", wave))
    return figures.two_tone({"two_tone_25g.txt": figures.read_wrdata(folder / "two_tone_25g.txt")})


@pytest.mark.parametrize("target", [30.1, 29.9])
def test_spur_rejection_near_limit(tmp_path, target):
    spur = 0.1e-3
    found = two_tone_rejection(tmp_path, spur * 10 ** (target / 20), spur, spur / 3)
    assert found["spur_rejection_db"] == pytest.approx(target, abs=0.01)
    assert found["dc_mv"] == pytest.approx(spur * 10 ** (target / 20) * 1e3, rel=1e-6)


@pytest.mark.parametrize("spur_25, spur_75", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)], ids=["25g", "75g"])
def test_spur_picks_larger_bin(tmp_path, spur_25, spur_75):
    found = two_tone_rejection(tmp_path, 10e-3, spur_25, spur_75)
    assert found["spur_rejection_db"] == pytest.approx(20 * math.log10(10e-3 / 0.2e-3), abs=0.01)


@pytest.mark.parametrize("spur", [0.1e-3, 0.0], ids=["spur", "no_spur"])
def test_inverted_product(tmp_path, spur):
    found = two_tone_rejection(tmp_path, -10e-3, spur, 0.0)
    assert found["spur_rejection_db"] <= -120
    assert found["dc_mv"] == pytest.approx(-10, rel=1e-6)


# Isolation
@pytest.mark.parametrize("target", [30.0, 25.1, 24.9])
def test_isolation(tmp_path, target):
    waves = differential("t", sine(0.35, CARRIER))
    waves.update(differential("rf", sine(0.35 / 10 ** (target / 20), CARRIER, 0.7)))
    write_run(tmp_path / "iso_25g.txt", waves)
    found = figures.isolation({"iso_25g.txt": figures.read_wrdata(tmp_path / "iso_25g.txt")})
    assert found["isolation_db"] == pytest.approx(target, abs=0.01)


# Fourier amplitude
def test_amplitude_on_uneven_grid():
    time = time_grid(0.0, 40 / CARRIER)
    values = 0.2 + sine(0.35, CARRIER, 0.9)(time) + sine(0.05, 3 * CARRIER)(time)
    assert figures.amplitude(time, values, CARRIER) == pytest.approx(0.35, rel=1e-3)
    assert figures.amplitude(time, values, 3 * CARRIER) == pytest.approx(0.05, rel=1e-3)


# Stress
def stress_circuit():
    circuit = Circuit("correlator", list(CORRELATOR_PORTS))
    circuit.add("QFIRST", "npn13G2", {"Nx": 1}, {"C": "MIDP", "B": "TBP", "E": "EA"})
    circuit.add("QLAST", "npn13G2", {"Nx": 1}, {"C": "VDD", "B": "MIDN", "E": "SHIFTN"})
    circuit.add("MLOW", "pmos", {}, {"D": "NGATE", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
    return circuit


def stress_run(folder, first_peak, last_peak, drop=None):
    """QFIRST peaks at first_peak and QLAST at last_peak, each at its own time."""
    def pulse(time, centre):
        return np.clip(1.5 - np.abs(time - centre) / 100e-12, 0.0, 1.0)

    waves = {
        "v(xdut.midp)": lambda time: 0.4 + (first_peak - 0.4) * pulse(time, 1e-9),
        "v(xdut.ea)": constant(0.0),
        "v(vdd)": constant(1.5),
        "v(xdut.shiftn)": lambda time: 1.1 - (last_peak - 0.4) * pulse(time, 3e-9),
        "v(xdut.ngate)": constant(0.1),
        "v(xdut.pgate)": constant(0.5),
    }
    waves.pop(drop, None)
    write_run(folder / "run.txt", waves)
    return figures.read_wrdata(folder / "run.txt")


@pytest.mark.parametrize("first_peak, last_peak", [(2.0, 1.5), (1.5, 2.0)], ids=["first", "last"])
def test_vce_max(tmp_path, first_peak, last_peak):
    found = figures.stress([stress_run(tmp_path, first_peak, last_peak)], stress_circuit())
    assert found["vce_max_v"] == pytest.approx(2.0, abs=1e-6)


def test_vce_max_over_runs(tmp_path):
    runs = [stress_run(tmp_path, 1.0, 1.2), stress_run(tmp_path, 1.7, 1.1)]
    assert figures.stress(runs, stress_circuit())["vce_max_v"] == pytest.approx(1.7, abs=1e-6)


def test_lv_vmax_counts_negative_difference(tmp_path):
    # Every terminal difference of the PMOS is negative or zero, largest in size 1.4 V (drain to source)
    found = figures.stress([stress_run(tmp_path, 1.0, 1.0)], stress_circuit())
    assert found["lv_vmax_v"] == pytest.approx(1.4, abs=1e-9)


def test_stress_missing_column(tmp_path):
    with pytest.raises(measure.MeasureError, match=r"v\(xdut\.ea\)"):
        figures.stress([stress_run(tmp_path, 2.0, 1.5, drop="v(xdut.ea)")], stress_circuit())


def deck_probes(deck):
    with open(os.path.join(BENCHES, deck)) as handle:
        match = re.search(r"^set probes = \((.*)\)", handle.read(), re.MULTILINE)
    return match.group(1).split()


@pytest.mark.parametrize("deck", ["gain.sp", "iso.sp", "two_tone.sp"])
def test_decks_probe_every_stressed_net(tmp_path, deck):
    probes = deck_probes(deck)
    write_run(tmp_path / "run.txt", {name: constant(0.1 * (index + 1)) for index, name in enumerate(probes)})
    found = figures.stress([figures.read_wrdata(tmp_path / "run.txt")], correlator())
    assert sorted(found) == ["lv_vmax_v", "vce_max_v"]
    assert all(math.isfinite(value) for value in found.values())


# Input failures
HEADER = "time v(rfp) v(rfn)\n"
ROWS = "0.0 0.1 0.2\n1e-12 0.1 0.2\n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    HEADER,
    HEADER + "0.0 0.1 0.2\n",
    HEADER + ROWS + "2e-12 abc 0.2\n",
    HEADER + ROWS + "2e-12 nan 0.2\n",
    HEADER + ROWS + "2e-12 0.1\n",
    HEADER + ROWS + "2e-12 0.1 0.2 0.3\n",
    "0.0 0.1 0.2\n" + ROWS,
    HEADER + ROWS + "0.5e-12 0.1 0.2\n",
], ids=["empty", "blank", "header_only", "one_row", "abc", "nan", "short_row", "long_row", "no_header",
        "time_backwards"])
def test_bad_file(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        figures.read_wrdata(tmp_path / "run.txt")


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.read_wrdata(tmp_path / "run.txt")


# Script
def run_script(bench, environment):
    merged = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    merged.update(environment)
    return subprocess.run([sys.executable, SCRIPT, bench], env=merged, capture_output=True, text=True, cwd=ROOT)


def iso_run(folder):
    waves = {name: constant(0.5) for name in deck_probes("iso.sp")}
    waves.update(differential("t", sine(0.35, CARRIER)))
    waves.update(differential("rf", sine(0.35e-3, CARRIER)))
    write_run(folder / "iso_25g.txt", waves)


def test_script(tmp_path):
    iso_run(tmp_path)
    result = run_script("iso", {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    found = measure.parse_figures(result.stdout, ["isolation_db", "vce_max_v", "lv_vmax_v"])
    assert found["isolation_db"] == pytest.approx(60, abs=0.01)


def test_script_without_folder():
    result = run_script("iso", {})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_script_unknown_bench(tmp_path):
    iso_run(tmp_path)
    result = run_script("noise", {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "noise" in result.stderr
    assert result.stdout == ""


def test_script_missing_file(tmp_path):
    result = run_script("two_tone", {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "two_tone_25g.txt" in result.stderr
    assert result.stdout == ""


def test_psrr_needs_both_ac_files(tmp_path):
    (tmp_path / "psrr_ac.txt").write_text("frequency ix_re ix_im\n1e8 1e-6 0.0\n")
    with pytest.raises(measure.MeasureError):
        figures.figures("psrr", str(tmp_path), correlator())

    # with the window-open file as well, both figures print and psrr_db is the worse of the two
    (tmp_path / "psrr_window.txt").write_text("frequency ix_re ix_im\n1e8 2e-6 0.0\n")
    found = figures.figures("psrr", str(tmp_path), correlator())
    assert found["psrr_hold_db"] == pytest.approx(found["psrr_window_db"] + 20 * math.log10(2), abs=1e-9)
    assert found["psrr_db"] == found["psrr_window_db"]
