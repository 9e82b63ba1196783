"""Common-centroid HBT pair"""

from gusset.primitives import hbt_row
from gusset.primitives.hbt_quad import BASE_SHARE

PORTS = ["OUTP", "OUTN", "INP", "INN", "TAIL", "VSS"]

CONNECTIONS = {
    "Q5": {"C": "OUTP", "B": "INP", "E": "TAIL"},
    "Q6": {"C": "OUTN", "B": "INN", "E": "TAIL"},
}


def spec(name="hbt_pair", units=4, device_current=1e-3, nets=None, input_current=None):
    """A pair with units npn13G2 per device, each device at device_current. The input buses carry
    the base current, or input_current (A) where the drive's own current is larger."""
    drive = BASE_SHARE * device_current if input_current is None else input_current
    currents = {"OUTP": device_current, "OUTN": device_current, "TAIL": 2 * device_current,
                "INP": drive, "INN": drive, "VSS": 0.0}
    return hbt_row.renamed(name, CONNECTIONS, PORTS, units, currents,
                           top=["OUTP", "OUTN"], bottom=["INP", "INN", "VSS", "TAIL"], nets=nets)
