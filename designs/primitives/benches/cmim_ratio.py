"""Group ratio of the cmim arrays"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from gusset import measure  # noqa: E402

# cells that cmim.sp measures, each with groups A and B of equal unit count
CELLS = ["cmim_hold", "cmim_x2", "cmim_x8"]
GROUPS = ["a", "b"]


def figures(text):
    names = [f"{cell}_{group}_ff" for cell in CELLS for group in GROUPS]
    values = measure.parse_figures(text, names)
    result = {}
    for cell in CELLS:
        result[f"{cell}_ratio_error_pct"] = measure.ratio_error_pct(values[f"{cell}_a_ff"], values[f"{cell}_b_ff"])
    result["ratio_error_pct"] = measure.worst(list(result.values()))
    return result


def main():
    measure.run_post("cmim_ratio", figures)


if __name__ == "__main__":
    main()
