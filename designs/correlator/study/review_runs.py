"""Review runs, cases 2 and 5"""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
FOLDER = os.path.join(ROOT, "build", "study", "review")
KIT = "ihp-sg13g2"
TIMEOUT = 600

# Case 2 bias stack
SUPPLY = 2.375
TAIL_DRAIN_SOURCE = 0.40
STACK_MARGIN = 0.15
CASE2_POINTS = [("hbt_wcs", -40), ("hbt_typ", -40), ("hbt_bcs", -40),
                ("hbt_wcs", 27), ("hbt_typ", 27), ("hbt_bcs", 27),
                ("hbt_typ", 125)]

# Case 5 pair
# ngspice needs a resistance above zero, so 1 micro-ohm stands for none
NONE = 1e-6
CASE5_SERIES = [("none", NONE, NONE, "None"),
                ("re10", 10.0, NONE, "10 ohm emitter"),
                ("re10_rb10", 10.0, 10.0, "10 ohm emitter and base")]
PAIR_UNITS = 4
MODEL_EMITTER_RESISTANCE = 7.13      # model re of four Nx=1 units in parallel
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

CASE2_DECK = """* Case 2: V_BE of the quad device (2 x npn13G2 Nx=1, 0.5 mA) and the RF device
* (4 x npn13G2 Nx=1, 1 mA), V_CE = 0.9 V, corner {corner}, {temperature} C
.lib {models}/cornerHBT.lib {corner}
.temp {temperature}
VB b 0 0.9
* quad device: two Nx=1 units in parallel
VCQ cq 0 0.9
XQ1 cq b 0 0 npn13G2 Nx=1
XQ2 cq b 0 0 npn13G2 Nx=1
* RF device: four Nx=1 units in parallel
VCR cr 0 0.9
XR1 cr b 0 0 npn13G2 Nx=1
XR2 cr b 0 0 npn13G2 Nx=1
XR3 cr b 0 0 npn13G2 Nx=1
XR4 cr b 0 0 npn13G2 Nx=1
.control
set num_threads=1
dc VB 0.6 1.15 0.1m
meas dc vbe_quad find v(b) when vcq#branch=-0.5e-3
meas dc vbe_rf find v(b) when vcr#branch=-1e-3
echo "RESULT {corner} {temperature} vbe_quad=$&vbe_quad vbe_rf=$&vbe_rf"
.endc
.end
"""

PAIR = """VC5 c5 0 1.35
VC6 c6 0 1.35
* device 5: four Nx=1 units, emitters joined at e5
X5A c5 b5 e5 0 npn13G2 Nx=1
X5B c5 b5 e5 0 npn13G2 Nx=1
X5C c5 b5 e5 0 npn13G2 Nx=1
X5D c5 b5 e5 0 npn13G2 Nx=1
* device 6
X6A c6 b6 e6 0 npn13G2 Nx=1
X6B c6 b6 e6 0 npn13G2 Nx=1
X6C c6 b6 e6 0 npn13G2 Nx=1
X6D c6 b6 e6 0 npn13G2 Nx=1
RE5 e5 tail {emitter:g}
RE6 e6 tail {emitter:g}
ITAIL tail 0 2m
"""

CASE5_DECK = """* Case 5: RF pair differential Gm, 2 x (4 x npn13G2 Nx=1), tail 2 mA ideal,
* collectors at 1.35 V, bases at 1.2 V DC, hbt_typ, 27 C.
* Series resistance: emitter {emitter:g} ohm, base {base:g} ohm (ideal resistors)
.lib {models}/cornerHBT.lib hbt_typ
.temp 27
VB5 b5s 0 dc 1.2 ac 0.5 0
VB6 b6s 0 dc 1.2 ac 0.5 180
RB5 b5s b5 {base:g}
RB6 b6s b6 {base:g}
""" + PAIR + """.control
set num_threads=1
op
let vbe5 = v(b5)-v(e5)
echo "OP {name} ic5=$&vc5#branch ic6=$&vc6#branch v(tail)=$&v(tail) vbe5=$&vbe5"
ac lin 25 1e9 25e9
let gm = (vc6#branch - vc5#branch)/(v(b5s) - v(b6s))
let gm_ms = mag(gm)*1e3
let gm_db = db(gm)
let gm_ph = cph(gm)*180/pi
let m1 = gm_ms[0]
let m2 = gm_ms[24]
let d1 = gm_db[0]
let d2 = gm_db[24]
let p1 = gm_ph[0]
let p2 = gm_ph[24]
let f1 = frequency[0]
let f2 = frequency[24]
echo "FREQ $&f1 $&f2"
echo "RESULT {name} f=1GHz  Gm_mS=$&m1 Gm_dB=$&d1 phase_deg=$&p1"
echo "RESULT {name} f=25GHz Gm_mS=$&m2 Gm_dB=$&d2 phase_deg=$&p2"
.endc
.end
"""

