"""PSRR attribution to device groups"""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from designs.correlator import circuit as correlator_circuit  # noqa: E402
from gusset import measure  # noqa: E402
from gusset.device import MODELS  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "psrr_attribution")
DECK = os.path.join(ROOT, "designs", "correlator", "benches", "psrr.sp")
LIMITS = os.path.join(ROOT, "signoff", "correlator.limits.toml")
KIT = "ihp-sg13g2"
CORNER = "tt"
SAMPLES = 30
TIMEOUT = 600

FREQUENCY = 100e6
FREQUENCY_TOLERANCE = 0.01
AC_COLUMNS = ["frequency", "ix_re", "ix_im"]

# The psrr deck's two AC results: X held by the reset switches (the row's), and a window open
ANALYSES = [("psrr_ac.txt", "INT, DUMP and POL low, X held by the reset switches"),
            ("psrr_window.txt", "INT high, window 1 open")]

# An all-on current at or below this (A per volt of ripple) leaves its sample without a share
ZERO_CURRENT = 1e-15

# Model sections of the typical corner with mismatch, as signoff calls them
SECTIONS = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
            ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
            ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]
INCLUDES = ["sg13g2_bondpad.lib"]

# Device groups by instance name; each pattern must match the whole name
GROUPS = [
    ("stage 1 HBTs", [r"[AB][QD]\d+(_\d+)?", r"QTREPLICA_\d+", r"QRREPLICA_\d+", r"REPLICA_D\d+"]),
    ("stage 1 loads", [r"RLOAD[PN]_\d+", r"LOAD_D\d+", r"CINT", r"RFOLLOW"]),
    ("stage 1 input bias", [r"R(RF|T)[PN]", r"C(RF|T)[PN]", r"RDROP", r"RFOOT"]),
    ("followers and sinks", [r"QFOLLOW[PN]_\d+", r"FOLLOW_D\d+", r"MSINK[PN]_\d+"]),
    ("stage 2 pair", [r"QS2[PN]_\d+", r"S2PAIR_D\d+", r"RDEG[PN]", r"MS2TAIL", r"RB2[PN]", r"CC2[PN]",
                      r"MPB2_\d+", r"RB2", r"QB2_\d+"]),
    ("mirrors", [r"ML[PN]_\d+", r"MOUT[PN]_\d+", r"S2LOAD[PN]_D\d+"]),
    ("sinks", [r"MSX[PN]_\d+"]),
    ("CMFB", [r"MCMD_\d+", r"SINK_D\d+", r"MCT[AB]_\d+", r"MC[AB][XR]"]),
    ("reference", [r"MPREF_\d+", r"RREF", r"CREF", r"MBIAS_\d+", r"MPSINK_\d+", r"IBIAS_D\d+", r"MPDIODE_\d+",
                   r"MPREPLICA_\d+", r"MPTAIL_\d+", r"PGATE_D\d+", r"MTDIODE_\d+", r"MTAIL_\d+", r"NGATE_D\d+",
                   r"MNGCAP"]),
    ("switches and logic", [r"MG\w+", r"MW\w+", r"MR\w+", r"MD\w+", r"MSH\w+", r"MINT\w*", r"MPINT\w*",
                            r"MCL\w+", r"M\w*EQ\w*", r"CRAIL", r"CH\w+", r"HOLD_D\d+", r"QCL[PN]_\d+",
                            r"CLAMP_D\d+"]),
]

