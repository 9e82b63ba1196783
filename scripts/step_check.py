"""Maximum step check"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gusset import measure  # noqa: E402

CONFIG = "signoff/correlator.toml"
FOLDER = "build/step_check"
RUNS = "build/signoff/step_check"
GENERATOR = "scripts/step_check.py"
FINE = "0.5p"
COARSE = "1p"
STEPS = (FINE, COARSE)
CORNERS = ("tt", "slow")
SAMPLES = 3
SAMPLE_CORNER = "tt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*"

# Tolerance of each kind of figure, by the end of its name: (amount, unit, relative)
KINDS = {
    "_mv": (0.05, "mV", False),
    "_db": (0.1, "dB", False),
    "_pct": (0.1, "pp", False),
    "_ratio": (0.01, "", True),
    "_ma": (0.01, "mA", True),
    "_ua": (0.01, "uA", True),
    "_v": (0.01, "V", True),
}


class StepError(RuntimeError):
    pass


def say(text):
    print(f"step_check: {text}", flush=True)


def coarse_deck(text, source):
    """The deck with the print and maximum step of every tran line at COARSE; None for a deck with no tran line."""
    lines, found = text.split("\n"), 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        tail = words[5:]
        readable = (len(words) in (5, 6) and words[1].lower() == FINE and words[3] == "0"
                    and words[4].lower() == FINE and re.fullmatch(NUMBER, words[2])
                    and all(word.lower() == "uic" for word in tail))
        if not readable:
            raise StepError(f"{source}, line {index + 1}: {line.strip()!r} does not read as "
                            f"'tran {FINE} STOP 0 {FINE}'")
        indent = line[:len(line) - len(line.lstrip())]
        lines[index] = indent + " ".join([words[0], COARSE, words[2], "0", COARSE, *tail])
        found += 1
    if not found:
        return None

    # Keep the title line first, as ngspice reads it as the title
    note = f"* Copied by {GENERATOR} from {source} with every tran step at {COARSE}; do not edit."
    return "\n".join([lines[0], note, *lines[1:]])


def read_toml(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except (OSError, ValueError) as error:
        raise StepError(f"cannot read {path}: {error}") from None


def included(table):
    names = table.get("include", [])
    return [names] if isinstance(names, str) else list(names)


def spec_rows(path, seen=()):
    """Every [[spec]] row of a configuration and of the files it includes."""
    table = read_toml(path)
    rows = list(table.get("spec", []))
    for other in included(table):
        if other in seen:
            continue
        if read_toml(other).get("bench"):
            raise StepError(f"{other} holds [[bench]] entries, and only those of {path} are copied")
        rows += spec_rows(other, (*seen, path))
    return rows


def sampled_benches(path):
    """Benches that a row with mismatch samples reads."""
    return {str(row.get("figure", "")).split(".")[0] for row in spec_rows(path) if row.get("samples", 0) >= 2}


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        return repr(value) if math.isfinite(value) else "inf" if value > 0 else "-inf"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(entry)}" for key, entry in value.items()) + "}"
    raise StepError(f"cannot write {value!r} into a TOML file")


def is_tables(value):
    return isinstance(value, list) and bool(value) and all(isinstance(entry, dict) for entry in value)


def toml_text(table, header):
    lines = list(header)
    plain = {key: value for key, value in table.items() if not isinstance(value, dict) and not is_tables(value)}
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in plain.items()]
    for key, value in table.items():
        entries = [value] if isinstance(value, dict) else value if is_tables(value) else []
        for entry in entries:
            lines += ["", f"[{toml_key(key)}]" if isinstance(value, dict) else f"[[{toml_key(key)}]]"]
            lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in entry.items()]
    text = "\n".join(lines) + "\n"

    # Read it back, so that a value TOML spells otherwise cannot change the configuration unseen
    if tomllib.loads(text) != table:
        raise StepError("the scratch configuration does not read back as the project's")
    return text


def scratch_config(source, decks, header):
    """The configuration source with each bench of decks pointed at its copied deck."""
    table = read_toml(source)
    for entry in table.get("bench", []):
        if entry.get("name") in decks:
            entry["deck"] = decks[entry["name"]]
    return toml_text(table, header)


def transient_benches(config, folder):
    """Write a coarse copy of each transient deck into folder; {bench: copied deck}."""
    decks = {}
    for entry in read_toml(config).get("bench", []):
        name, deck = entry.get("name"), entry.get("deck")
        if not deck:
            raise StepError(f"bench {name} of {config} has no deck to copy")
        try:
            with open(os.path.join(ROOT, deck)) as handle:
                text = coarse_deck(handle.read(), deck)
        except OSError as error:
            raise StepError(f"cannot read {deck}: {error.strerror}") from None
        if text is None:
            say(f"{name}: {deck} has no tran line, so it is left out")
            continue
        copy = os.path.join(folder, f"{name}.sp")
        with open(os.path.join(ROOT, copy), "w") as handle:
            handle.write(text)
        decks[name] = copy
    if not decks:
        raise StepError(f"{config} has no transient bench")
    return decks


def validate(path):
    done = subprocess.run(["signoff", "validate", path], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StepError(f"signoff validate {path} failed: {(done.stdout + done.stderr).strip()}")


def read_figures(text, source):
    """{name: value} of a run's output, where every line must read 'name = number'."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise StepError(f"{source}: {line.strip()!r} is not 'name = number'")
        name = match[1].lower()
        try:
            value = measure.number(match[2], name)
        except measure.MeasureError as error:
            raise StepError(f"{source}: {error}") from None
        if name in found and found[name] != value:
            raise StepError(f"{source}: {name} is printed twice with different values")
        found[name] = value
    if not found:
        raise StepError(f"{source}: no figure printed")
    return found


