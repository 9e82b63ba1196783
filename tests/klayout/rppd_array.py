"""Drawn rppd arrays, read back"""

import json
import os
import sys

# KLayout ignores PYTHONPATH
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gusset import device, draw, tech  # noqa: E402
from gusset.primitives import rppd_array  # noqa: E402

WIRING_LAYERS = ["Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Via1.drawing", "Via2.drawing"]


def corners(box):
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


def flat_region(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()




def asymmetry(cell, turn):
    """Area (um2) of each layer that the half turn about the row centre does not map onto itself."""
    result = {}
    for name in WIRING_LAYERS:
        region = flat_region(cell, name)
        if name == "Metal1.drawing":
            # the ring's contact spacing is rounded per side, so only the hole is compared
            region = region & db.Region(turn["hole"])
        turned = region.transformed(turn["trans"])
        result[name] = (region ^ turned).area() * tech.DBU ** 2
    return result


def main():
    result = {}
    for name, sizes in sorted(rppd_array.SIZES.items()):
        print(f"drawing {name}")
        layout = device.new_layout()
        spec = rppd_array.spec(name, **sizes)
        made = rppd_array.draw(layout, device.Library(layout), spec)
        cell = made.cell
        ring = made.rings[0]

        # segments in row order, read from the placed instances
        instances = sorted((instance for instance in cell.each_inst() if instance.cell.name.startswith("rppd")),
                           key=lambda instance: instance.dbbox().center().x)
        boxes = [instance.dbbox() for instance in instances]
        groups = {group: [[point.x, point.y] for point in points] for group, points in made.units.items()}

        # half turn about the row centre
        row = db.DBox()
        for unit_box in boxes:
            row += unit_box
        trans = db.Trans(db.Trans.R180, round((row.left + row.right) / tech.DBU),
                         round((row.bottom + row.top) / tech.DBU))
        half_turn = db.DCplxTrans(1.0, 180, False, row.left + row.right, row.bottom + row.top)
        hole = db.Box.from_dbox(ring.inner.transformed(db.DCplxTrans(1 / tech.DBU)))

        centroids = made.centroids()
        centre = made.centre()
        result[name] = {
            "centre": [centre.x, centre.y],
            "centroids": {group: [point.x, point.y] for group, point in centroids.items()},
            "units": groups,
            "segments": len(instances),
            "params": sorted({json.dumps(dict(instance.cell.pcell_parameters_by_name()), default=str,
                                         sort_keys=True) for instance in instances}),
            "inside": [ring.inner.contains(unit_box.p1) and ring.inner.contains(unit_box.p2)
                       for unit_box in boxes],
            "pins": {net: [metal_name, corners(pin)] for net, (metal_name, pin) in made.pins.items()},
            "labels": [dict(label, pin=[corners(box) for box in label["pin"]]) for label in draw.pin_labels(cell)],
            "asymmetry_um2": asymmetry(cell, {"trans": trans, "hole": hole}),
            "turned_pins": {net: corners(pin.transformed(half_turn)) for net, (_, pin) in made.pins.items()},
            "size": [cell.dbbox().width(), cell.dbbox().height()],
        }
        print(f"{name}: {len(instances)} segments, centre x {centre.x:.3f} um")
    with open(globals()["out"], "w") as handle:
        json.dump(result, handle, indent=1)


main()
