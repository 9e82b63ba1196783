"""Common-centroid HBT quad"""

from gusset.primitives import hbt_row

PORTS = ["OUTP", "OUTN", "INP", "INN", "EA", "EB", "VSS"]

# Q1 and Q4 take INP, Q2 and Q3 take INN; Q1 and Q3 drive OUTP
CONNECTIONS = {
    "Q1": {"C": "OUTP", "B": "INP", "E": "EA"},
    "Q2": {"C": "OUTN", "B": "INN", "E": "EA"},
    "Q3": {"C": "OUTP", "B": "INN", "E": "EB"},
    "Q4": {"C": "OUTN", "B": "INP", "E": "EB"},
}

BASE_SHARE = 0.01  # base current as a share of collector current, for wire sizing


def spec(name="hbt_quad", units=2, device_current=0.5e-3, nets=None, input_current=None):
    """A quad with units npn13G2 per device, each device at device_current. The input buses carry
    the base current, or input_current (A) where the drive's own current is larger."""
    pair_current = 2 * device_current
    drive = BASE_SHARE * pair_current if input_current is None else input_current
    currents = {"OUTP": pair_current, "OUTN": pair_current, "EA": pair_current, "EB": pair_current,
                "INP": drive, "INN": drive, "VSS": 0.0}
    return hbt_row.renamed(name, CONNECTIONS, PORTS, units, currents,
                           top=["OUTP", "OUTN"], bottom=["INP", "INN", "VSS", "EA", "EB"], nets=nets)