PROBE_DECK = """* Case 5 probe: operating-point gm of one Nx=1 unit inside the RF pair (no series R)
.lib {models}/cornerHBT.lib hbt_typ
.temp 27
VB5 b5 0 1.2
VB6 b6 0 1.2
""" + PAIR + """.control
set num_threads=1
op
show q.x5a.qnpn13g2
.endc
.end
"""

NUMBER = r"(\S+)"
NOTABLE = re.compile(r"nan|warning|gmin|singular|timestep too small", re.IGNORECASE)


def fail(message):
    raise SystemExit(f"review_runs: {message}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        fail(f"{what} is not finite: {text!r}")
    return value


def find(pattern, log, name, what):
    match = re.search(pattern, log, re.MULTILINE)
    if not match:
        fail(f"{name}.sp printed no {what}; see build/study/review/{name}.log")
    return match


def prepare():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    ngspice = os.path.join(pdk, KIT, "libs.tech", "ngspice")
    models = os.path.join(ngspice, "models")
    for path in (os.path.join(ngspice, ".spiceinit"), os.path.join(models, "cornerHBT.lib")):
        if not os.path.isfile(path):
            fail(f"{path} is missing; check PDK_ROOT")
    os.makedirs(FOLDER, exist_ok=True)
    for entry in os.listdir(FOLDER):
        if entry.endswith((".sp", ".log")):
            os.remove(os.path.join(FOLDER, entry))
    shutil.copy(os.path.join(ngspice, ".spiceinit"), FOLDER)
    return models


def simulate(name, text, environment):
    with open(os.path.join(FOLDER, f"{name}.sp"), "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=FOLDER, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past {TIMEOUT} s on {name}.sp")
    log = result.stdout + result.stderr
    with open(os.path.join(FOLDER, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice failed on {name}.sp with code {result.returncode}; see build/study/review/{name}.log")
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        fail(f"ngspice reported an error on {name}.sp: {errors[0]}")
    for line in log.splitlines():
        if NOTABLE.search(line):
            print(f"    ngspice: {line.strip()}", file=sys.stderr, flush=True)
    return log


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    lines = [headers, ["-" * width for width in widths]] + rows
    return "\n".join("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"
                     for line in lines)


def case2(models, environment):
    rows = []
    for corner, temperature in CASE2_POINTS:
        name = f"vbe_{corner.removeprefix('hbt_')}_t{str(temperature).replace('-', 'm')}"
        print(f"case 2: {name} ({corner}, {temperature} C)", file=sys.stderr, flush=True)
        log = simulate(name, CASE2_DECK.format(models=models, corner=corner, temperature=temperature),
                       environment)
        match = find(rf"^RESULT {corner} {temperature} vbe_quad={NUMBER} vbe_rf={NUMBER}\s*$",
                     log, name, "RESULT line")
        quad = number(match.group(1), f"{name} vbe_quad")
        rf_device = number(match.group(2), f"{name} vbe_rf")
        stack = quad + rf_device + TAIL_DRAIN_SOURCE + STACK_MARGIN
        headroom = SUPPLY - stack
        print(f"    V_BE quad {quad:.4f} V, RF {rf_device:.4f} V, V_TB {stack:.3f} V", file=sys.stderr, flush=True)
        rows.append([corner, str(temperature), f"{quad:.4f}", f"{rf_device:.4f}", f"{stack:.3f}",
                     f"{headroom * 1e3:+.0f}"])
    headers = ["Corner", "T (C)", "V_BE quad device, 0.5 mA (V)", "V_BE RF device, 1 mA (V)",
               "V_TB (V)", f"Headroom at {SUPPLY} V (mV)"]
    return table(headers, rows)


def probe(models, environment):
    print("case 5: probe_gm (model gm of one unit)", file=sys.stderr, flush=True)
    log = simulate("probe_gm", PROBE_DECK.format(models=models, emitter=NONE), environment)
    find(r"^\s*device\s+q\.x5a\.qnpn13g2\s*$", log, "probe_gm", "operating point of q.x5a.qnpn13g2")
    current = number(find(rf"^\s*ic\s+{NUMBER}\s*$", log, "probe_gm", "ic").group(1), "probe_gm ic")
    transconductance = number(find(rf"^\s*gm\s+{NUMBER}\s*$", log, "probe_gm", "gm").group(1), "probe_gm gm")
    if current <= 0 or transconductance <= 0:
        fail(f"probe_gm gave ic {current} and gm {transconductance}, which are not both positive")
    print(f"    gm {transconductance * 1e3:.3f} mS at I_C {current * 1e3:.4f} mA", file=sys.stderr, flush=True)
    return current, transconductance


def case5(models, environment):
    unit_current, unit_transconductance = probe(models, environment)
    model_gm = PAIR_UNITS * unit_transconductance
    results = {}
    for name, emitter, base, label in CASE5_SERIES:
        deck = f"gm_{name}"
        print(f"case 5: {deck} ({label})", file=sys.stderr, flush=True)
        log = simulate(deck, CASE5_DECK.format(models=models, name=name, emitter=emitter, base=base),
                       environment)
        match = find(rf"^OP {name} ic5={NUMBER} ic6={NUMBER} v\(tail\)={NUMBER} vbe5={NUMBER}\s*$",
                     log, deck, "OP line")
        collector = [-number(match.group(index), f"{deck} ic{index + 4}") for index in (1, 2)]
        tail = number(match.group(3), f"{deck} v(tail)")
        match = find(rf"^FREQ {NUMBER} {NUMBER}\s*$", log, deck, "FREQ line")
        frequencies = [number(match.group(index), f"{deck} frequency") for index in (1, 2)]
        if [round(frequency) for frequency in frequencies] != [1e9, 25e9]:
            fail(f"{deck}.sp measured at {frequencies} Hz, not 1 GHz and 25 GHz")
        points = []
        for label_frequency in ("1GHz", "25GHz"):
            match = find(rf"^RESULT {name} f={label_frequency}\s+Gm_mS={NUMBER} Gm_dB={NUMBER} "
                         rf"phase_deg={NUMBER}\s*$", log, deck, f"RESULT line at {label_frequency}")
            points.append([number(match.group(index), f"{deck} {label_frequency}") for index in (1, 2, 3)])
        if min(collector) <= 0 or points[0][0] <= 0 or points[1][0] <= 0:
            fail(f"{deck}.sp gave a collector current or G_m that is not positive")
        results[name] = (collector, tail, points)
        print(f"    I_C {collector[0] * 1e3:.4f} mA, G_m {points[0][0]:.2f} mS at 1 GHz, "
              f"{points[1][0]:.2f} mS at 25 GHz", file=sys.stderr, flush=True)

    # table
    reference = results["none"][2]
    rows = []
    hand = {}
    for name, emitter, base, label in CASE5_SERIES:
        collector, tail, points = results[name]
        losses = [reference[index][1] - points[index][1] for index in (0, 1)]
        loss_text = ["reference" if name == "none" else f"{loss:.2f}" for loss in losses]
        if base == NONE:
            resistance = MODEL_EMITTER_RESISTANCE + (0.0 if emitter == NONE else emitter)
            thermal_gm = collector[0] / THERMAL_VOLTAGE
            hand[name] = [gm / (1 + gm * resistance) for gm in (thermal_gm, model_gm)]
            hand_text = [f"{value * 1e3:.2f}" for value in hand[name]]
        else:
            hand_text = ["n/a", "n/a"]
        rows.append([label, f"{collector[0] * 1e3:.4f}", f"{tail:.4f}",
                     f"{points[0][0]:.2f}", loss_text[0], f"{points[1][0]:.2f}", loss_text[1],
                     f"{points[1][2]:.1f}"] + hand_text)
    headers = ["Series resistance", "I_C a device (mA)", "V_tail (V)", "G_m 1 GHz (mS)", "Loss 1 GHz (dB)",
               "G_m 25 GHz (mS)", "Loss 25 GHz (dB)", "Phase 25 GHz (deg)",
               "Hand, I_C/V_T (mS)", "Hand, model g_m (mS)"]

    # hand figure against the runs
    thermal_gm = results["none"][0][0] / THERMAL_VOLTAGE
    notes = [
        f"g_m from I_C/V_T: {thermal_gm * 1e3:.2f} mS a device (V_T {THERMAL_VOLTAGE * 1e3:.2f} mV at 27 C)",
        f"g_m of the model: {unit_transconductance * 1e3:.3f} mS a unit, {model_gm * 1e3:.2f} mS a device, "
        f"I_C/({unit_current / unit_transconductance * 1e3:.1f} mV)",
        f"r_E of the model: {MODEL_EMITTER_RESISTANCE} ohm for {PAIR_UNITS} units; "
        "the hand figure is g_m / (1 + g_m r_E) and has no base term",
    ]
    for name, label in (("none", "no series resistance"), ("re10", "10 ohm emitter")):
        simulated = results[name][2][0][0] * 1e-3
        below = [100 * (1 - simulated / value) for value in hand[name]]
        notes.append(f"G_m at 1 GHz with {label}: {below[0]:.1f} % below the I_C/V_T figure "
                     f"and {below[1]:.1f} % below the model g_m figure")
    for index, basis in ((0, "I_C/V_T"), (1, "model g_m")):
        loss = 20 * math.log10(hand["none"][index] / hand["re10"][index])
        notes.append(f"hand loss of 10 ohm emitter with {basis}: {loss:.2f} dB")
    return table(headers, rows) + "\n\n" + "\n".join(notes)


def main():
    models = prepare()
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    second = case2(models, environment)
    fifth = case5(models, environment)
    print("Case 2: V_BE at V_CE 0.9 V and the template bias stack "
          f"V_TB = 2 V_BE + {TAIL_DRAIN_SOURCE:.2f} V + {STACK_MARGIN:.2f} V\n")
    print(second)
    print("\nCase 5: RF pair differential G_m, hbt_typ, 27 C\n")
    print(fifth)


if __name__ == "__main__":
    main()
