"""Offset and balance of an HBT pair, quad or multiplier core"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from gusset import measure  # noqa: E402

# Each matched pair that a bench prints: its collector currents and 25 GHz currents
PAIRS = {
    "pair": ["pair"],
    "quad": ["quad_a", "quad_b"],
}


# Collector currents that the core bench prints: the quad balanced, then switched each way
CORE_READINGS = ["core_balanced", "core_up", "core_down"]


def core_figures(text, temp_c):
    """Template offset with the quad balanced, and the worse RF offset of the two switched readings."""
    offsets = {}
    for reading in CORE_READINGS:
        names = [f"{reading}_ic_p", f"{reading}_ic_n"]
        values = measure.parse_figures(text, names)
        offsets[reading] = measure.offset_uv(values[names[0]], values[names[1]], temp_c)
    return {"template_offset_uv": offsets["core_balanced"],
            "rf_offset_uv": measure.worst([offsets["core_up"], offsets["core_down"]])}


def figures(bench, text, temp_c):
    if bench == "core":
        return core_figures(text, temp_c)
    if bench not in PAIRS:
        raise measure.MeasureError(f"unknown bench {bench!r}")
    offsets, balances = [], []
    for pair in PAIRS[bench]:
        names = [f"{pair}_ic_p", f"{pair}_ic_n", f"{pair}_id", f"{pair}_icm"]
        values = measure.parse_figures(text, names)
        offsets.append(measure.offset_uv(values[names[0]], values[names[1]], temp_c))
        balances.append(measure.balance_db(values[names[2]], values[names[3]]))
    return {"offset_uv": measure.worst(offsets), "balance_db": measure.weakest(balances)}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: match.py pair|quad|core")
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    for name, value in figures(sys.argv[1], text, temp).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
