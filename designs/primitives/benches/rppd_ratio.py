"""Ratio error of the rppd arrays"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from gusset import measure  # noqa: E402
from gusset.primitives import rppd_array  # noqa: E402

CELLS = sorted(rppd_array.SIZES)


def figures(text, cells=CELLS):
    """Each cell's |R_A / R_B - 1| in percent, and the worst of them."""
    names = [f"{cell}_{resistor}" for cell in cells for resistor in ("ra", "rb")]
    values = measure.parse_figures(text, names)
    own = {f"{cell}_ratio_error_pct": measure.ratio_error_pct(values[f"{cell}_ra"], values[f"{cell}_rb"])
           for cell in cells}
    result = {"ratio_error_pct": measure.worst(list(own.values()))}
    result.update(own)
    return result


def main():
    measure.run_post("rppd_ratio", figures)


if __name__ == "__main__":
    main()
