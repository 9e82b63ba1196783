"""Correlator circuit description"""

from gusset.circuit import Circuit
from gusset.primitives import hbt_pair, hbt_quad, hbt_row

# Bias currents
TAIL_CURRENT = 2e-3                  # multiplier tail I_T
RF_DEVICE_CURRENT = TAIL_CURRENT / 2
QUAD_DEVICE_CURRENT = TAIL_CURRENT / 4

# Unit counts
QUAD_UNITS = 2
PAIR_UNITS = 4

CORE_PORTS = ["TP", "TN", "RFP", "RFN", "MIDP", "MIDN", "TAIL", "VSS"]


def quad_spec():
    return hbt_quad.spec("multiplier_quad", QUAD_UNITS, QUAD_DEVICE_CURRENT, nets={
        "OUTP": "MIDP", "OUTN": "MIDN", "INP": "TP", "INN": "TN", "EA": "EA", "EB": "EB"})


def pair_spec():
    return hbt_pair.spec("multiplier_pair", PAIR_UNITS, RF_DEVICE_CURRENT, nets={
        "OUTP": "EA", "OUTN": "EB", "INP": "RFP", "INN": "RFN", "TAIL": "TAIL"})


def multiplier_core():
    """Gilbert core: the template quad over the RF pair."""
    core = Circuit("multiplier_core", list(CORE_PORTS))
    for part, prefix in ((quad_spec(), "A"), (pair_spec(), "B")):
        for instance in hbt_row.circuit(part).instances:
            core.add(f"{prefix}{instance.name}", instance.pcell, instance.params, instance.pins,
                     device=instance.device, dummy=instance.dummy)
        for net, current in part.currents.items():
            core.currents[net] = max(core.currents.get(net, 0.0), current)
    core.check()
    return core


CIRCUITS = {"multiplier_core": multiplier_core}
