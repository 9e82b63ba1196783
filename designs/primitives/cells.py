"""Primitive cells signed off on their own"""

from gusset.primitives import hbt_pair, hbt_quad, hbt_row

# correlator sizes under the primitive names, one other size each
SPECS = {
    "hbt_quad": lambda: hbt_quad.spec("hbt_quad", units=2, device_current=0.5e-3),
    "hbt_quad_x4": lambda: hbt_quad.spec("hbt_quad_x4", units=4, device_current=0.5e-3),
    "hbt_pair": lambda: hbt_pair.spec("hbt_pair", units=4, device_current=1e-3),
    "hbt_pair_x2": lambda: hbt_pair.spec("hbt_pair_x2", units=2, device_current=1e-3),
}


def circuit(name):
    return hbt_row.circuit(SPECS[name]())


def layout(layout, library, name):
    return hbt_row.draw(layout, library, SPECS[name]()).cell
