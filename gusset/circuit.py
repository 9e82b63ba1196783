"""Circuits as data"""

from dataclasses import dataclass, field

from gusset.device import MODELS, TERMINALS


class CircuitError(ValueError):
    pass


# SPICE pin order of each PCell's model, with the bulk last where the model has one
SPICE_PINS = {
    "npn13G2": ["C", "B", "E", "bulk"],
    "nmos": ["D", "G", "S", "bulk"],
    "pmos": ["D", "G", "S", "bulk"],
    "nmosHV": ["D", "G", "S", "bulk"],
    "pmosHV": ["D", "G", "S", "bulk"],
    "rppd": ["PLUS", "MINUS", "bulk"],
    "cmim": ["PLUS", "MINUS"],
}

# PCell parameters that the kit's SPICE models take, in the order its netlists write them
SPICE_PARAMETERS = {
    "npn13G2": ["Nx"],
    "nmos": ["w", "l", "ng"],
    "pmos": ["w", "l", "ng"],
    "nmosHV": ["w", "l", "ng"],
    "pmosHV": ["w", "l", "ng"],
    "rppd": ["w", "l", "b"],
    "cmim": ["w", "l"],
}


@dataclass
class Instance:
    name: str
    pcell: str
    params: dict
    pins: dict
    device: str = ""
    dummy: bool = False

    def spice(self, bulk):
        if self.pcell not in SPICE_PINS:
            raise CircuitError(f"{self.name}: no SPICE form for PCell {self.pcell}")
        nets = []
        for pin in SPICE_PINS[self.pcell]:
            if pin == "bulk":
                nets.append(self.pins.get("bulk", bulk))
            elif pin in self.pins:
                nets.append(self.pins[pin])
            else:
                raise CircuitError(f"{self.name}: terminal {pin} is not connected")
        values = []
        for parameter in SPICE_PARAMETERS[self.pcell]:
            if parameter in self.params:
                values.append(f"{parameter}={self.params[parameter]}")
        return " ".join([f"X{self.name}"] + nets + [MODELS[self.pcell]] + values)


@dataclass
class Circuit:
    name: str
    ports: list
    bulk: str = "VSS"
    instances: list = field(default_factory=list)
    currents: dict = field(default_factory=dict)

    def add(self, name, pcell, params, pins, device="", dummy=False):
        if pcell not in TERMINALS:
            raise CircuitError(f"{name}: unknown PCell {pcell}")
        if any(instance.name == name for instance in self.instances):
            raise CircuitError(f"instance {name} is added twice")
        unknown = set(pins) - set(TERMINALS[pcell]) - {"bulk"}
        if unknown:
            raise CircuitError(f"{name}: {pcell} has no terminal {', '.join(sorted(unknown))}")
        instance = Instance(name, pcell, dict(params), dict(pins), device or name, dummy)
        self.instances.append(instance)
        return instance

    def nets(self):
        found = set(self.ports) | {self.bulk}
        for instance in self.instances:
            found.update(instance.pins.values())
        return sorted(found)

    def current(self, net):
        if net not in self.currents:
            raise CircuitError(f"net {net} of {self.name} has no current set")
        return self.currents[net]

    def device(self, name):
        units = [instance for instance in self.instances if instance.device == name]
        if not units:
            raise CircuitError(f"{self.name} has no device {name}")
        return units

    def check(self):
        nets = self.nets()
        missing = [net for net in nets if net not in self.currents]
        if missing:
            raise CircuitError(f"{self.name}: nets without a current: {', '.join(missing)}")
        for port in self.ports:
            if not any(port in instance.pins.values() for instance in self.instances) \
                    and port != self.bulk:
                raise CircuitError(f"{self.name}: port {port} reaches no device")
