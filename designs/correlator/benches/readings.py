"""Correlator reading figures"""

import cmath
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from designs.correlator.benches import sequence, tables as result_tables  # noqa: E402
from gusset import measure  # noqa: E402

THRESHOLD = 0.6
PSRR_FREQUENCY = 100e6
FREQUENCY_TOLERANCE = 0.01
AC_COLUMNS = ("frequency", "ix_re", "ix_im")

# A figure that an inverted or dead output enters reads these, so that its row fails
BROKEN_RATIO = -1.0
BROKEN_PERCENT = 1000.0

# Falling INT edges in each run, two per reading
EDGES = {
    "hold_run.txt": 4, "hold_fresh.txt": 2,
    "carry_run.txt": 4, "carry_fresh.txt": 2,
    "pulse_run.txt": 2, "pulse_self.txt": 2,
    "pulse_run_light.txt": 2, "pulse_self_light.txt": 2,
    "pulse_run_heavy.txt": 2, "pulse_self_heavy.txt": 2,
    "mismatch.txt": 4,
}

FILES = {
    "hold": ["hold_run.txt", "hold_fresh.txt"],
    "carry": ["carry_run.txt", "carry_fresh.txt"],
    "pulse": ["pulse_run.txt", "pulse_self.txt"],
    "pulse_load": ["pulse_run_light.txt", "pulse_self_light.txt", "pulse_run_heavy.txt", "pulse_self_heavy.txt"],
    "mismatch": ["mismatch.txt"],
    "psrr": ["psrr_ac.txt"],
    "current": ["current.txt"],
}


def table(tables, name):
    if name not in tables:
        raise measure.MeasureError(f"the run {name} is missing")
    return tables[name]


def column(columns, name, key):
    if key not in columns:
        raise measure.MeasureError(f"{name} has no column {key}")
    return columns[key]


def crossings(columns, name, key, rising):
    """Times at which a control crosses 0.6 V, rising or falling, at the middle of each edge."""
    time, level = column(columns, name, "time"), column(columns, name, key)
    if rising:
        found = np.flatnonzero((level[:-1] < THRESHOLD) & (level[1:] >= THRESHOLD))
    else:
        found = np.flatnonzero((level[:-1] > THRESHOLD) & (level[1:] <= THRESHOLD))
    before, after = level[found], level[found + 1]
    return time[found] + (before - THRESHOLD) / (before - after) * (time[found + 1] - time[found])


def closes(columns, name, needed):
    """t_c of every window in the run, from the INT edges falling through 0.6 V."""
    crossing = crossings(columns, name, "v(int)", rising=False)
    if len(crossing) < needed:
        raise measure.MeasureError(f"{name}: INT falls {len(crossing)} of the {needed} times needed")
    return crossing - sequence.EDGE / 2


def at(columns, name, values, moment):
    """Values at moment, interpolated; the run must cover it."""
    time = column(columns, name, "time")
    if moment > time[-1]:
        raise measure.MeasureError(f"{name}: the run stops at {time[-1]:.6g} s, before the {moment:.6g} s needed")
    if moment < time[0]:
        raise measure.MeasureError(f"{name}: the run starts at {time[0]:.6g} s, after the {moment:.6g} s needed")
    return float(np.interp(moment, time, values))


def output(columns, name):
    return column(columns, name, "v(outp)") - column(columns, name, "v(outn)")


def pair(columns, name, number):
    return column(columns, name, f"v(xdut.h{number}p)") - column(columns, name, f"v(xdut.h{number}n)")


def reading_close(columns, name, back):
    """t_c of the back-th reading from the end of the run."""
    return closes(columns, name, EDGES[name])[-2 * back + 1]


def share_start(columns, name, close):
    """Start of the SHARE edge that follows t_c; it must come before t_v."""
    rises = crossings(columns, name, "v(share)", rising=True) - sequence.EDGE / 2
    after = rises[(rises > close) & (rises < close + sequence.VALID_DELAY)]
    if len(after) == 0:
        raise measure.MeasureError(f"{name}: SHARE does not rise between t_c at {close:.6g} s and t_v")
    return float(after[0])


def valid(columns, name, back=1):
    """t_v of the back-th reading from the end, once SHARE has joined the pairs to the outputs."""
    close = reading_close(columns, name, back)
    share_start(columns, name, close)
    return close + sequence.VALID_DELAY


def held(tables, name, back=1):
    """V_out at t_v of the back-th reading from the end of the run."""
    columns = table(tables, name)
    return at(columns, name, output(columns, name), valid(columns, name, back))


def before_share(tables, name, number, back=1):
    """One hold pair alone, just before SHARE joins both pairs to the outputs."""
    columns = table(tables, name)
    moment = share_start(columns, name, reading_close(columns, name, back))
    return at(columns, name, pair(columns, name, number), moment)