# Drawn parameters of each kit device, and the inner instance that holds them
DRAWS = {
    "sg13_lv_nmos": ("n.{path}.nsg13_lv_nmos", ("w", "l", "delvto", "factuo")),
    "sg13_lv_pmos": ("n.{path}.nsg13_lv_pmos", ("w", "l", "delvto", "factuo")),
    "sg13_hv_nmos": ("n.{path}.nsg13_hv_nmos", ("w", "l", "delvto", "factuo")),
    "sg13_hv_pmos": ("n.{path}.nsg13_hv_pmos", ("w", "l", "delvto", "factuo")),
    "npn13G2": ("q.{path}.qnpn13g2", ("area",)),
    "rppd": ("n.{path}.nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
    "cap_cmim": ("c.{path}.c1", ("scale",)),
}
UNDRAWN = {"ptap1", "ntap1"}
PATCHED_FILES = ["sg13g2_moslv_mod_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "sg13g2_hbt_mod_mismatch.lib",
                 "resistors_mod_mismatch.lib", "capacitors_mod_mismatch.lib"]

KIT_DRAW = re.compile(r"\b(a?gauss)\(([^,()]+),\s*([^,()]*(?:\([^()]*\))?[^,()]*),\s*\(mm_ok != 1 \? 0 : 1\)\)")
PRINTED = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
# A singular-matrix warning on a shorted dummy HBT is left out, because gmin stepping settles it.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to find|unable to open|undefined parameter|too (few|many) parameters|no such command|"
                   r"is not a valid .* line", re.IGNORECASE | re.MULTILINE)


class AttributionError(Exception):
    pass


def fail(message):
    raise AttributionError(message)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def slug(label):
    return re.sub(r"\W+", "_", label.lower()).strip("_")


# Group map

def group_of(name, groups=GROUPS):
    found = [label for label, patterns in groups if any(re.fullmatch(pattern, name) for pattern in patterns)]
    if len(found) > 1:
        fail(f"instance {name} falls in {len(found)} groups: {', '.join(found)}")
    return found[0] if found else None


def drawn_instances(circuit):
    """{instance name: kit model} of every instance that takes a mismatch draw."""
    drawn = {}
    for instance in circuit.instances:
        model = MODELS.get(instance.pcell)
        if model in UNDRAWN:
            continue
        if model not in DRAWS:
            fail(f"instance {instance.name}: no mismatch draw is known for PCell {instance.pcell}")
        drawn[instance.name] = model
    return drawn


def assign(names, groups=GROUPS):
    """{group: [instance names]}; an instance in no group or in two is an error."""
    members = {label: [] for label, _ in groups}
    loose = []
    for name in names:
        label = group_of(name, groups)
        if label is None:
            loose.append(name)
        else:
            members[label].append(name)
    if loose:
        fail(f"{len(loose)} instances fall in no group: {', '.join(loose)}")
    return members


# Patched kit models

def patch_text(text):
    """The kit's draw with mm_ok = 0 skips its random number, which moves every later draw. The patched
    draw always takes its number and drops it when mm_ok is 0, so that every other device keeps its own."""
    def keep(match):
        function, nominal, spread = match[1], match[2].strip(), match[3].strip()
        return (f"({function}({nominal}, {spread}, 1)*(mm_ok != 1 ? 0 : 1)"
                f" + ({nominal})*(mm_ok != 1 ? 1 : 0))")
    patched, count = KIT_DRAW.subn(keep, text)
    if "? 0 : 1))" in patched:
        fail("a kit draw on mm_ok is in a form that the patch does not know")
    return patched, count


def write_models(kit_models, folder):
    os.makedirs(folder, exist_ok=True)
    counts = {}
    for name in sorted(os.listdir(kit_models)):
        source = os.path.join(kit_models, name)
        if not os.path.isfile(source):
            continue
        with open(source, errors="replace") as handle:
            text, counts[name] = patch_text(handle.read())
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    for name in PATCHED_FILES:
        if not counts.get(name):
            fail(f"the kit's {name} holds no draw on mm_ok; the patch does not fit this kit")
    return counts