def summary_names(text, label):
    """Names that signoff sim printed on the line of label; a failed run or a line that is not there fails."""
    lines = [line[len(label) + 2:] for line in text.splitlines() if line.startswith(f"{label}: ")]
    if len(lines) != 1:
        raise StepError(f"signoff sim printed {len(lines)} lines for {label!r}, not one")
    words, more = re.subn(r" and \d+ more$", "", lines[0])
    names = set()
    for word in words.split(", "):
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S.*)", word)
        if not match or match[2] == "none":
            raise StepError(f"{label}: {lines[0]}")
        names.add(match[1].lower())
    return names, bool(more)


class Job:
    def __init__(self, bench, step, config, corner, samples):
        self.bench, self.step, self.config, self.corner, self.samples = bench, step, config, corner, samples
        what = f"{corner}_samples" if samples else corner
        self.out = f"{RUNS}.{bench}.{what}.{step}"
        self.output, self.points, self.fault, self.seconds = "", {}, "", 0.0

    def __str__(self):
        return f"{self.bench} {self.corner}{f' {self.samples} samples' if self.samples else ''} at {self.step}"

    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--schematic",
                "--samples", str(self.samples), "-j", "1", "--out", self.out]

    def expected(self):
        """{run folder: signoff sim label} of the runs that this job must leave."""
        if self.samples:
            label = f"{self.bench} {self.corner} mismatch"
            return {f"{self.corner}_sample_{index}": label for index in range(1, self.samples + 1)}
        return {self.corner: f"{self.bench} {self.corner}"}

    def run(self):
        say(f"start {self}")
        start = time.monotonic()
        try:
            done = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
            self.output = done.stdout + done.stderr
            if done.returncode not in (0, 1):
                raise StepError(f"signoff sim exited with {done.returncode}: {self.output.strip()[-400:]}")
            self.points = self.read()
        except (OSError, StepError) as error:
            self.fault = str(error)
        self.seconds = time.monotonic() - start
        return self

    def read(self):
        points, names = {}, {}
        for folder, label in self.expected().items():
            path = os.path.join(self.out, "spec", self.bench, folder, "post.log")
            try:
                with open(os.path.join(ROOT, path)) as handle:
                    points[folder] = read_figures(handle.read(), path)
            except OSError as error:
                raise StepError(f"cannot read {path}: {error.strerror}") from None
            names.setdefault(label, set()).update(points[folder])

        # Figures that the deck prints itself reach only the signoff summary, and must not be lost
        for label, found in names.items():
            printed, cut = summary_names(self.output, label)
            if (printed - found) or (not cut and found != printed):
                raise StepError(f"{label}: signoff sim printed {', '.join(sorted(printed))}, "
                                f"and the run folders hold {', '.join(sorted(found))}")
        return points


def run_jobs(jobs, parallel):
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = []
        for job in jobs:
            futures.append(pool.submit(job.run))
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            job = future.result()
            verdict = f"failed: {job.fault}" if job.fault else "done"
            say(f"[{count}/{len(jobs)}] {job} {verdict} ({job.seconds:.0f} s)")


def kind(name):
    for suffix, tolerance in KINDS.items():
        if name.endswith(suffix):
            return tolerance
    raise StepError(f"{name} ends in none of {', '.join(KINDS)}, so it has no tolerance")


def compare_one(name, fine, coarse):
    """(difference, tolerance text, agrees) of one figure at both steps."""
    amount, unit, relative = kind(name)
    if not (math.isfinite(fine) and math.isfinite(coarse)):
        raise StepError(f"{name} is not finite")
    difference = coarse - fine

    # Hold a relative tolerance to the smaller magnitude, so the order of the steps does not matter
    allowance = amount * min(abs(fine), abs(coarse)) if relative else amount
    text = f"{allowance:.3g} {unit} ({amount * 100:g} %)".replace("  ", " ") if relative else f"{amount:g} {unit}"
    return difference, text, abs(difference) <= allowance


def compare(fine, coarse):
    """Rows (figure, 0.5 ps, 1 ps, difference, tolerance, verdict) of two figure sets, verdict yes, no or fail."""
    rows = []
    for name in sorted(set(fine) | set(coarse)):
        if name not in fine or name not in coarse:
            side = FINE if name not in fine else COARSE
            rows.append((name, fine.get(name), coarse.get(name), None, f"missing at {side}", "fail"))
            continue
        try:
            difference, text, agrees = compare_one(name, fine[name], coarse[name])
            rows.append((name, fine[name], coarse[name], difference, text, "yes" if agrees else "no"))
        except StepError as error:
            rows.append((name, fine[name], coarse[name], None, str(error), "fail"))
    return rows


