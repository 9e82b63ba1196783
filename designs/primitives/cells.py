"""Primitive cells signed off on their own"""

import importlib

from gusset.primitives import hbt_pair, hbt_quad, hbt_row

# correlator sizes under the primitive names, one other size each, and a pair at 6 mA a device
HBT_SPECS = {
    "hbt_quad": lambda: hbt_quad.spec("hbt_quad", units=2, device_current=0.5e-3),
    "hbt_quad_x4": lambda: hbt_quad.spec("hbt_quad_x4", units=4, device_current=0.5e-3),
    "hbt_pair": lambda: hbt_pair.spec("hbt_pair", units=4, device_current=1e-3),
    "hbt_pair_x2": lambda: hbt_pair.spec("hbt_pair_x2", units=2, device_current=1e-3),
    "hbt_pair_x8": lambda: hbt_pair.spec("hbt_pair_x8", units=8, device_current=6e-3),
}

# generator modules that list their own sizes as SIZES = {cell name: keyword arguments of spec()}
GENERATORS = ["mirror", "rppd_array", "cmim_array"]


def _generators():
    found = {}
    for module_name in GENERATORS:
        module = importlib.import_module(f"gusset.primitives.{module_name}")
        for name, arguments in module.SIZES.items():
            if name in found or name in HBT_SPECS:
                raise ValueError(f"cell {name} is listed twice")
            found[name] = (module, arguments)
    return found


SIZED = _generators()
SPECS = dict(HBT_SPECS)
SPECS.update({name: (lambda module=module, name=name, arguments=arguments: module.spec(name, **arguments))
              for name, (module, arguments) in SIZED.items()})


def circuit(name):
    if name in HBT_SPECS:
        return hbt_row.circuit(HBT_SPECS[name]())
    module, _ = SIZED[name]
    return module.circuit(SPECS[name]())


def layout(layout, library, name):
    if name in HBT_SPECS:
        return hbt_row.draw(layout, library, HBT_SPECS[name]()).cell
    module, _ = SIZED[name]
    return module.draw(layout, library, SPECS[name]()).cell
