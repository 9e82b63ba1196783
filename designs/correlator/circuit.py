"""Correlator circuit description"""

from dataclasses import dataclass, field

from designs.correlator import sizing
from designs.correlator.sizing import PAIR_UNITS, QUAD_DEVICE_CURRENT, QUAD_UNITS, RF_DEVICE_CURRENT, TAIL_CURRENT
from gusset.circuit import Circuit
from gusset.primitives import cmim_array, hbt_pair, hbt_quad, hbt_row, mirror, rppd_array

CORE_PORTS = ["TP", "TN", "RFP", "RFN", "MIDP", "MIDN", "TAIL", "VSS"]


def quad_spec():
    return hbt_quad.spec("multiplier_quad", QUAD_UNITS, QUAD_DEVICE_CURRENT, nets={
        "OUTP": "MIDP", "OUTN": "MIDN", "INP": "TP", "INN": "TN", "EA": "EA", "EB": "EB"},
        input_current=sizing.BASE_LANDING_CURRENT)


def pair_spec():
    return hbt_pair.spec("multiplier_pair", PAIR_UNITS, RF_DEVICE_CURRENT, nets={
        "OUTP": "EA", "OUTN": "EB", "INP": "RFP", "INN": "RFN", "TAIL": "TAIL"},
        input_current=sizing.BASE_LANDING_CURRENT)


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


CORRELATOR_PORTS = ["RFP", "RFN", "TP", "TN", "DUMP", "INT", "POL", "SHARE", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]

# core ports to correlator nets: the bases sit behind the coupling capacitors
CORE_NETS = {"TP": "TBP", "TN": "TBN", "RFP": "RBP", "RFN": "RBN",
             "MIDP": "MIDP", "MIDN": "MIDN", "TAIL": "TAIL", "VSS": "VSS"}

UNIT = {"Nx": 1}
HOLD_NODES = ("H1P", "H1N", "H2P", "H2N")


@dataclass
class Group:
    """A matched group drawn by one generator, as the correlator uses it."""
    name: str                 # cell name
    prefix: str               # instance prefix of its dummies and inner nets
    module: object            # generator with circuit(spec) and draw(layout, library, spec)
    spec: object
    nets: dict = field(default_factory=dict)      # generator port -> correlator net
    devices: dict = field(default_factory=dict)   # generator group -> correlator device

    def net(self, name, ports):
        if name in self.nets:
            return self.nets[name]
        if name in ports:
            return name
        return f"{self.prefix}_{name}"


def _mirror(name, prefix, pcell, unit, counts, current, nets, devices):
    """A mirror of unit fingers w x l: counts and devices list the reference first."""
    spec = mirror.spec(name, pcell, unit["w"], unit["l"], counts[0], tuple(counts[1:]), current)
    ports = [mirror.REFERENCE] + spec.outputs
    return Group(name, prefix, mirror, spec, dict(zip(ports, nets)), dict(zip(ports, devices)))


def _hbt(name, prefix, devices, units, currents, top, bottom, order=None):
    nets = sorted({net for pins in devices.values() for net in pins.values()} | {"VSS"})
    spec = hbt_row.RowSpec(name, devices, units, currents, top, bottom, nets, order=list(order or []))
    return Group(name, prefix, hbt_row, spec)


