"""Drawn current mirrors, read back"""

import json
import os
import sys

# KLayout ignores PYTHONPATH
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from gusset import device, draw  # noqa: E402
from gusset.primitives import mirror  # noqa: E402

# unequal groups both ways round, and one odd group, beside the listed sizes
EXTRA = {
    "n_one_to_three": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 2, "outputs": [6]},
    "n_three_to_one": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 6, "outputs": [2]},
    "n_odd_reference": {"pcell": "nmos", "w": "2u", "l": "1u", "reference": 3, "outputs": [2, 4]},
    "p_one_to_three": {"pcell": "pmosHV", "w": "2.5u", "l": "0.5u", "reference": 2, "outputs": [6]},
    "p_three_to_one": {"pcell": "pmosHV", "w": "2.5u", "l": "0.5u", "reference": 6, "outputs": [2]},
}



def corners(box):
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]




def main():
    result = {}
    cases = dict(mirror.SIZES)
    cases.update(EXTRA)
    for name, sizes in sorted(cases.items()):
        print(f"drawing {name}")
        layout = device.new_layout()
        spec = mirror.spec(name, **sizes)
        made = mirror.draw(layout, device.Library(layout), spec)
        cell = made.cell
        ring = made.rings[0]

        # units as placed, left to right
        instances = sorted((instance for instance in cell.each_inst() if instance.cell.is_pcell_variant()),
                           key=lambda instance: instance.dbbox().center().x)
        centre = made.centre()
        result[name] = {
            "order": spec.order,
            "ports": mirror.circuit(spec).ports,
            "centre": [centre.x, centre.y],
            "centroids": {group: [point.x, point.y] for group, point in made.centroids().items()},
            "units": {group: len(points) for group, points in made.units.items()},
            "instances": len(instances),
            "models": sorted({instance.cell.pcell_declaration().name() for instance in instances}),
            "inside": [instance.dbbox().inside(ring.inner) for instance in instances],
            "ring": {"net": ring.net, "kind": ring.kind},
            "pins": {net: [metal_name, corners(pin)] for net, (metal_name, pin) in made.pins.items()},
            "labels": [dict(label, pin=[corners(box) for box in label["pin"]]) for label in draw.pin_labels(cell)],
        }
        print(f"{name}: {len(instances)} units, centre x {centre.x:.3f} um")
    with open(globals()["out"], "w") as handle:
        json.dump(result, handle, indent=1)


main()
