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


def spec(name="hbt_quad", units=2, device_current=0.5e-3, nets=None):
    """A quad with units npn13G2 per device, each device at device_current."""
    nets = dict(nets or {})
    rename = {port: nets.get(port, port) for port in PORTS}
    devices = {device: {terminal: rename[net] for terminal, net in pins.items()}
               for device, pins in CONNECTIONS.items()}
    pair_current = 2 * device_current
    currents = {
        rename["OUTP"]: pair_current, rename["OUTN"]: pair_current,
        rename["EA"]: pair_current, rename["EB"]: pair_current,
        rename["INP"]: BASE_SHARE * pair_current, rename["INN"]: BASE_SHARE * pair_current,
        rename["VSS"]: 0.0,
    }
    return hbt_row.RowSpec(
        name=name,
        devices=devices,
        units={device: units for device in CONNECTIONS},
        currents=currents,
        top=[rename["OUTP"], rename["OUTN"]],
        bottom=[rename["INP"], rename["INN"], rename["VSS"], rename["EA"], rename["EB"]],
        ports=[rename[port] for port in PORTS],
        bulk=rename["VSS"],
    )