def groups():
    """Every matched group outside the multiplier core."""
    follower, replica = sizing.FOLLOWER_CURRENT, sizing.REPLICA_CURRENT
    branch = sizing.STAGE2_TAIL_CURRENT / 2
    share = hbt_quad.BASE_SHARE
    found = [
        # bias mirrors
        _mirror("ibias_mirror", "IBIAS", "nmosHV", {"w": "4u", "l": "0.5u"}, [1, 4, 4, 1], sizing.BIAS_CURRENT,
                ["IBIAS", "SHIFTP", "SHIFTN", "PGATE"], ["MBIAS", "MSINKP", "MSINKN", "MPSINK"]),
        _mirror("pgate_mirror", "PGATE", "pmosHV", {"w": "5u", "l": "0.5u"}, [4, 16, 4, 4, 4, 4, 8, 16],
                sizing.BIAS_CURRENT, ["PGATE", "BIAST", "NGATE", "VB2", "CMTA", "CMTB", "VREF", "RAIL"],
                ["MPDIODE", "MPREPLICA", "MPTAIL", "MPB2", "MCTA", "MCTB", "MPREF", "MPINTB"]),
        _mirror("ngate_mirror", "NGATE", "nmos", {"w": "6u", "l": "1u"}, [1, 40], sizing.BIAS_CURRENT,
                ["NGATE", "TAIL"], ["MTDIODE", "MTAIL"]),

        # stage 2 loads, crossed, and the output sinks under CMFB
        _mirror("stage2_load_p", "S2LOADP", "pmosHV", {"w": "2.5u", "l": "0.5u"}, [6, 18], branch,
                ["C2P", "XN"], ["MLP", "MOUTN"]),
        _mirror("stage2_load_n", "S2LOADN", "pmosHV", {"w": "2.5u", "l": "0.5u"}, [6, 18], branch,
                ["C2N", "XP"], ["MLN", "MOUTP"]),
        _mirror("sink_mirror", "SINK", "nmos", {"w": "2u", "l": "1u"}, [2, 18, 18], sizing.STAGE2_CMFB_CURRENT,
                ["CMG", "XP", "XN"], ["MCMD", "MSXP", "MSXN"]),

        # stage 1 loads
        Group("load_array", "LOAD", rppd_array,
              rppd_array.spec("load_array", 4, "4u", "1.27u", RF_DEVICE_CURRENT,
                              nets={"A1": "VDD", "A2": "MIDP", "B1": "VDD", "B2": "MIDN"}),
              devices={"A": "RLOADP", "B": "RLOADN"}),

        # hold pairs, alike
        Group("hold_array", "HOLD", cmim_array,
              cmim_array.spec("hold_array", units={node: 4 for node in HOLD_NODES}, w="4u", l="4u"),
              nets={cmim_array.COMMON: "VSS"}, devices={node: f"C{node}" for node in HOLD_NODES}),

        # HBT rows
        _hbt("stage2_pair", "S2PAIR",
             {"QS2P": {"C": "C2P", "B": "B2P", "E": "E2P"}, "QS2N": {"C": "C2N", "B": "B2N", "E": "E2N"}},
             {"QS2P": sizing.STAGE2_UNITS, "QS2N": sizing.STAGE2_UNITS},
             {"C2P": branch, "C2N": branch, "E2P": branch, "E2N": branch,
              "B2P": sizing.STAGE2_LANDING_CURRENT, "B2N": sizing.STAGE2_LANDING_CURRENT, "VSS": 0.0},
             top=["C2P", "C2N"], bottom=["B2P", "B2N", "E2P", "E2N"]),
        _hbt("followers", "FOLLOW",
             {"QFOLLOWP": {"C": "FOLLOWC", "B": "MIDP", "E": "SHIFTP"},
              "QFOLLOWN": {"C": "FOLLOWC", "B": "MIDN", "E": "SHIFTN"}},
             {"QFOLLOWP": 1, "QFOLLOWN": 1},
             {"FOLLOWC": 2 * follower, "MIDP": share * follower, "MIDN": share * follower,
              "SHIFTP": follower, "SHIFTN": follower, "VSS": 0.0},
             top=["FOLLOWC"], bottom=["MIDP", "MIDN", "SHIFTP", "SHIFTN"],
             order=["X", "QFOLLOWP", "QFOLLOWN", "X"]),
        _hbt("clamps", "CLAMP",
             {"QCLP": {"C": "XP", "B": "XP", "E": "XN"}, "QCLN": {"C": "XN", "B": "XN", "E": "XP"}},
             {"QCLP": 1, "QCLN": 1},
             {"XP": branch * sizing.STAGE2_MIRROR_RATIO, "XN": branch * sizing.STAGE2_MIRROR_RATIO, "VSS": 0.0},
             top=["XP", "XN"], bottom=["XP", "XN"], order=["X", "QCLP", "QCLN", "X"]),
        _hbt("replicas", "REPLICA",
             {"QTREPLICA": {"C": "BIASD", "B": "BIASD", "E": "BIASR"},
              "QRREPLICA": {"C": "BIASR", "B": "BIASR", "E": "BIASF"},
              "QB2": {"C": "VB2D", "B": "VB2D", "E": "VSS"}},
             {"QTREPLICA": 1, "QRREPLICA": 1, "QB2": 1},
             {"BIASD": replica, "BIASR": replica, "BIASF": replica, "VB2D": sizing.STAGE2_BIAS_CURRENT,
              "VSS": 0.0},
             top=["BIASD", "BIASR", "VB2D"], bottom=["BIASD", "BIASR", "VB2D", "BIASF", "VSS"],
             order=["X", "QTREPLICA", "QRREPLICA", "QB2", "X"]),
    ]
    return found


