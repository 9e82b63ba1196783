"""Correlator reading figures"""

import cmath
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from designs.correlator.benches import figures, sequence  # noqa: E402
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
}

FILES = {
    "hold": ["hold_run.txt", "hold_fresh.txt"],
    "carry": ["carry_run.txt", "carry_fresh.txt"],
    "pulse": ["pulse_run.txt", "pulse_self.txt"],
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


def closes(columns, name, needed):
    """t_c of every window in the run, from the INT edges falling through 0.6 V."""
    time, level = column(columns, name, "time"), column(columns, name, "v(int)")
    falling = np.flatnonzero((level[:-1] > THRESHOLD) & (level[1:] <= THRESHOLD))
    before, after = level[falling], level[falling + 1]
    crossing = time[falling] + (before - THRESHOLD) / (before - after) * (time[falling + 1] - time[falling])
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


def held(tables, name, back=1):
    """V_out at the back-th INT fall from the end of the run."""
    columns = table(tables, name)
    moment = closes(columns, name, EDGES[name])[-back]
    return at(columns, name, output(columns, name), moment)


def finite(found):
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"{', '.join(bad)} is not finite")
    return found


def hold(tables):
    run = table(tables, "hold_run.txt")

    # The fresh run is reading B alone from the operating point, read when its own INT falls
    close = closes(run, "hold_run.txt", EDGES["hold_run.txt"])[-1]
    fresh = held(tables, "hold_fresh.txt")

    # Take the smallest signed output over the hold, end points included
    time, difference = run["time"], output(run, "hold_run.txt")
    end = close + sequence.HOLD_LENGTH
    inside = (time > close) & (time < end)
    edges = [at(run, "hold_run.txt", difference, moment) for moment in (close, end)]
    lowest = float(np.min(np.concatenate([edges, difference[inside]])))

    # Read the residue after DUMP rises again
    residue = at(run, "hold_run.txt", difference, end + sequence.RESIDUE_DELAY)

    if fresh > 0:
        ratio, residue_pct = lowest / fresh, abs(residue) / fresh * 100
    else:
        ratio, residue_pct = BROKEN_RATIO, BROKEN_PERCENT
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


def pulse(tables):
    reading, alone = held(tables, "pulse_run.txt"), held(tables, "pulse_self.txt")

    # Read window 1 on its own too, before POL chops the template
    window, window_alone = held(tables, "pulse_run.txt", back=2), held(tables, "pulse_self.txt", back=2)
    return finite({"pulse_over_self_db": over_self_db(reading, alone),
                   "window_over_self_db": over_self_db(window, window_alone),
                   "pulse_mv": reading * 1e3, "self_mv": alone * 1e3,
                   "window_pulse_mv": window * 1e3, "window_self_mv": window_alone * 1e3})


def read_ac(path):
    """The single row of an AC result with exactly the columns frequency, ix_re and ix_im."""
    lines = figures.table_lines(path)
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


def psrr(tables, side_capacitance):
    if not (math.isfinite(side_capacitance) and side_capacitance > 0):
        raise measure.MeasureError(f"side capacitance {side_capacitance!r} F is not a positive value")
    columns = table(tables, "psrr_ac.txt")
    row = {name: column(columns, "psrr_ac.txt", name) for name in AC_COLUMNS}
    if any(len(values) != 1 for values in row.values()):
        raise measure.MeasureError("psrr_ac.txt must hold exactly one row")
    frequency = float(row["frequency"][0])
    if not abs(frequency - PSRR_FREQUENCY) <= FREQUENCY_TOLERANCE * PSRR_FREQUENCY:
        raise measure.MeasureError(f"psrr_ac.txt is taken at {frequency:.6g} Hz, not {PSRR_FREQUENCY:g} Hz")
    current = abs(complex(row["ix_re"][0], row["ix_im"][0]))

    # Window 2 is crossed by POL, so its charge subtracts
    first, second = (window_phasor(opening, closing, frequency) for opening, closing in sequence.windows())
    error = 2 / side_capacitance * current * abs(first - second)
    return finite({"psrr_db": 20 * math.log10(1 / max(error, 1e-15)),
                   "ripple_current_ua": current * 1e6, "error_mv_per_v": error * 1e3})


def psrr_transient(runs, reference, amplitude):
    """PSRR in dB from readings with a VDD ripple of amplitude against one without."""
    if not runs:
        raise measure.MeasureError("no rippled readings to compare")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasureError(f"ripple amplitude {amplitude!r} V is not a positive value")

    def value(columns, name):
        moment = closes(columns, name, 2)[-1]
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
    average = float(figures.mean(time, supply))
    return finite({"idd_op_ma": operating * 1e3, "idd_avg_ma": average * 1e3,
                   "idd_ma": max(operating, average) * 1e3})
