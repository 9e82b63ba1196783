"""Drawn cmim arrays: centroids, units and labelled pins"""

import json
import os
import sys

# KLayout ignores PYTHONPATH
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from gusset import device, tech  # noqa: E402
from gusset.primitives import cmim_array  # noqa: E402

# cells beyond SIZES: unequal groups, in both orders
EXTRA = {
    "cmim_a2_b6": {"units": {"A": 2, "B": 6}, "w": "4u", "l": "4u", "rows": 2},
    "cmim_a6_b2": {"units": {"A": 6, "B": 2}, "w": "4u", "l": "4u", "rows": 2},
    "cmim_a1_b8": {"units": {"A": 1, "B": 8}, "w": "3u", "l": "3u", "rows": 3},
}


def labels(cell):
    """Every text in the cell, with the layer it is on."""
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append({"text": shape.text_string, "layer": [info.layer, info.datatype],
                              "x": shape.dtext.x, "y": shape.dtext.y})
    return found


def drawn(name, sizes):
    layout = device.new_layout()
    spec = cmim_array.spec(name, **sizes)
    result = cmim_array.draw(layout, device.Library(layout), spec)
    centre = result.centre()
    units = [instance for instance in result.cell.each_inst() if instance.cell.name.startswith("cmim")]
    return {
        "centre": [centre.x, centre.y],
        "centroids": {group: [point.x, point.y] for group, point in result.centroids().items()},
        "counts": {group: len(points) for group, points in result.units.items()},
        "instances": len(units),
        "pins": {net: {"metal": metal_name, "box": [pin.left, pin.bottom, pin.right, pin.top],
                       "layer": list(tech.layer(f"{metal_name}.pin"))}
                 for net, (metal_name, pin) in result.pins.items()},
        "labels": labels(result.cell),
        "size": [result.cell.dbbox().width(), result.cell.dbbox().height()],
    }


def main():
    cases = dict(cmim_array.SIZES)
    cases.update(EXTRA)
    result = {}
    for name, sizes in cases.items():
        result[name] = drawn(name, sizes)
        width, height = result[name]["size"]
        print(f"{name}: {width:.2f} x {height:.2f} um, {result[name]['instances']} units")
    with open(globals()["out"], "w") as handle:
        json.dump(result, handle, indent=1)


main()
