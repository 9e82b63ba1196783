"""Correlator reading figures"""

import math
import re

import numpy as np
import pytest

from designs.correlator.benches import figures, readings, sequence
from gusset import measure

HELD = 20e-3
HOLD = sequence.HOLD_LENGTH
FIRST = sequence.READING_START
SECOND = FIRST + sequence.close() + sequence.FOLLOWED_HOLD
VALID = sequence.valid(SECOND)
END = VALID + HOLD
RESIDUE = END + sequence.SHARE_TO_DUMP + sequence.RESIDUE_DELAY
STOP = RESIDUE + 0.2e-9


# Synthetic runs
def time_grid(stop):
    """Uneven steps between 0.2 and 0.5 ps, like a transient with a 0.5 ps ceiling."""
    steps = np.random.default_rng(3).uniform(0.2e-12, 0.5e-12, int(stop / 0.35e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def write_columns(path, time, columns):
    header = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.12e", header=header, comments="")
    return figures.read_wrdata(path)


def gate(time, rise, fall=None):
    """A 0/1.2 V pulse whose edges begin at rise and fall; no fall stays high."""
    level = np.clip((time - rise) / sequence.EDGE, 0, 1)
    if fall is not None:
        level = level - np.clip((time - fall) / sequence.EDGE, 0, 1)
    return 1.2 * level


def reading(start, held, before=0.0, left=0.0, settle=0.1e-9):
    """Output knots of one reading: DUMP takes before to left, and SHARE takes it to left + held."""
    share = sequence.share(start)
    return [(start, before), (start + sequence.DUMP_LENGTH, left), (share, left),
            (share + settle, left + held)]


def pair_knots(start, value):
    """Pair 1 of one reading: dumped, then window 1's pulse charges it to value."""
    pulse = sequence.pulses(start)[0]
    return [(start, 0.0), (start + sequence.DUMP_LENGTH, 0.0), (pulse, 0.0),
            (pulse + sequence.PULSE_LENGTH, value)]


def x_knots(start, level, step):
    """X rests at level before window 1 and at level + step before window 2."""
    first, second = sequence.windows(start)
    return [(start, level), (first[1], level), (first[1] + 0.3e-9, level + step), (second[1], level + step)]


def write_readings(path, starts, knots, stop, pair=None, x=None, extra_dump=False, share=True, drop=None):
    """Readings at starts, the output following knots, pair 1 following pair and X following x."""
    time = time_grid(stop)
    dumps = [*starts] + ([starts[-1] + sequence.close() + sequence.FOLLOWED_HOLD + HOLD] if extra_dump else [])
    windows = [sequence.windows(start) for start in starts]
    shares = []
    for start in starts:
        later = [dump for dump in dumps if dump > sequence.share(start)]
        shares.append((sequence.share(start), min(later) - sequence.SHARE_TO_DUMP if later else None))

    def follow(points):
        points = np.array(points or [(0.0, 0.0)])
        return np.interp(time, points[:, 0], points[:, 1])

    output, first, bridge = follow(knots), follow(pair), follow(x)
    columns = {
        "v(int)": sum(gate(time, *window) for pair_of in windows for window in pair_of),
        "v(dump)": sum(gate(time, start, start + sequence.DUMP_LENGTH) for start in dumps),
        "v(pol)": sum(gate(time, one[1] + 0.2e-9, two[1] + 0.2e-9) for one, two in windows),
        "v(share)": sum(gate(time, *edges) for edges in shares) if share else 0 * time,
        "v(outp)": 0.5 + output / 2, "v(outn)": 0.5 - output / 2,
        "v(xdut.h1p)": 0.5 + first / 2, "v(xdut.h1n)": 0.5 - first / 2,
        "v(xdut.h2p)": 0.5 + 0 * time, "v(xdut.h2n)": 0.5 + 0 * time,
        "v(xdut.xp)": 0.5 + bridge / 2, "v(xdut.xn)": 0.5 - bridge / 2,
    }
    columns.pop(drop, None)
    return write_columns(path, time, columns)


def hold_run(path, first, second, hold=None, left=0.0, residue=0.0, stop=STOP, drop=None):
    """Reading A holding first, then reading B holding second and following hold (offset from t_v, value)."""
    hold = hold or [(HOLD, left + second)]
    knots = reading(FIRST, first) + reading(SECOND, second, before=first, left=left)
    knots += [(VALID + offset, value) for offset, value in hold]
    knots += [(END + sequence.SHARE_TO_DUMP, hold[-1][1]), (RESIDUE - 0.2e-9, residue), (STOP, residue)]
    return write_readings(path, [FIRST, SECOND], knots, stop, extra_dump=True, drop=drop)


def hold_figures(folder, second=HELD, fresh=HELD, **options):
    return readings.hold({"hold_run.txt": hold_run(folder / "hold_run.txt", -3 * HELD, second, **options),
                          "hold_fresh.txt": single(folder / "hold_fresh.txt", fresh)})


def single(path, held, window=None, x=(0.0, 0.0), share=True, drop=None, stop=None):
    """One reading from the operating point, run up to just past its t_v."""
    stop = stop or sequence.valid(FIRST) + 0.1e-9
    knots = reading(FIRST, held) + [(stop, held)]
    window = held / 2 if window is None else window
    return write_readings(path, [FIRST], knots, stop, pair=pair_knots(FIRST, window),
                          x=x_knots(FIRST, *x), share=share, drop=drop)


# Hold
@pytest.mark.parametrize("ratio", [0.905, 0.895])
def test_hold_ratio_near_limit(tmp_path, ratio):
    found = hold_figures(tmp_path, hold=[(HOLD, ratio * HELD)])
    assert found["hold_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert (found["hold_ratio"] >= 0.9) == (ratio > 0.9)
    assert found["held_mv"] == pytest.approx(HELD * 1e3, rel=1e-6)
    assert found["hold_min_mv"] == pytest.approx(ratio * HELD * 1e3, rel=1e-3)


@pytest.mark.parametrize("hold, lowest", [
    ([(0.4 * HOLD, 0.85 * HELD), (HOLD, 0.95 * HELD)], 0.85),
    ([(0.5 * HOLD, 1.02 * HELD), (HOLD, 0.87 * HELD)], 0.87),
], ids=["middle", "end"])
def test_hold_finds_smallest(tmp_path, hold, lowest):
    assert hold_figures(tmp_path, hold=hold)["hold_ratio"] == pytest.approx(lowest, abs=1e-3)


def test_hold_inverted_fails(tmp_path):
    # DR21: a held -5 mV that droops to -2 mV once read 1.0
    found = hold_figures(tmp_path, second=-5e-3, fresh=-5e-3, hold=[(HOLD, -2e-3)])
    assert found["hold_ratio"] == readings.BROKEN_RATIO
    assert found["dump_residue_pct"] == readings.BROKEN_PERCENT


def test_hold_reference_from_fresh_run(tmp_path):
    # Reading A leaves -3 HELD behind, so reading B holds -2 HELD
    found = hold_figures(tmp_path, left=-3 * HELD)
    assert found["held_mv"] == pytest.approx(HELD * 1e3, rel=1e-6)
    assert found["hold_ratio"] == pytest.approx(-2, abs=1e-3)


def test_dump_residue(tmp_path):
    found = hold_figures(tmp_path, residue=0.03 * HELD)
    assert found["dump_residue_pct"] == pytest.approx(3, abs=0.02)


def test_hold_short_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="stops"):
        hold_figures(tmp_path, stop=RESIDUE - 0.1e-9)


def test_hold_missing_column(tmp_path):
    with pytest.raises(measure.MeasureError, match=r"hold_run.txt has no column v\(outn\)"):
        hold_figures(tmp_path, drop="v(outn)")


# Carry-over
@pytest.mark.parametrize("after, exceeds", [(1.105, True), (0.895, True), (1.095, False)],
                         ids=["high", "low", "inside"])
def test_carry_over(tmp_path, after, exceeds):
    knots = reading(FIRST, 10 * HELD) + reading(SECOND, after * HELD, before=10 * HELD)
    stop = VALID + 0.1e-9
    run = write_readings(tmp_path / "carry_run.txt", [FIRST, SECOND], knots + [(stop, after * HELD)], stop)
    found = readings.carry({"carry_run.txt": run, "carry_fresh.txt": single(tmp_path / "carry_fresh.txt", HELD)})
    assert found["carry_over_pct"] == pytest.approx(abs(after - 1) * 100, abs=1e-3)
    assert (found["carry_over_pct"] > 10) == exceeds
    assert found["carry_after_mv"] == pytest.approx(after * HELD * 1e3, rel=1e-6)


def test_carry_too_few_edges(tmp_path):
    tables = {"carry_run.txt": single(tmp_path / "carry_run.txt", HELD),
              "carry_fresh.txt": single(tmp_path / "carry_fresh.txt", HELD)}
    with pytest.raises(measure.MeasureError, match="carry_run.txt: INT falls 2 of the 4 times"):
        readings.carry(tables)


# Pulse over self
@pytest.mark.parametrize("pulse, alone, expected", [
    (40e-3, 1e-3, 20 * math.log10(40)),
    (20e-3, 5e-3, 20 * math.log10(4)),
    (1e-3, -3e-3, 20 * math.log10(1 / 3)),
    (-20e-3, 1e-3, -120.0),
], ids=["passes", "large_self", "self_above_pulse", "inverted"])
def test_pulse_over_self(tmp_path, pulse, alone, expected):
    found = readings.pulse({"pulse_run.txt": single(tmp_path / "pulse_run.txt", pulse),
                            "pulse_self.txt": single(tmp_path / "pulse_self.txt", alone)})
    assert found["pulse_over_self_db"] == pytest.approx(expected, abs=1e-4)
    assert found["window_over_self_db"] == pytest.approx(expected, abs=1e-4)
    assert (found["pulse_over_self_db"] >= 20) == (expected >= 20)
    assert found["window_pulse_mv"] == pytest.approx(pulse / 2 * 1e3, rel=1e-6)
    assert found["self_mv"] == pytest.approx(alone * 1e3, rel=1e-6)


def test_output_read_at_valid_not_before(tmp_path):
    # The output is still on its way at t_c + 0.2 ns and only reaches HELD at t_v
    settle = sequence.VALID_DELAY - sequence.SHARE_DELAY
    stop = sequence.valid(FIRST) + 0.1e-9
    knots = reading(FIRST, HELD, settle=settle) + [(stop, HELD)]
    run = write_readings(tmp_path / "pulse_run.txt", [FIRST], knots, stop, pair=pair_knots(FIRST, HELD / 2))
    found = readings.pulse({"pulse_run.txt": run, "pulse_self.txt": single(tmp_path / "pulse_self.txt", 1e-3)})
    assert found["pulse_mv"] == pytest.approx(HELD * 1e3, rel=1e-3)


def test_share_that_never_rises_fails(tmp_path):
    # The outputs hold the dumped level, and no reading may be taken from them
    tables = {"pulse_run.txt": single(tmp_path / "pulse_run.txt", 0.0, window=HELD / 2, share=False),
              "pulse_self.txt": single(tmp_path / "pulse_self.txt", 1e-3)}
    with pytest.raises(measure.MeasureError, match="SHARE does not rise"):
        readings.pulse(tables)


def test_missing_share_trace_fails(tmp_path):
    tables = {"pulse_run.txt": single(tmp_path / "pulse_run.txt", HELD, drop="v(share)"),
              "pulse_self.txt": single(tmp_path / "pulse_self.txt", 1e-3)}
    with pytest.raises(measure.MeasureError, match=r"no column v\(share\)"):
        readings.pulse(tables)


def test_garbled_share_trace_fails(tmp_path):
    single(tmp_path / "pulse_run.txt", HELD)
    lines = (tmp_path / "pulse_run.txt").read_text().splitlines()
    header = lines[0].split()
    fields = lines[40].split()
    fields[header.index("v(share)")] = "1.2.0"
    lines[40] = " ".join(fields)
    (tmp_path / "pulse_run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        figures.read_wrdata(tmp_path / "pulse_run.txt")


@pytest.mark.parametrize("first, second", [(30e-3, 10e-3), (10e-3, 30e-3)], ids=["first_larger", "second_larger"])
def test_shared_mean_of_two_pairs(first, second):
    # 97 fF pairs and a 50 fF load: 97 (30 + 10) / 244 = 15.90 mV in either order
    assert readings.shared(first, second, 97e-15, 50e-15) == pytest.approx(15.9016e-3, rel=1e-4)


@pytest.mark.parametrize("hold, load", [(0.0, 50e-15), (97e-15, -1e-15)], ids=["no_pair", "negative_load"])
def test_shared_rejects_bad_capacitance(hold, load):
    with pytest.raises(measure.MeasureError):
        readings.shared(1e-3, 1e-3, hold, load)


@pytest.mark.parametrize("column", ["v(xdut.h1p)", "v(xdut.h2n)", "v(xdut.xp)", "v(int)"])
def test_pulse_missing_column_fails(tmp_path, column):
    tables = {"pulse_run.txt": single(tmp_path / "pulse_run.txt", HELD, drop=column),
              "pulse_self.txt": single(tmp_path / "pulse_self.txt", 1e-3)}
    with pytest.raises(measure.MeasureError, match=re.escape(column)):
        readings.pulse(tables)


@pytest.mark.parametrize("step", [0.9e-3, -1.1e-3], ids=["inside", "past"])
def test_x_at_both_openings(tmp_path, step):
    tables = {"pulse_run.txt": single(tmp_path / "pulse_run.txt", HELD),
              "pulse_self.txt": single(tmp_path / "pulse_self.txt", 1e-3, x=(5e-3, step))}
    found = readings.pulse(tables)
    assert found["x_open_self_mv"] == pytest.approx(5, abs=1e-6)
    assert found["x_step_self_mv"] == pytest.approx(step * 1e3, abs=1e-6)
    assert (abs(found["x_step_self_mv"]) <= 1) == (abs(step) <= 1e-3)


def mismatch_run(path, alone, pulse, hold):
    """The template-alone reading, then the pulse reading and its hold (offset from t_v, value)."""
    valid = sequence.valid(SECOND)
    knots = reading(FIRST, alone) + reading(SECOND, pulse, before=alone)
    knots += [(valid, pulse)] + [(valid + offset, value) for offset, value in hold]
    knots += [(valid + HOLD + 0.1e-9, hold[-1][1])]
    pair = pair_knots(FIRST, alone / 2) + pair_knots(SECOND, pulse / 2)
    return write_readings(path, [FIRST, SECOND], knots, valid + HOLD + 0.1e-9, pair=pair)


@pytest.mark.parametrize("ratio", [0.905, 0.895])
def test_mismatch_hold_ratio_from_valid(tmp_path, ratio):
    # The output before t_v is the dumped level and must not count as the lowest point
    run = mismatch_run(tmp_path / "mismatch.txt", 0.5e-3, HELD, [(HOLD, ratio * HELD)])
    found = readings.mismatch({"mismatch.txt": run})
    assert found["hold_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert found["pulse_over_self_db"] == pytest.approx(20 * math.log10(HELD / 0.5e-3), abs=1e-3)
    assert found["self_mv"] == pytest.approx(0.5, rel=1e-4)


def test_mismatch_inverted_pulse_fails(tmp_path):
    run = mismatch_run(tmp_path / "mismatch.txt", 0.5e-3, -HELD, [(HOLD, -HELD)])
    found = readings.mismatch({"mismatch.txt": run})
    assert found["hold_ratio"] == readings.BROKEN_RATIO
    assert found["pulse_over_self_db"] == -120.0


# PSRR
def ac_table(folder, frequency, real, imaginary):
    (folder / "psrr_ac.txt").write_text(f"frequency ix_re ix_im\n{frequency!r} {real!r} {imaginary!r}\n")
    return {"psrr_ac.txt": readings.read_ac(folder / "psrr_ac.txt")}


def test_psrr_closed_form(tmp_path):
    hold, load = 97e-15, 50e-15
    found = readings.psrr(ac_table(tmp_path, 100.4e6, 3e-6, -4e-6), hold, load)

    # Integrate both windows by quadrature, window 2 with the opposite sign, and share onto the load
    phasors = []
    for opening, closing in sequence.windows():
        time = np.linspace(opening, closing, 200001)
        phasors.append(np.trapezoid(np.exp(2j * np.pi * 100.4e6 * time), time))
    error = 2 * 5e-6 * abs(phasors[0] - phasors[1]) / (2 * hold + load)
    assert found["error_mv_per_v"] == pytest.approx(error * 1e3, rel=1e-6)
    assert found["psrr_db"] == pytest.approx(-20 * math.log10(error), rel=1e-6)
    assert found["ripple_current_ua"] == pytest.approx(5, rel=1e-12)


def test_psrr_zero_current(tmp_path):
    assert readings.psrr(ac_table(tmp_path, 100e6, 0.0, 0.0), 97e-15, 50e-15)["psrr_db"] == pytest.approx(300)


def test_psrr_rejects_no_hold_capacitance(tmp_path):
    with pytest.raises(measure.MeasureError, match="hold capacitance"):
        readings.psrr(ac_table(tmp_path, 100e6, 3e-6, 0.0), 0.0, 50e-15)


def test_psrr_wrong_frequency(tmp_path):
    with pytest.raises(measure.MeasureError, match="Hz"):
        readings.psrr(ac_table(tmp_path, 102e6, 3e-6, 0.0), 97e-15, 50e-15)


@pytest.mark.parametrize("hold_db, window_db", [(40.0, 33.0), (33.0, 40.0)], ids=["window_worse", "hold_worse"])
def test_psrr_takes_the_worse_state(hold_db, window_db):
    def state(value):
        return {"psrr_db": value, "ripple_current_ua": 1.0, "error_mv_per_v": 1.0}
    found = readings.psrr_worst(state(hold_db), state(window_db))
    assert found["psrr_db"] == 33.0
    assert found["psrr_hold_db"] == hold_db and found["psrr_window_db"] == window_db


def test_psrr_transient(tmp_path):
    reference = single(tmp_path / "reference.txt", HELD)
    runs = [single(tmp_path / f"ripple_{index}.txt", HELD + error)
            for index, error in enumerate([0.1e-3, -0.3e-3, 0.2e-3])]
    assert readings.psrr_transient(runs, reference, 0.1) == pytest.approx(20 * math.log10(0.1 / 0.3e-3), abs=1e-4)


# Supply current
@pytest.mark.parametrize("start, settled, expected", [(7e-3, 3e-3, 7.0), (2e-3, 6e-3, 5.5)],
                         ids=["operating_point", "average"])
def test_current_picks_larger(tmp_path, start, settled, expected):
    time = time_grid(4e-9)
    supply = np.interp(time, [0, 1e-9, 4e-9], [start, settled, settled])
    found = readings.current({"current.txt": write_columns(tmp_path / "current.txt", time, {"i(vdd)": -supply})})
    assert found["idd_op_ma"] == pytest.approx(start * 1e3)
    assert found["idd_avg_ma"] == pytest.approx((start + settled) / 8 * 1e3 + settled * 0.75e3, rel=1e-4)
    assert found["idd_ma"] == pytest.approx(expected, rel=1e-4)


def test_current_missing_column(tmp_path):
    time = time_grid(1e-9)
    tables = {"current.txt": write_columns(tmp_path / "current.txt", time, {"i(vibias)": -np.ones_like(time)})}
    with pytest.raises(measure.MeasureError, match=r"i\(vdd\)"):
        readings.current(tables)


# Input failures
@pytest.mark.parametrize("bench", list(readings.FILES))
def test_missing_file(bench):
    run = {"psrr": lambda tables: readings.psrr(tables, 97e-15, 50e-15)}.get(bench, getattr(readings, bench))
    with pytest.raises(measure.MeasureError, match=readings.FILES[bench][0]):
        run({})


@pytest.mark.parametrize("text", [
    "",
    "frequency ix_re ix_im\n",
    "frequency ix_re ix_im\n1e8 abc 0.0\n",
    "frequency ix_re ix_im\n1e8 nan 0.0\n",
    "frequency ix_re ix_im\n1e8 1e-6\n",
    "frequency ix_re ix_im\n1e8 1e-6 0.0\n1e8 1e-6 0.0\n",
    "frequency ix_re\n1e8 1e-6\n",
    "frequency ix_re ix_im ix_abs\n1e8 1e-6 0.0 1e-6\n",
    "frequency ix_re ix_re\n1e8 1e-6 0.0\n",
], ids=["empty", "header_only", "garbled", "nan", "short_row", "two_rows", "missing_column", "extra_column",
        "repeated_name"])
def test_bad_ac_file(tmp_path, text):
    (tmp_path / "psrr_ac.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        readings.read_ac(tmp_path / "psrr_ac.txt")


def test_empty_run(tmp_path):
    (tmp_path / "hold_run.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        figures.read_wrdata(tmp_path / "hold_run.txt")