def spice_init(pdk, folder):
    osdi = os.path.join(pdk, KIT, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Decks

def corner():
    with open(LIMITS, "rb") as handle:
        corners = [entry for entry in tomllib.load(handle).get("corner", []) if entry.get("name") == CORNER]
    if len(corners) != 1:
        fail(f"{LIMITS} must hold exactly one corner {CORNER}")
    return corners[0]["vdd"], corners[0]["temp"]


def bench_body(text):
    """The psrr deck without its title and .end, split at its .endc, where the draws are printed."""
    lines = text.rstrip("\n").split("\n")[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        fail(f"the psrr deck must hold exactly one .endc, not {len(ends)}")
    return lines[:ends[0]], lines[ends[0]:]


def draw_keys(drawn):
    """[(instance, printed vector, parameter)] of every drawn parameter."""
    keys = []
    for name, model in drawn.items():
        inner, parameters = DRAWS[model]
        device = inner.format(path=f"xdut.x{name}").lower()
        keys += [(name, f"{device}[{parameter}]", parameter) for parameter in parameters]
    return keys


def netlist(circuit, kept):
    """The correlator with mm_ok = 0 on every drawn instance outside kept (None keeps all)."""
    drawn = drawn_instances(circuit)
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for instance in circuit.instances:
        line = instance.spice(circuit.bulk)
        if instance.name in drawn and kept is not None and instance.name not in kept:
            line += " mm_ok=0"
        lines.append(line)
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def deck(title, models, seed, supply, temperature, body, keys):
    before, after = body
    lines = [f"* {title}"]
    lines += [f".lib {os.path.join(models, name)} {section}" for name, section in SECTIONS]
    lines += [f".include {os.path.join(models, name)}" for name in INCLUDES]
    lines += [f".option seed={seed}", f".temp {temperature}", f".param vdd={supply}", ".include correlator.spice"]
    lines += before + [f"print @{vector}" for _, vector, _ in keys] + after + [".end"]
    return "\n".join(lines) + "\n"


# Results

def number(text, what):
    try:
        return measure.number(text, what)
    except measure.MeasureError as error:
        fail(str(error))


def read_current(path):
    """The ripple current phasor in A per volt from one AC result of the psrr deck."""
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0] != AC_COLUMNS:
        fail(f"{path} does not start with the columns {' '.join(AC_COLUMNS)}")
    if len(rows) != 2 or len(rows[1]) != len(AC_COLUMNS):
        fail(f"{path} must hold exactly one row of {len(AC_COLUMNS)} values")
    frequency, real, imaginary = (number(text, f"{name} in {path}") for text, name in zip(rows[1], AC_COLUMNS))
    if not abs(frequency - FREQUENCY) <= FREQUENCY_TOLERANCE * FREQUENCY:
        fail(f"{path} is taken at {frequency:.6g} Hz, not {FREQUENCY:g} Hz")
    return complex(real, imaginary)


def read_draws(log, keys, what):
    """{printed vector: its value as printed} for every drawn parameter."""
    printed = {}
    for vector, parameter, text in PRINTED.findall(log):
        key = f"{vector.lower()}[{parameter.lower()}]"
        if key in printed:
            fail(f"{what} printed {key} twice")
        number(text, f"{key} in {what}")
        printed[key] = text
    missing = [vector for _, vector, _ in keys if vector not in printed]
    if missing:
        fail(f"{what} printed no {missing[0]} ({len(missing)} drawn parameters missing)")
    return printed


def check_draws(keys, full, nominal, run, kept, what):
    """A kept instance must hold the all-on run's draw, every other one its nominal value."""
    for name, vector, parameter in keys:
        expected = full[vector] if name in kept else nominal[vector]
        if run[vector] != expected:
            side = "its all-on draw" if name in kept else "its nominal value"
            fail(f"{what}: {name} {parameter} is {run[vector]}, not {side} {expected}")


def median(values):
    return statistics.median(values) if values else math.nan


def attribute(currents, labels):
    """Rows of the share table from {seed: {run label: phasor}}, with notes on samples left without a share.

    A group's change is its run's phasor less the one without mismatch, and its share is the size of that
    change over the all-on change. The changes of all groups are added as phasors and compared with the
    all-on change, which shows how far the groups superpose."""
    seeds = sorted(currents)
    for seed in seeds:
        absent = [label for label in ["all on", "none", *labels] if label not in currents[seed]]
        if absent:
            fail(f"sample {seed} has no run {absent[0]}")
    change = {seed: {label: currents[seed][label] - currents[seed]["none"] for label in ["all on", *labels]}
              for seed in seeds}
    notes, shared = [], []
    for seed in seeds:
        total = abs(change[seed]["all on"])
        if total <= ZERO_CURRENT:
            notes.append(f"sample {seed}: all-on change {total * 1e6:.3g} uA per volt, so it has no share")
        else:
            shared.append(seed)

    def row(label, magnitude, share=None):
        magnitudes = [magnitude(seed) for seed in seeds]
        shares = [share(seed) / abs(change[seed]["all on"]) for seed in shared] if share else []
        worst = max(range(len(seeds)), key=magnitudes.__getitem__)
        return {"group": label, "median_ua": median(magnitudes) * 1e6, "worst_ua": magnitudes[worst] * 1e6,
                "worst_seed": seeds[worst], "median_share": median(shares),
                "worst_share": max(shares) if shares else math.nan}

    groups = [row(label, lambda seed, label=label: abs(currents[seed][label]),
                  lambda seed, label=label: abs(change[seed][label])) for label in labels]
    groups.sort(key=lambda entry: -entry["median_share"] if math.isfinite(entry["median_share"]) else math.inf)
    summed = {seed: sum(change[seed][label] for label in labels) for seed in seeds}
    rows = [row("all on", lambda seed: abs(currents[seed]["all on"]), lambda seed: abs(change[seed]["all on"])),
            row("none", lambda seed: abs(currents[seed]["none"])),
            *groups,
            row("sum of group changes", lambda seed: sum(abs(change[seed][label]) for label in labels),
                lambda seed: sum(abs(change[seed][label]) for label in labels)),
            row("phasor sum of groups", lambda seed: abs(currents[seed]["none"] + summed[seed]),
                lambda seed: abs(summed[seed]))]
    errors = {seed: abs(summed[seed] - change[seed]["all on"]) / abs(change[seed]["all on"]) for seed in shared}
    return rows, errors, notes


def share_text(value):
    return f"{value * 100:.1f} %" if math.isfinite(value) else "-"


def table(rows):
    headers = ["group", "median uA/V", "worst uA/V", "worst sample", "median share", "worst share"]
    cells = [[entry["group"], f"{entry['median_ua']:.3f}", f"{entry['worst_ua']:.3f}", str(entry["worst_seed"]),
              share_text(entry["median_share"]), share_text(entry["worst_share"])] for entry in rows]
    widths = [max(len(line[column]) for line in [headers, *cells]) for column in range(len(headers))]
    lines = [headers, ["-" * width for width in widths], *cells]
    return "\n".join("| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
                     for line in lines)


# Runs

def simulate(folder, text, circuit_text, environment):
    os.makedirs(folder, exist_ok=True)
    for name in ("psrr_ac.txt", "psrr_window.txt", "run.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "correlator.spice"), "w") as handle:
        handle.write(circuit_text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past {TIMEOUT} s in {folder}")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice failed with code {result.returncode}; see {folder}/run.log")
    error = ERROR.search(log)
    if error:
        fail(f"ngspice reported '{error.group(0).strip()}'; see {folder}/run.log")
    return log


def plan(seeds, members):
    """[(seed, run label, kept instances or None for all)] of every run."""
    runs = []
    for seed in seeds:
        runs += [(seed, "kit", None), (seed, "all on", None), (seed, "none", set())]
        runs += [(seed, label, set(names)) for label, names in members.items()]
    return runs


def main():
    parser = argparse.ArgumentParser(description="psrr_100m ripple current by device group under mismatch")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="the first N of the signoff samples")
    args = parser.parse_args()
    if args.jobs < 1 or args.samples < 1:
        fail("-j and --samples must be 1 or more")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    started = time.monotonic()

    # Classify the instances
    circuit = correlator_circuit.correlator()
    drawn = drawn_instances(circuit)
    members = assign(drawn)
    empty = [label for label, names in members.items() if not names]
    if empty:
        fail(f"groups without an instance: {', '.join(empty)}")
    for label, names in members.items():
        progress(f"group {label}: {len(names)} instances")

    # Write the models and start-up file
    kit_models = os.path.join(pdk, KIT, "libs.tech", "ngspice", "models")
    models = os.path.join(FOLDER, "models")
    counts = write_models(kit_models, models)
    progress(f"patched {sum(counts.values())} draws in {sum(map(bool, counts.values()))} model files")
    spice_init(pdk, os.path.join(FOLDER, "spice"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(FOLDER, "spice"), PDK=KIT, OMP_NUM_THREADS="1")

    supply, temperature = corner()
    with open(DECK) as handle:
        body = bench_body(handle.read())
    keys = draw_keys(drawn)
    seeds = list(range(1, args.samples + 1))
    runs = plan(seeds, members)

    def one(run):
        seed, label, kept = run
        folder = os.path.join(FOLDER, f"sample{seed:02d}", slug(label))
        title = f"psrr attribution, sample {seed}, {label}"
        text = deck(title, kit_models if label == "kit" else models, seed, supply, temperature, body, keys)
        log = simulate(folder, text, netlist(circuit, kept), environment)
        currents = {name: read_current(os.path.join(folder, name)) for name, _ in ANALYSES}
        return currents, read_draws(log, keys, f"{folder}/run.log")

    # Run every sample and group
    progress(f"{len(runs)} runs over samples {seeds[0]} to {seeds[-1]}, {args.jobs} at a time")
    results = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    try:
        futures = {pool.submit(one, run): run for run in runs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            seed, label, _ = futures[future]
            results[seed, label] = future.result()
            readings = ", ".join(f"{abs(current) * 1e6:.3f}" for current in results[seed, label][0].values())
            progress(f"[{done}/{len(runs)}] sample {seed}, {label}: {readings} uA/V")
    finally:
        pool.shutdown(cancel_futures=True)

    # Check the draws of every run
    for seed in seeds:
        full, nominal = results[seed, "all on"][1], results[seed, "none"][1]
        kit_current, kit_draws = results[seed, "kit"]
        if kit_draws != full:
            fail(f"sample {seed}: the patched models draw other values than the kit's")
        if kit_current != results[seed, "all on"][0]:
            fail(f"sample {seed}: the patched models give {results[seed, 'all on'][0]} A per volt, "
                 f"the kit's {kit_current} A per volt")
        for seed_, label, kept in runs:
            if seed_ == seed and label != "kit":
                check_draws(keys, full, nominal, results[seed, label][1],
                            set(drawn) if kept is None else kept, f"sample {seed}, {label}")
    progress("every run kept its group's draws and nominal values elsewhere; the kit's runs match all-on")

    # Write the currents
    with open(os.path.join(FOLDER, "currents.csv"), "w") as handle:
        handle.write("# Generated by designs/correlator/study/psrr_attribution.py\n")
        handle.write("sample,run,result,ix_re,ix_im\n")
        for (seed, label), (currents, _) in sorted(results.items()):
            for name, current in currents.items():
                handle.write(f"{seed},{label},{name},{current.real:.10e},{current.imag:.10e}\n")

    # Print a table for each AC result
    minutes = (time.monotonic() - started) / 60
    print(f"psrr_100m ripple current by device group: {CORNER}, samples {seeds[0]} to {seeds[-1]}, "
          f"1 V on VDD at 100 MHz, {len(runs)} runs in {minutes:.1f} min with -j {args.jobs}")
    labels = ["all on", "none", *members]
    for name, about in ANALYSES:
        currents = {seed: {label: results[seed, label][0][name] for label in labels} for seed in seeds}
        rows, errors, notes = attribute(currents, list(members))
        print(f"\n{name} ({about})\n")
        print(table(rows))
        if errors:
            worst = max(errors, key=errors.get)
            print(f"\nPhasor sum of the group changes against the all-on change: median "
                  f"{median(list(errors.values())) * 100:.1f} %, worst {errors[worst] * 100:.1f} % (sample {worst})")
        for note in notes:
            print(note)

if __name__ == "__main__":
    try:
        main()
    except AttributionError as error:
        raise SystemExit(f"psrr_attribution: {error}")
