"""Ratio error of the current mirrors"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

from gusset import measure  # noqa: E402
from gusset.primitives import mirror  # noqa: E402


def expected_ratios():
    """Design ratio of every output, keyed by the figure the bench prints for it."""
    found = {}
    for name, arguments in mirror.SIZES.items():
        spec = mirror.spec(name, **arguments)
        for port in spec.outputs:
            found[f"{name}_{port.lower()}_ratio"] = (name, spec.ratio(port))
    return found


def figures(text, expected=None):
    """Worst ratio error in percent over every cell and output, then each cell's own."""
    if expected is None:
        expected = expected_ratios()
    values = measure.parse_figures(text, list(expected))
    errors = {}
    for figure, (cell, ratio) in expected.items():
        error = measure.ratio_error_pct(values[figure], ratio)
        errors.setdefault(cell, []).append(error)
    result = {"ratio_error_pct": measure.worst([error for cell in errors.values() for error in cell])}
    for cell, cell_errors in errors.items():
        result[f"{cell}_error_pct"] = measure.worst(cell_errors)
    return result


def main():
    measure.run_post("mirror_ratio", figures)


if __name__ == "__main__":
    main()