def add_group(circuit, group):
    """The group's instances under correlator names: device_k for units, PREFIX_Dk for dummies."""
    part = group.module.circuit(group.spec)
    counters = {}
    for instance in part.instances:
        pins = {terminal: group.net(net, part.ports) for terminal, net in instance.pins.items()}
        if "bulk" not in pins and group.net(part.bulk, part.ports) != circuit.bulk:
            pins["bulk"] = group.net(part.bulk, part.ports)
        if instance.dummy:
            device = "dummy"
            counters[device] = counters.get(device, 0) + 1
            name = f"{group.prefix}_D{counters[device]}"
        else:
            device = group.devices.get(instance.device, instance.device)
            counters[device] = counters.get(device, 0) + 1
            name = f"{device}_{counters[device]}"
        circuit.add(name, instance.pcell, instance.params, pins, device=device, dummy=instance.dummy)
    for net, current in part.currents.items():
        mapped = group.net(net, part.ports)
        circuit.currents[mapped] = max(circuit.currents.get(mapped, 0.0), current)


def correlator():
    """Stage 1 (coupling, bias, multiplier, loads, C_int, followers) and the windowed Gm-C hold."""
    circuit = Circuit("correlator", list(CORRELATOR_PORTS))
    add = circuit.add

    # input coupling
    for port, base, bias in (("RFP", "RBP", "BIASR"), ("RFN", "RBN", "BIASR"),
                             ("TP", "TBP", "BIAST"), ("TN", "TBN", "BIAST")):
        add(f"C{port}", "cmim", sizing.COUPLING, {"PLUS": port, "MINUS": base})
        resistor = sizing.TEMPLATE_BIAS_RESISTOR if bias == "BIAST" else sizing.BIAS_RESISTOR
        add(f"R{port}", "rppd", resistor, {"PLUS": bias, "MINUS": base})

    # The tail reference comes through an hv pmos from VDD, whose output resistance lets the ripple
    # move I_T and with it the quad's offset at rest; a gate capacitor holds NGATE still.
    add("MNGCAP", "nmos", sizing.NGATE_CAPACITOR, {"D": "VSS", "G": "NGATE", "S": "VSS"})

    # bias replica resistors: V_RB = V_BE + V_foot, V_TB = V_RB + V_BE + V_drop
    add("RDROP", "rppd", sizing.DROP_RESISTOR, {"PLUS": "BIAST", "MINUS": "BIASD"})
    add("RFOOT", "rppd", sizing.FOOT_RESISTOR, {"PLUS": "BIASF", "MINUS": "VSS"})

    # multiplier core
    for instance in multiplier_core().instances:
        pins = {terminal: CORE_NETS.get(net, net) for terminal, net in instance.pins.items()}
        add(instance.name, instance.pcell, instance.params, pins, device=instance.device, dummy=instance.dummy)

    # integrator
    add("CINT", "cmim", sizing.INTEGRATOR, {"PLUS": "MIDP", "MINUS": "MIDN"})

    # The shared follower collector resistor takes 0.2 V off V_CE, which is R_L I_T / 2 + V_BE and
    # reaches BV_CEO at -40 C otherwise.
    add("RFOLLOW", "rppd", sizing.FOLLOWER_COLLECTOR, {"PLUS": "VDD", "MINUS": "FOLLOWC"})

    stage2(circuit)
    for group in groups():
        add_group(circuit, group)

    mirror_current = sizing.BIAS_CURRENT
    supply = TAIL_CURRENT + 2 * sizing.FOLLOWER_CURRENT + sizing.REPLICA_CURRENT + 2 * mirror_current \
        + stage2_supply()
    circuit.currents.update({
        "VDD": supply, "VSS": supply + mirror_current, "IBIAS": mirror_current, "PGATE": mirror_current,
        "NGATE": mirror_current, "TAIL": TAIL_CURRENT, "MIDP": RF_DEVICE_CURRENT, "MIDN": RF_DEVICE_CURRENT,
        "EA": RF_DEVICE_CURRENT, "EB": RF_DEVICE_CURRENT,
        "SHIFTP": sizing.FOLLOWER_CURRENT, "SHIFTN": sizing.FOLLOWER_CURRENT,
        "FOLLOWC": 2 * sizing.FOLLOWER_CURRENT,
        "BIAST": sizing.REPLICA_CURRENT, "BIASD": sizing.REPLICA_CURRENT, "BIASR": sizing.REPLICA_CURRENT,
        "BIASF": sizing.REPLICA_CURRENT,
        "TP": sizing.TEMPLATE_RMS_CURRENT, "TN": sizing.TEMPLATE_RMS_CURRENT,
        "TBP": sizing.TEMPLATE_RMS_CURRENT, "TBN": sizing.TEMPLATE_RMS_CURRENT,
        "RFP": sizing.RF_RMS_CURRENT, "RFN": sizing.RF_RMS_CURRENT,
        "RBP": sizing.RF_RMS_CURRENT, "RBN": sizing.RF_RMS_CURRENT,
        **stage2_currents(),
    })
    circuit.check()
    return circuit