def shared(first, second, hold_capacitance, load_capacitance):
    """Output once SHARE joins two pairs of C_h, charged to first and second, to a dumped load."""
    if not (hold_capacitance > 0 and load_capacitance >= 0):
        raise measure.MeasureError(f"capacitances {hold_capacitance!r} and {load_capacitance!r} F are not valid")
    return hold_capacitance * (first + second) / (2 * hold_capacitance + load_capacitance)


def openings(tables, name, back=1):
    """Differential X at the opening of window 1 and of window 2 of a reading."""
    columns = table(tables, name)
    close = reading_close(columns, name, back)
    rises = crossings(columns, name, "v(int)", rising=True) - sequence.EDGE / 2
    before = rises[rises < close]
    if len(before) < 2:
        raise measure.MeasureError(f"{name}: INT rises {len(before)} times before t_c, not twice")
    x = column(columns, name, "v(xdut.xp)") - column(columns, name, "v(xdut.xn)")
    return tuple(at(columns, name, x, moment) for moment in before[-2:])


def finite(found):
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"{', '.join(bad)} is not finite")
    return found


def hold_figures(columns, name, fresh, back=1):
    """Smallest signed output over [t_v, t_v + 2.3 ns] over the fresh value, end points included."""
    start = valid(columns, name, back)
    time, difference = columns["time"], output(columns, name)
    end = start + sequence.HOLD_LENGTH
    inside = (time > start) & (time < end)
    edges = [at(columns, name, difference, moment) for moment in (start, end)]
    lowest = float(np.min(np.concatenate([edges, difference[inside]])))
    ratio = lowest / fresh if fresh > 0 else BROKEN_RATIO
    return ratio, lowest, end


def hold(tables):
    run = table(tables, "hold_run.txt")

    # The fresh run is reading B alone from the operating point, read at its own t_v
    fresh = held(tables, "hold_fresh.txt")
    ratio, lowest, end = hold_figures(run, "hold_run.txt", fresh)

    # Read the residue after DUMP rises again
    residue = at(run, "hold_run.txt", output(run, "hold_run.txt"),
                 end + sequence.SHARE_TO_DUMP + sequence.RESIDUE_DELAY)
    residue_pct = abs(residue) / fresh * 100 if fresh > 0 else BROKEN_PERCENT
    return finite({"hold_ratio": ratio, "dump_residue_pct": residue_pct,
                   "held_mv": fresh * 1e3, "hold_min_mv": lowest * 1e3})


def carry(tables):
    after = held(tables, "carry_run.txt")
    fresh = held(tables, "carry_fresh.txt")
    carry_pct = abs(after - fresh) / fresh * 100 if fresh > 0 else BROKEN_PERCENT
    return finite({"carry_over_pct": carry_pct, "carry_fresh_mv": fresh * 1e3, "carry_after_mv": after * 1e3})


def over_self_db(pulse, alone):
    # Keep the pulse reading signed, so an inverted one reads -120 dB
    return 20 * math.log10(max(pulse / max(abs(alone), 1e-9), 1e-6))


def pair_figures(tables, pulse_run, self_run, pulse_back=1, self_back=1, suffix=""):
    """Pulse over template alone at t_v and for window 1 alone, with X at both openings."""
    reading, alone = held(tables, pulse_run, pulse_back), held(tables, self_run, self_back)
    window = before_share(tables, pulse_run, 1, pulse_back)
    window_alone = before_share(tables, self_run, 1, self_back)
    second = before_share(tables, pulse_run, 2, pulse_back)
    pulse_x, self_x = openings(tables, pulse_run, pulse_back), openings(tables, self_run, self_back)
    found = {"pulse_over_self_db": over_self_db(reading, alone),
             "window_over_self_db": over_self_db(window, window_alone),
             "pulse_mv": reading * 1e3, "self_mv": alone * 1e3,
             "window_pulse_mv": window * 1e3, "window_self_mv": window_alone * 1e3,
             "second_pulse_mv": second * 1e3,
             "x_open_self_mv": self_x[0] * 1e3, "x_step_self_mv": (self_x[1] - self_x[0]) * 1e3,
             "x_step_pulse_mv": (pulse_x[1] - pulse_x[0]) * 1e3}
    return {f"{key}{suffix}": value for key, value in found.items()}


def pulse(tables):
    return finite(pair_figures(tables, "pulse_run.txt", "pulse_self.txt"))


def pulse_load(tables):
    found = {}
    for tag in ("light", "heavy"):
        found.update(pair_figures(tables, f"pulse_run_{tag}.txt", f"pulse_self_{tag}.txt", suffix=f"_{tag}"))
    return finite(found)


def mismatch(tables):
    """The template alone, then the monopulse and its hold, in one run of one sample."""
    found = pair_figures(tables, "mismatch.txt", "mismatch.txt", pulse_back=1, self_back=2)
    columns = table(tables, "mismatch.txt")
    reading = found["pulse_mv"] / 1e3
    ratio, lowest, _ = hold_figures(columns, "mismatch.txt", reading)
    found.update({"hold_ratio": ratio, "hold_min_mv": lowest * 1e3})
    return finite(found)


