"""Offset and balance of an HBT pair or quad"""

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


def figures(bench, text, temp_c):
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
        raise SystemExit("usage: match.py pair|quad")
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
