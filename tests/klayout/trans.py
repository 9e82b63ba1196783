"""TRANS intrusions at several unit pitches"""

import json
import os
import sys

# KLayout ignores PYTHONPATH
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from gusset import device, tech  # noqa: E402

PITCHES = [tech.rule("hbt_pitch_x"), 5.79, 6.70, 4.46]


def main():
    result = {}
    for pitch in PITCHES:
        layout = device.new_layout()
        library = device.Library(layout)
        top = layout.create_cell("row")
        for slot in range(3):
            library.place(top, "npn13G2", {"Nx": 1}, x=slot * pitch)
        found = device.trans_intrusions(top)
        result[f"{pitch:.2f}"] = [list(item) for item in found]
        print(f"pitch {pitch:.2f} um: {len(found)} intrusions")
    with open(globals()["out"], "w") as handle:
        json.dump(result, handle, indent=1)


main()