def stage2(circuit):
    """Gm-C hold outside its matched groups: coupling, bias, degeneration, CMFB, switches and logic."""
    add = circuit.add

    # AC coupling from the followers, so that no stage 1 offset reaches the hold
    add("CC2P", "cmim", sizing.STAGE2_COUPLING, {"PLUS": "SHIFTP", "MINUS": "B2P"})
    add("CC2N", "cmim", sizing.STAGE2_COUPLING, {"PLUS": "SHIFTN", "MINUS": "B2N"})
    add("RB2P", "rppd", sizing.STAGE2_BASE_RESISTOR, {"PLUS": "VB2", "MINUS": "B2P"})
    add("RB2N", "rppd", sizing.STAGE2_BASE_RESISTOR, {"PLUS": "VB2", "MINUS": "B2N"})

    # The coupling holds a tail of each template burst for 20 ns, so the bases are shorted while INT
    # is low, and both windows open from the same input.
    add("MB2EQ", "pmosHV", sizing.INPUT_EQUALIZER, {"D": "B2P", "G": "INT", "S": "B2N", "bulk": "VDD"})

    # base bias: V_BE plus an rppd drop, so the stage 2 tail keeps its headroom
    add("RB2", "rppd", sizing.STAGE2_BIAS_RESISTOR, {"PLUS": "VB2", "MINUS": "VB2D"})

    # Pair degeneration and tail. The tail keeps its sized 4 um fingers, because drawn as 6 um units of
    # the tail mirror it carried more current at the slow corner, where carry_over then passed its limit.
    add("RDEGP", "rppd", sizing.DEGENERATION, {"PLUS": "E2P", "MINUS": "S2TAIL"})
    add("RDEGN", "rppd", sizing.DEGENERATION, {"PLUS": "E2N", "MINUS": "S2TAIL"})
    add("MS2TAIL", "nmos", sizing.STAGE2_TAIL, {"D": "S2TAIL", "G": "NGATE", "S": "VSS"})

    # CMFB: two pmos pairs against VREF steer current into the sink diode
    for side, node in (("A", "XP"), ("B", "XN")):
        tail = f"CMT{side}"
        add(f"MC{side}X", "pmos", sizing.CMFB_PAIR, {"D": "VSS", "G": node, "S": tail, "bulk": tail})
        add(f"MC{side}R", "pmos", sizing.CMFB_PAIR, {"D": "CMG", "G": "VREF", "S": tail, "bulk": tail})

    # output common-mode reference
    add("RREF", "rppd", sizing.REFERENCE_RESISTOR, {"PLUS": "VREF", "MINUS": "VSS"})
    add("CREF", "cmim", sizing.REFERENCE_CAPACITOR, {"PLUS": "VREF", "MINUS": "VSS"})

    # window gates, supplied from INT: GS = INT and not POL, GX = INT and POL
    for gate, control in (("GS", "POL"), ("GX", "GS")):
        add(f"M{gate}P", "pmos", sizing.GATE_PMOS, {"D": gate, "G": control, "S": "INT", "bulk": "INT"})
        add(f"M{gate}N", "nmos", sizing.GATE_NMOS, {"D": gate, "G": control, "S": "VSS"})
        add(f"M{gate}D", "nmos", sizing.GATE_PULLDOWN, {"D": gate, "G": "NGATE", "S": "VSS"})

    # window switches: POL low integrates straight onto pair 1, POL high crossed onto pair 2
    add("MWSP", "nmos", sizing.WINDOW_SWITCH, {"D": "XP", "G": "GS", "S": "H1P"})
    add("MWSN", "nmos", sizing.WINDOW_SWITCH, {"D": "XN", "G": "GS", "S": "H1N"})
    add("MWXP", "nmos", sizing.WINDOW_SWITCH, {"D": "XP", "G": "GX", "S": "H2N"})
    add("MWXN", "nmos", sizing.WINDOW_SWITCH, {"D": "XN", "G": "GX", "S": "H2P"})

    # X reset: thick oxide, because its gate rises to the clamped rail while INT is low
    # The driver runs from a rail two diodes above VSS, so that the reset gate rises fast when INT falls
    # and no supply ripple reaches it.
    add("MCLA", "nmosHV", sizing.GATE_CLAMP, {"D": "RAIL", "G": "RAIL", "S": "INTC"})
    add("MCLB", "nmosHV", sizing.GATE_CLAMP, {"D": "INTC", "G": "INTC", "S": "VSS"})
    add("CRAIL", "cmim", sizing.RAIL_CAPACITOR, {"PLUS": "RAIL", "MINUS": "VSS"})
    add("MINTP", "pmosHV", sizing.INVERTER_PMOS, {"D": "INTB", "G": "INT", "S": "RAIL", "bulk": "VDD"})
    add("MINTB", "nmosHV", sizing.INVERTER_NMOS, {"D": "INTB", "G": "INT", "S": "VSS"})
    add("MRXP", "nmosHV", sizing.RESET_SWITCH, {"D": "XP", "G": "INTB", "S": "VREF"})
    add("MRXN", "nmosHV", sizing.RESET_SWITCH, {"D": "XN", "G": "INTB", "S": "VREF"})

    # share: both pairs onto the outputs after window 2
    for node in HOLD_NODES:
        add(f"MSH{node}", "nmos", sizing.SHARE_SWITCH, {"D": node, "G": "SHARE", "S": "OUT" + node[-1]})

    # dump: every hold node and output through its own switch
    for node in HOLD_NODES + ("OUTP", "OUTN"):
        add(f"MD{node}", "nmos", sizing.DUMP_SWITCH, {"D": node, "G": "DUMP", "S": "VREF"})


