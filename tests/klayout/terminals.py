"""Terminals of the kit's PCells"""

import json
import os
import sys

# KLayout ignores PYTHONPATH
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from gusset import device  # noqa: E402

PLACED = {
    "npn13G2": ("npn13G2", {"Nx": 1}),
    "nmos": ("nmos", {"w": "2u", "l": "0.13u", "ng": "2"}),
    "pmos": ("pmos", {"w": "2u", "l": "0.13u", "ng": "2"}),
    "pmos_one_finger": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "nmosHV": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "2"}),
    "pmosHV": ("pmosHV", {"w": "2u", "l": "0.40u", "ng": "2"}),
    "rppd": ("rppd", {"w": "1u", "l": "4u"}),
    "cmim": ("cmim", {"w": "10u", "l": "10u"}),
    "ptap1": ("ptap1", {}),
    "ntap1": ("ntap1", {"w": "1u", "l": "1u"}),
    "nmos_narrow_finger": ("nmos", {"w": "0.25u", "l": "0.13u", "ng": "1"}),
}

BAD = {
    "unknown_pcell": ("inductor9", {}),
    "unknown_parameter": ("nmos", {"nosuch": "1u"}),
    "float_length": ("nmos", {"w": 2e-6, "l": "0.13u"}),
    "off_grid_finger": ("nmos", {"w": "0.255u", "l": "0.13u", "ng": "1"}),
    "even_bends_wide_spacing": ("rppd", {"w": "1u", "l": "4u", "b": "2", "ps": "0.4u"}),
    "close_segments": ("rppd", {"w": "1u", "l": "4u", "NumberOfSegments": 2, "SegmentSpacing": "0.1u"}),
}


def error(exception):
    return {"class": type(exception).__name__, "message": str(exception)}


def main():
    layout = device.new_layout()
    library = device.Library(layout)
    top = layout.create_cell("TOP")
    result = {"placed": {}, "bad": {}}

    # good placements
    for slot, (case, (pcell, params)) in enumerate(PLACED.items()):
        try:
            placed = library.place(top, pcell, params, x=slot * 20.0)
            terminals = {name: len(boxes) for name, boxes in placed.terminals.items()}
            result["placed"][case] = {"pcell": pcell, "terminals": terminals}
        except Exception as exception:
            result["placed"][case] = {"pcell": pcell, "error": error(exception)}

    # bad inputs
    for case, (pcell, params) in BAD.items():
        try:
            library.place(top, pcell, params)
            result["bad"][case] = {"class": None, "message": ""}
        except Exception as exception:
            result["bad"][case] = error(exception)
    try:
        device.Library(db.Layout(), kit="nokit")
        result["bad"]["wrong_kit"] = {"class": None, "message": ""}
    except Exception as exception:
        result["bad"]["wrong_kit"] = error(exception)

    with open(out, "w") as handle:  # noqa: F821 (set by -rd out=...)
        json.dump(result, handle, indent=1, sort_keys=True)


main()
