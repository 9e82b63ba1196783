"""Schematic netlists"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from designs.correlator import circuit as correlator_circuit  # noqa: E402
from designs.primitives import cells as primitive_cells  # noqa: E402
from gusset import views  # noqa: E402

CIRCUITS = dict(correlator_circuit.CIRCUITS)
CIRCUITS.update({name: (lambda name=name: primitive_cells.circuit(name)) for name in primitive_cells.SPECS})
GENERATORS = {name: "scripts/write_netlists.py from designs/correlator/circuit.py"
              for name in correlator_circuit.CIRCUITS}
GENERATORS.update({name: "scripts/write_netlists.py from designs/primitives/cells.py"
                   for name in primitive_cells.SPECS})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "netlists"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells or sorted(CIRCUITS):
        if name not in CIRCUITS:
            raise SystemExit(f"no circuit named {name}")
        path = os.path.join(args.out, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(views.spice(CIRCUITS[name](), GENERATORS[name]))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
