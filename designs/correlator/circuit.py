"""Correlator circuit description"""

from designs.correlator import sizing
from designs.correlator.sizing import PAIR_UNITS, QUAD_DEVICE_CURRENT, QUAD_UNITS, RF_DEVICE_CURRENT, TAIL_CURRENT
from gusset.circuit import Circuit
from gusset.primitives import hbt_pair, hbt_quad, hbt_row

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


CORRELATOR_PORTS = ["RFP", "RFN", "TP", "TN", "IBIAS", "VDD", "VSS"]

# core ports to correlator nets: the bases sit behind the coupling capacitors
CORE_NETS = {"TP": "TBP", "TN": "TBN", "RFP": "RBP", "RFN": "RBN",
             "MIDP": "MIDP", "MIDN": "MIDN", "TAIL": "TAIL", "VSS": "VSS"}

UNIT = {"Nx": 1}


def correlator():
    """Stage 1: coupling, bias, the multiplier core, loads, C_int and the emitter followers."""
    circuit = Circuit("correlator", list(CORRELATOR_PORTS))
    add = circuit.add

    # input coupling
    for port, base, bias in (("RFP", "RBP", "BIASR"), ("RFN", "RBN", "BIASR"),
                             ("TP", "TBP", "BIAST"), ("TN", "TBN", "BIAST")):
        add(f"C{port}", "cmim", sizing.COUPLING, {"PLUS": port, "MINUS": base})
        add(f"R{port}", "rppd", sizing.BIAS_RESISTOR, {"PLUS": bias, "MINUS": base})

    # mirrors
    add("MBIAS", "nmosHV", sizing.BIAS_DIODE, {"D": "IBIAS", "G": "IBIAS", "S": "VSS"})
    add("MSINKP", "nmosHV", sizing.FOLLOWER_SINK, {"D": "SHIFTP", "G": "IBIAS", "S": "VSS"})
    add("MSINKN", "nmosHV", sizing.FOLLOWER_SINK, {"D": "SHIFTN", "G": "IBIAS", "S": "VSS"})
    add("MPSINK", "nmosHV", sizing.PMOS_SINK, {"D": "PGATE", "G": "IBIAS", "S": "VSS"})
    add("MPDIODE", "pmosHV", sizing.PMOS_DIODE, {"D": "PGATE", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
    add("MPREPLICA", "pmosHV", sizing.REPLICA_SOURCE, {"D": "BIAST", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
    add("MPTAIL", "pmosHV", sizing.TAIL_SOURCE, {"D": "NGATE", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
    add("MTDIODE", "nmos", sizing.TAIL_DIODE, {"D": "NGATE", "G": "NGATE", "S": "VSS"})
    add("MTAIL", "nmos", sizing.TAIL, {"D": "TAIL", "G": "NGATE", "S": "VSS"})

    # bias replicas: V_RB = V_BE + V_foot, V_TB = V_RB + V_BE + V_drop
    add("RDROP", "rppd", sizing.DROP_RESISTOR, {"PLUS": "BIAST", "MINUS": "BIASD"})
    add("QTREPLICA", "npn13G2", UNIT, {"C": "BIASD", "B": "BIASD", "E": "BIASR"})
    add("QRREPLICA", "npn13G2", UNIT, {"C": "BIASR", "B": "BIASR", "E": "BIASF"})
    add("RFOOT", "rppd", sizing.FOOT_RESISTOR, {"PLUS": "BIASF", "MINUS": "VSS"})

    # multiplier core
    for instance in multiplier_core().instances:
        pins = {terminal: CORE_NETS.get(net, net) for terminal, net in instance.pins.items()}
        add(instance.name, instance.pcell, instance.params, pins, device=instance.device, dummy=instance.dummy)

    # loads and integrator
    add("RLOADP", "rppd", sizing.LOAD, {"PLUS": "VDD", "MINUS": "MIDP"})
    add("RLOADN", "rppd", sizing.LOAD, {"PLUS": "VDD", "MINUS": "MIDN"})
    add("CINT", "cmim", sizing.INTEGRATOR, {"PLUS": "MIDP", "MINUS": "MIDN"})

    # emitter followers
    # The shared collector resistor takes 0.2 V off V_CE, which is R_L I_T / 2 + V_BE and reaches
    # BV_CEO at -40 C otherwise.
    add("RFOLLOW", "rppd", sizing.FOLLOWER_COLLECTOR, {"PLUS": "VDD", "MINUS": "FOLLOWC"})
    add("QFOLLOWP", "npn13G2", UNIT, {"C": "FOLLOWC", "B": "MIDP", "E": "SHIFTP"})
    add("QFOLLOWN", "npn13G2", UNIT, {"C": "FOLLOWC", "B": "MIDN", "E": "SHIFTN"})

    mirror_current = sizing.BIAS_CURRENT
    supply = TAIL_CURRENT + 2 * sizing.FOLLOWER_CURRENT + sizing.REPLICA_CURRENT + 2 * mirror_current
    circuit.currents = {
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
    }
    circuit.check()
    return circuit


CIRCUITS = {"multiplier_core": multiplier_core, "correlator": correlator}
