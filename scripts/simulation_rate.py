"""Transient rates of the correlator netlists"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "rate")
STOP = "5n"
STEP = "0.5p"

# one thread, a fixed 0.5 ps step, and ngspice's own account of the run
CONTROL = """.control
set num_threads=1
tran {step} {stop} 0 {step}
let points = length(time)
print points
rusage everything
.endc
.end
"""

CORE_DECK = """* multiplier_core transient rate, two 25 GHz sines
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.include {netlist}
.temp 27
.option noinit

* loads and bias as in the correlator at tt
Vdd vdd 0 2.5
Rlp vdd midp 250
Rln vdd midn 250
Itail tail 0 2m
Vtp tp 0 dc 2.22 sin(2.22 0.175 25g)
Vtn tn 0 dc 2.22 sin(2.22 -0.175 25g)
Vrp rfp 0 dc 1.2 sin(1.2 0.0005 25g)
Vrn rfn 0 dc 1.2 sin(1.2 -0.0005 25g)
Xcore tp tn rfp rfn midp midn tail 0 multiplier_core

"""

STAGE1_DECK = """* correlator transient rate, the gain bench at 25 GHz in phase
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
.temp 27
.option noinit

* sources as in the gain bench
Vdd vdd 0 2.5
Ibias vdd ibias 50u
Vtp template_p 0 sin(0 175m 25g)
Vtn template_n 0 sin(0 -175m 25g)
Rtp template_p tp 50
Rtn template_n tn 50
Vrp rf_p 0 sin(0 0.5m 25g)
Vrn rf_n 0 sin(0 -0.5m 25g)
Rrp rf_p rfp 50
Rrn rf_n rfn 50
Vdump dump 0 0
Vint int 0 0
Vpol pol 0 0
Cloadp outp 0 50f
Cloadn outn 0 50f
Xdut rfp rfn tp tn dump int pol outp outn ibias vdd 0 correlator

"""


def _value(text, key):
    found = re.search(rf"^{key}[^=\n]*=[ \t]*(\S+)[ \t]*$", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"ngspice printed no '{key}'")
    try:
        value = float(found.group(1))
    except ValueError:
        raise SystemExit(f"ngspice printed '{key}' as {found.group(1)!r}, not a number") from None
    if value <= 0:
        raise SystemExit(f"ngspice printed '{key}' as {value}")
    return value


def read_run(text):
    """The deck's point count and ngspice's own account of the run, which must agree."""
    points = int(_value(text, "points"))
    account = {key: _value(text, key)
               for key in ("Circuit Equations", "Transient timepoints", "Transient analysis time")}
    if int(account["Transient timepoints"]) != points:
        raise SystemExit(f"ngspice counts {account['Transient timepoints']:.0f} time points, the deck {points}")
    return points, account


# netlist, deck and how the netlist is made, for each case
CASES = {
    "multiplier_core": (os.path.join(ROOT, "build", "extracted", "multiplier_core.spice"), CORE_DECK,
                        "signoff extract signoff/correlator.toml multiplier_core"),
    "correlator": (os.path.join(ROOT, "netlists", "correlator.spice"), STAGE1_DECK, "make netlists"),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        raise SystemExit(f"usage: simulation_rate.py {'|'.join(CASES)}")
    name = sys.argv[1]
    netlist, template, maker = CASES[name]
    if not os.path.isfile(netlist):
        raise SystemExit(f"{netlist} is missing; run {maker}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    os.makedirs(FOLDER, exist_ok=True)
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), FOLDER)
    deck = os.path.join(FOLDER, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write((template + CONTROL).format(models=models, netlist=netlist, step=STEP, stop=STOP))
    print(f"rate of {name}: ngspice -b {name}.sp in build/rate", flush=True)

    # run ngspice on one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=FOLDER, env=environment,
                            capture_output=True, text=True, timeout=1800)
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"ngspice failed with code {result.returncode}")
    points, account = read_run(result.stdout)

    # describe the netlist
    with open(netlist) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith(("*", "."))]
    models = {}
    for words in lines:
        kind = words[0][0].upper()
        model = next((word for word in reversed(words) if "=" not in word), "") if kind == "X" else kind
        models[model] = models.get(model, 0) + 1
    print("netlist: " + ", ".join(f"{count} {model}" for model, count in sorted(models.items())))
    print(f"circuit equations: {account['Circuit Equations']:.0f}")
    print(f"transient: {STOP} at {STEP} maximum step, {points} time points")
    print(f"time: {seconds:.2f} s for the whole ngspice run, "
          f"{account['Transient analysis time']:.2f} s of transient analysis by ngspice's account")
    print(f"rate: {points / seconds:.0f} time points per second of wall time, "
          f"{points / account['Transient analysis time']:.0f} per second of analysis")


if __name__ == "__main__":
    main()
