"""Correlator bench figures"""

import itertools
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from designs.correlator import sizing  # noqa: E402
from designs.correlator.benches import readings  # noqa: E402
from designs.correlator.benches.tables import mean, read_wrdata  # noqa: E402
from designs.correlator.circuit import correlator  # noqa: E402
from gusset import measure  # noqa: E402

STOP = 5e-9
PERIODS = 40
CARRIER = 25e9
RF_AMPLITUDE = 1e-3
GAIN_FREQUENCIES = {"22g": 22e9, "25g": 25e9, "29g": 29e9}
THIN_OXIDE = ("nmos", "pmos")
MOS_TERMINALS = ("D", "G", "S", "bulk")

FILES = {
    "gain": [f"gain_{tag}_{phase}.txt" for tag in GAIN_FREQUENCIES for phase in ("in", "anti")],
    "iso": ["iso_25g.txt"],
    "two_tone": ["two_tone_25g.txt"],
}


def window(columns, frequency):
    """The last PERIODS periods of frequency before the end of the run."""
    time = columns["time"]
    end = time[-1]
    if end < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"the run stops at {end:.6g} s, short of its planned {STOP:g} s")
    start = end - PERIODS / frequency
    if start < time[0]:
        raise measure.MeasureError(f"the window starts at {start:.6g} s, before the first sample at {time[0]:.6g} s")

    # Keep the samples for the trapezoidal rule, with one interpolated at the window start
    inside = time > start
    return {name: np.concatenate([[np.interp(start, time, values)], values[inside]])
            for name, values in columns.items()}


def amplitude(time, values, frequency):
    """Fourier amplitude at frequency over a whole number of its periods."""
    phasor = np.trapezoid(values * np.exp(-2j * np.pi * frequency * time), time)
    return abs(2 * phasor / (time[-1] - time[0]))


def probe(columns, name):
    if name not in columns:
        raise measure.MeasureError(f"the data has no column {name}")
    return columns[name]


def output(columns):
    return probe(columns, "v(xdut.midp)") - probe(columns, "v(xdut.midn)")


def gain(tables):
    found = {}
    for tag, frequency in GAIN_FREQUENCIES.items():
        averages = {}
        for phase in ("in", "anti"):
            columns = window(tables[f"gain_{tag}_{phase}.txt"], frequency)
            averages[phase] = mean(columns["time"], output(columns))

        # A correct multiplier pulls MIDP down in phase, so this product is positive
        product = (averages["anti"] - averages["in"]) / 2
        found[f"gain_{tag}_db"] = 20 * math.log10(max(product / RF_AMPLITUDE, 1e-6))

    found["delta_22g_db"] = found["gain_22g_db"] - found["gain_25g_db"]
    found["delta_29g_db"] = found["gain_29g_db"] - found["gain_25g_db"]

    # Measure the RF drive at the pins for the datasheet
    columns = window(tables["gain_25g_in.txt"], CARRIER)
    rf = probe(columns, "v(rfp)") - probe(columns, "v(rfn)")
    found["rf_pin_mv"] = amplitude(columns["time"], rf, CARRIER) * 1e3
    return found


def isolation(tables):
    columns = window(tables["iso_25g.txt"], CARRIER)
    template = amplitude(columns["time"], probe(columns, "v(tp)") - probe(columns, "v(tn)"), CARRIER)
    leak = amplitude(columns["time"], probe(columns, "v(rfp)") - probe(columns, "v(rfn)"), CARRIER)
    if template == 0:
        raise measure.MeasureError("no 25 GHz template reaches TP and TN")

    # A perfectly symmetric schematic leaks nothing, and the 1 nV floor keeps the log finite
    return {"isolation_db": 20 * math.log10(template / max(leak, 1e-9))}


def two_tone(tables):
    columns = window(tables["two_tone_25g.txt"], CARRIER)
    time, difference = columns["time"], output(columns)
    product = -mean(time, difference)
    spur = measure.worst([amplitude(time, difference, CARRIER), amplitude(time, difference, 3 * CARRIER)])

    # Floor the spur before scaling it, so a zero spur under an inverted product still reads -120 dB
    floor = max(spur, 1e-9)
    rejection = 20 * math.log10(max(product, 1e-6 * floor) / floor)
    return {"spur_rejection_db": rejection, "dc_mv": product * 1e3}


def stress(tables, circuit):
    """Largest V_CE of every npn13G2 and largest terminal difference of every thin-oxide MOS."""
    def voltage(columns, net):
        if net == "VSS":
            return 0.0
        return probe(columns, f"v({net.lower()})" if net in circuit.ports else f"v(xdut.{net.lower()})")

    collector, oxide = [], []
    for columns in tables:
        for instance in circuit.instances:
            if instance.pcell == "npn13G2":
                pins = instance.pins
                collector.append(np.max(voltage(columns, pins["C"]) - voltage(columns, pins["E"])))
            elif instance.pcell in THIN_OXIDE:
                pins = {"bulk": circuit.bulk, **instance.pins}
                for first, second in itertools.combinations(MOS_TERMINALS, 2):
                    swing = voltage(columns, pins[first]) - voltage(columns, pins[second])
                    oxide.append(np.max(np.abs(swing)))
    return {"vce_max_v": float(measure.worst(collector)), "lv_vmax_v": float(measure.worst(oxide))}


def reading_figures():
    hold, load = sizing.HOLD_CAPACITANCE, sizing.LOAD_BENCH_CAPACITANCE
    return {"hold": readings.hold, "carry": readings.carry, "pulse": readings.pulse,
            "pulse_load": readings.pulse_load, "mismatch": readings.mismatch,
                      "current": readings.current, "stress": lambda tables: {},
                      "psrr": lambda tables: readings.psrr(tables, hold, load)}


def figures(bench, folder, circuit):
    reading_benches = reading_figures()
    benches = {"gain": gain, "iso": isolation, "two_tone": two_tone, **reading_benches}
    files = {**FILES, **readings.FILES, "stress": ["stress.txt"]}
    if bench not in benches:
        raise measure.MeasureError(f"unknown bench {bench!r}; expected one of {', '.join(benches)}")

    # The AC file has no time axis, and the transient readers reject it
    if bench == "psrr":
        found = benches[bench]({"psrr_ac.txt": readings.read_ac(os.path.join(folder, "psrr_ac.txt"))})
        window = benches[bench]({"psrr_ac.txt": readings.read_ac(os.path.join(folder, "psrr_window.txt"))})
        return readings.psrr_worst(found, window)
    tables = {name: read_wrdata(os.path.join(folder, name)) for name in files[bench]}
    found = benches[bench](tables)
    found.update(stress(tables.values(), circuit))
    return found


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: figures.py gain|iso|two_tone|pulse|pulse_load|mismatch|hold|carry|current|stress|psrr")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR must be set")
    try:
        found = figures(sys.argv[1], folder, correlator())
    except measure.MeasureError as error:
        raise SystemExit(f"figures.py {sys.argv[1]}: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