def read_ac(path):
    """The single row of an AC result with exactly the columns frequency, ix_re and ix_im."""
    lines = result_tables.table_lines(path)
    names = lines[0]
    if sorted(names) != sorted(AC_COLUMNS):
        raise measure.MeasureError(f"{path}: the header names {' '.join(names)}, not {' '.join(AC_COLUMNS)}")
    if len(lines) != 2:
        raise measure.MeasureError(f"{path} holds {len(lines) - 1} rows of data, not one")

    fields = lines[1]
    if len(fields) != len(names):
        raise measure.MeasureError(f"{path} line 2: {len(fields)} values under {len(names)} names")
    values = [measure.number(field, name) for name, field in zip(names, fields)]
    return {name: np.array([value]) for name, value in zip(names, values)}


def window_phasor(opening, closing, frequency):
    """Integral of exp(j 2 pi f t) over one window."""
    omega = 2 * math.pi * frequency
    return (cmath.exp(1j * omega * closing) - cmath.exp(1j * omega * opening)) / (1j * omega)


def psrr(tables, hold_capacitance, load_capacitance):
    """Held error of one reading from the ripple current into X, at the worst ripple phase.

    Each window integrates the current onto its own pair, pair 2 crossed, and SHARE joins both pairs
    to the dumped outputs.
    """
    if not (math.isfinite(hold_capacitance) and hold_capacitance > 0):
        raise measure.MeasureError(f"hold capacitance {hold_capacitance!r} F is not a positive value")
    columns = table(tables, "psrr_ac.txt")
    row = {name: column(columns, "psrr_ac.txt", name) for name in AC_COLUMNS}
    if any(len(values) != 1 for values in row.values()):
        raise measure.MeasureError("psrr_ac.txt must hold exactly one row")
    frequency = float(row["frequency"][0])
    if not abs(frequency - PSRR_FREQUENCY) <= FREQUENCY_TOLERANCE * PSRR_FREQUENCY:
        raise measure.MeasureError(f"psrr_ac.txt is taken at {frequency:.6g} Hz, not {PSRR_FREQUENCY:g} Hz")
    current = abs(complex(row["ix_re"][0], row["ix_im"][0]))

    # A differential current i moves a pair by 2 i / C_h per second; window 2 is crossed
    first, second = (window_phasor(opening, closing, frequency) for opening, closing in sequence.windows())
    pairs = [2 * current * phasor / hold_capacitance for phasor in (first, -second)]
    error = abs(shared(*pairs, hold_capacitance, load_capacitance))
    return finite({"psrr_db": 20 * math.log10(1 / max(error, 1e-15)),
                   "ripple_current_ua": current * 1e6, "error_mv_per_v": error * 1e3})


def psrr_worst(hold, window):
    """The worse of the ripple with X held by its reset and with a window open.

    The stage 2 bases are tied to their bias while INT is low, so the held state alone would miss
    what the ripple drives through stage 1 while a window integrates.
    """
    found = {"psrr_hold_db": hold["psrr_db"], "ripple_current_ua": hold["ripple_current_ua"],
             "error_mv_per_v": hold["error_mv_per_v"], "psrr_window_db": window["psrr_db"],
             "ripple_window_ua": window["ripple_current_ua"], "error_window_mv_per_v": window["error_mv_per_v"]}
    found["psrr_db"] = min(hold["psrr_db"], window["psrr_db"])
    return finite(found)


def psrr_transient(runs, reference, amplitude):
    """PSRR in dB from readings with a VDD ripple of amplitude against one without."""
    if not runs:
        raise measure.MeasureError("no rippled readings to compare")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasureError(f"ripple amplitude {amplitude!r} V is not a positive value")

    def value(columns, name):
        moment = closes(columns, name, 2)[-1] + sequence.VALID_DELAY
        return at(columns, name, output(columns, name), moment)

    clean = value(reference, "the reference reading")
    errors = [abs(value(columns, f"rippled reading {index}") - clean) for index, columns in enumerate(runs)]
    rejection = 20 * math.log10(amplitude / max(max(errors), 1e-15))
    return finite({"psrr_transient_db": rejection})["psrr_transient_db"]


def current(tables):
    columns = table(tables, "current.txt")
    time = column(columns, "current.txt", "time")
    supply = -column(columns, "current.txt", "i(vdd)")
    if time[0] != 0:
        raise measure.MeasureError(f"current.txt starts at {time[0]:.6g} s, not at the operating point")
    operating = float(supply[0])
    average = float(result_tables.mean(time, supply))
    return finite({"idd_op_ma": operating * 1e3, "idd_avg_ma": average * 1e3,
                   "idd_ma": max(operating, average) * 1e3})