def stage2_supply():
    return (sizing.STAGE2_TAIL_CURRENT * (1 + sizing.STAGE2_MIRROR_RATIO) + 2 * sizing.STAGE2_CMFB_CURRENT
            + sizing.REFERENCE_CURRENT + sizing.STAGE2_BIAS_CURRENT + sizing.INVERTER_CURRENT)


def stage2_currents():
    branch = sizing.STAGE2_TAIL_CURRENT / 2
    output = branch * sizing.STAGE2_MIRROR_RATIO
    switch = output
    return {
        "B2P": sizing.RF_RMS_CURRENT, "B2N": sizing.RF_RMS_CURRENT,
        "VB2": sizing.STAGE2_BIAS_CURRENT, "VB2D": sizing.STAGE2_BIAS_CURRENT,
        "C2P": branch, "C2N": branch, "E2P": branch, "E2N": branch, "S2TAIL": sizing.STAGE2_TAIL_CURRENT,
        "XP": output, "XN": output, "CMG": sizing.STAGE2_CMFB_CURRENT,
        "CMTA": sizing.STAGE2_CMFB_CURRENT, "CMTB": sizing.STAGE2_CMFB_CURRENT,
        "VREF": sizing.REFERENCE_CURRENT + switch, "OUTP": switch, "OUTN": switch,
        **{node: switch for node in HOLD_NODES},
        "RAIL": sizing.INVERTER_PEAK_CURRENT, "INTB": sizing.INVERTER_PEAK_CURRENT,
        "INTC": sizing.INVERTER_CURRENT, "GS": 0.1e-3, "GX": 0.1e-3,
        "INT": 0.2e-3, "POL": 0.1e-3, "DUMP": 0.1e-3, "SHARE": 0.1e-3,
    }


CIRCUITS = {"multiplier_core": multiplier_core, "correlator": correlator}
