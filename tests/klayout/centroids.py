"""Centroids of the drawn HBT rows"""

import json
import os
import sys

# KLayout ignores PYTHONPATH
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from designs.primitives import cells  # noqa: E402
from gusset import device  # noqa: E402
from gusset.primitives import hbt_row  # noqa: E402


def main():
    result = {}
    for name, make_spec in sorted(cells.HBT_SPECS.items()):
        layout = device.new_layout()
        drawn = hbt_row.draw(layout, device.Library(layout), make_spec())
        result[name] = {"centre": drawn.row_centre(), "centroids": drawn.centroids(),
                        "order": drawn.order}
        print(f"{name}: centre {drawn.row_centre():.3f} um")
    with open(globals()["out"], "w") as handle:
        json.dump(result, handle, indent=1)


main()
