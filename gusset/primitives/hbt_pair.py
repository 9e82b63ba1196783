"""Common-centroid HBT pair"""

from gusset.primitives import hbt_row
from gusset.primitives.hbt_quad import BASE_SHARE

PORTS = ["OUTP", "OUTN", "INP", "INN", "TAIL", "VSS"]

CONNECTIONS = {
    "Q5": {"C": "OUTP", "B": "INP", "E": "TAIL"},
    "Q6": {"C": "OUTN", "B": "INN", "E": "TAIL"},
}


def spec(name="hbt_pair", units=4, device_current=1e-3, nets=None):
    """A pair with units npn13G2 per device, each device at device_current."""
    nets = dict(nets or {})
    rename = {port: nets.get(port, port) for port in PORTS}
    devices = {device: {terminal: rename[net] for terminal, net in pins.items()}
               for device, pins in CONNECTIONS.items()}
    currents = {
        rename["OUTP"]: device_current, rename["OUTN"]: device_current,
        rename["INP"]: BASE_SHARE * device_current, rename["INN"]: BASE_SHARE * device_current,
        rename["TAIL"]: 2 * device_current,
        rename["VSS"]: 0.0,
    }
    return hbt_row.RowSpec(
        name=name,
        devices=devices,
        units={device: units for device in CONNECTIONS},
        currents=currents,
        top=[rename["OUTP"], rename["OUTN"]],
        bottom=[rename["INP"], rename["INN"], rename["VSS"], rename["TAIL"]],
        ports=[rename[port] for port in PORTS],
        bulk=rename["VSS"],
    )