def judge(bench, runs):
    """Table rows and the last line of one bench; runs is {step: {point: figures}} and faults."""
    table, faults = [], list(runs.get("faults", []))
    points = sorted(set(runs[FINE]) | set(runs[COARSE]))
    for point in points:
        shown = point.replace("_sample_", " sample ")
        if point not in runs[FINE] or point not in runs[COARSE]:
            if not faults:
                faults.append(f"{shown} ran at one step only")
            continue
        for row in compare(runs[FINE][point], runs[COARSE][point]):
            table.append((bench, shown, *row))
    failed = [row for row in table if row[-1] == "fail"]
    if faults or failed or not table:
        reason = faults[0] if faults else f"{failed[0][2]}: {failed[0][6]}" if failed else "no figure compared"
        return table, f"{bench}: failed ({reason})", True
    differing = sum(row[-1] == "no" for row in table)
    return table, f"{bench}: differs ({differing} figures)" if differing else f"{bench}: agrees", False


def number_text(value, signed=False):
    if value is None:
        return "-"
    return f"{value:+.4g}" if signed else f"{value:.6g}"


def report(tables, lines, note):
    head = ["| Bench | Corner or sample | Figure | 0.5 ps | 1 ps | Difference | Tolerance | Agree |",
            "|---|---|---|---|---|---|---|---|"]
    body = [f"| {bench} | {point} | {name} | {number_text(fine)} | {number_text(coarse)} | "
            f"{number_text(difference, True)} | {tolerance} | {verdict} |"
            for bench, point, name, fine, coarse, difference, tolerance, verdict in tables]
    return head + body + ["", note, ""] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Every transient figure at a {FINE} and a {COARSE} maximum step")
    parser.add_argument("benches", nargs="*", help="benches to compare (default: every transient bench)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners to run (default: tt and slow)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at tt; 0 leaves them out")
    parser.add_argument("-j", type=int, default=2, dest="parallel", help="signoff sim processes at once")
    args = parser.parse_args(argv)
    if args.parallel < 1 or args.samples < 0 or args.samples == 1:
        parser.error("-j takes 1 or more, and --samples 0, or 2 or more")
    started = time.monotonic()

    # Copy the decks and their configuration
    try:
        os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
        decks = transient_benches(args.config, FOLDER)
        scratch = os.path.join(FOLDER, os.path.basename(args.config))
        header = [f"# Written by {GENERATOR} from {args.config}, with the transient benches on the decks "
                  f"of {FOLDER} at a {COARSE} step; do not edit."]
        with open(os.path.join(ROOT, scratch), "w") as handle:
            handle.write(scratch_config(args.config, decks, header))
        validate(scratch)
        say(f"wrote {len(decks)} decks at {COARSE} and {scratch}, which signoff validate accepts")
        benches = args.benches or list(decks)
        if unknown := [name for name in benches if name not in decks]:
            raise StepError(f"no transient bench {', '.join(unknown)}; there are {', '.join(decks)}")
        sampled = sampled_benches(args.config) & set(benches)
    except StepError as error:
        say(f"error: {error}")
        return 1

    # Run both steps
    configs = {FINE: args.config, COARSE: scratch}
    jobs = []
    for bench in benches:
        for step in STEPS:
            jobs += [Job(bench, step, configs[step], corner, 0) for corner in args.corner or CORNERS]
            if bench in sampled and args.samples:
                jobs.append(Job(bench, step, configs[step], SAMPLE_CORNER, args.samples))
    say(f"{len(jobs)} signoff sim runs of {', '.join(benches)}, {args.parallel} at once, into {RUNS}.*")
    run_jobs(jobs, args.parallel)

    # Compare each bench
    tables, lines, broken = [], [], False
    for bench in benches:
        runs = {FINE: {}, COARSE: {}, "faults": []}
        for job in jobs:
            if job.bench == bench:
                runs[job.step].update(job.points)
                runs["faults"] += [f"{job}: {job.fault}"] * bool(job.fault)
        table, line, failed = judge(bench, runs)
        tables += table
        lines.append(line)
        broken |= failed
    corners = ", ".join(args.corner or CORNERS)
    note = f"Benches {', '.join(benches)} at {corners}"
    if sampled and args.samples:
        note += f", and {args.samples} mismatch samples at {SAMPLE_CORNER} for {', '.join(sorted(sampled))}"
    note += f", in {time.monotonic() - started:.0f} s."
    text = report(tables, lines, note)
    print("\n".join(text))
    path = os.path.join(FOLDER, "report.md")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join([f"<!-- Written by {GENERATOR}; do not edit. -->", "",
                                "# Maximum step, 0.5 ps against 1 ps", ""] + text) + "\n")
    say(f"wrote {path}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
