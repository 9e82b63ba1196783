"""Layout build"""

import json
import os
import sys

# KLayout ignores PYTHONPATH, so the repository root comes from this file's place
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from designs.correlator import layout as correlator_layout  # noqa: E402
from designs.primitives import cells as primitive_cells  # noqa: E402
from gusset import device  # noqa: E402

BUILDERS = dict(correlator_layout.LAYOUTS)
BUILDERS.update({name: (lambda layout, library, name=name: primitive_cells.layout(layout, library, name))
                 for name in primitive_cells.SPECS})


def build(name, folder):
    layout = device.new_layout()
    library = device.Library(layout)
    top = BUILDERS[name](layout, library)
    if top.name != name:
        raise SystemExit(f"builder for {name} made a top cell named {top.name}")
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    box = top.dbbox()
    print(f"built {path}: {box.width():.2f} x {box.height():.2f} um")

    # keep the matched groups' centroids for their test
    if name == "correlator":
        with open(os.path.join(folder, f"{name}.matched.json"), "w") as handle:
            json.dump(correlator_layout.MATCHED, handle, indent=1)

    # report what the router drew
    routing = correlator_layout.ROUTING.get(name)
    if routing is not None:
        print(f"  routed {len(routing.jobs)} jobs in {routing.seconds:.2f} s")
        for job in routing.jobs.values():
            lengths = ", ".join(f"{metal} {length:.2f} um at {job.widths[metal]:.3f} um"
                                for metal, length in job.lengths.items() if length > 0)
            cuts = ", ".join(f"{count} {cut}" for cut, count in sorted(job.vias.items()))
            print(f"  {job.name} ({job.net}): {lengths}; {cuts}")


def main():
    names = [n for n in globals().get("cells", "").split(",") if n] or sorted(BUILDERS)
    folder = globals().get("out", os.path.join(ROOT, "build", "gds"))
    os.makedirs(folder, exist_ok=True)
    unknown = [n for n in names if n not in BUILDERS]
    if unknown:
        raise SystemExit(f"no layout builder for {', '.join(unknown)}")
    for name in names:
        build(name, folder)


main()
