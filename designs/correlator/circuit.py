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


CORRELATOR_PORTS = ["RFP", "RFN", "TP", "TN", "DUMP", "INT", "POL", "SHARE", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]

# core ports to correlator nets: the bases sit behind the coupling capacitors
CORE_NETS = {"TP": "TBP", "TN": "TBN", "RFP": "RBP", "RFN": "RBN",
             "MIDP": "MIDP", "MIDN": "MIDN", "TAIL": "TAIL", "VSS": "VSS"}

UNIT = {"Nx": 1}
HOLD_NODES = ("H1P", "H1N", "H2P", "H2N")
STAGE2_UNIT = {"Nx": sizing.STAGE2_UNITS}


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
    # The tail reference comes through an hv pmos from VDD, whose output resistance lets the ripple
    # move I_T and with it the quad's offset at rest; a gate capacitor holds NGATE still.
    add("MNGCAP", "nmos", sizing.NGATE_CAPACITOR, {"D": "VSS", "G": "NGATE", "S": "VSS"})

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

    stage2(circuit)

    mirror_current = sizing.BIAS_CURRENT
    supply = TAIL_CURRENT + 2 * sizing.FOLLOWER_CURRENT + sizing.REPLICA_CURRENT + 2 * mirror_current \
        + stage2_supply()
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
        **stage2_currents(),
    }
    circuit.check()
    return circuit


def stage2(circuit):
    """Gm-C hold: the pair, its mirrors and sinks, CMFB, reference, switches and C_h."""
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
    add("MPB2", "pmosHV", sizing.STAGE2_BIAS_SOURCE, {"D": "VB2", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
    add("RB2", "rppd", sizing.STAGE2_BIAS_RESISTOR, {"PLUS": "VB2", "MINUS": "VB2D"})
    add("QB2", "npn13G2", UNIT, {"C": "VB2D", "B": "VB2D", "E": "VSS"})

    # degenerated pair
    add("QS2P", "npn13G2", STAGE2_UNIT, {"C": "C2P", "B": "B2P", "E": "E2P"})
    add("QS2N", "npn13G2", STAGE2_UNIT, {"C": "C2N", "B": "B2N", "E": "E2N"})
    add("RDEGP", "rppd", sizing.DEGENERATION, {"PLUS": "E2P", "MINUS": "S2TAIL"})
    add("RDEGN", "rppd", sizing.DEGENERATION, {"PLUS": "E2N", "MINUS": "S2TAIL"})
    add("MS2TAIL", "nmos", sizing.STAGE2_TAIL, {"D": "S2TAIL", "G": "NGATE", "S": "VSS"})

    # mirror loads, crossed so that a correlated pulse raises XP over XN
    add("MLP", "pmosHV", sizing.MIRROR_DIODE, {"D": "C2P", "G": "C2P", "S": "VDD", "bulk": "VDD"})
    add("MLN", "pmosHV", sizing.MIRROR_DIODE, {"D": "C2N", "G": "C2N", "S": "VDD", "bulk": "VDD"})
    add("MOUTP", "pmosHV", sizing.MIRROR_OUTPUT, {"D": "XP", "G": "C2N", "S": "VDD", "bulk": "VDD"})
    add("MOUTN", "pmosHV", sizing.MIRROR_OUTPUT, {"D": "XN", "G": "C2P", "S": "VDD", "bulk": "VDD"})
    add("MSXP", "nmos", sizing.OUTPUT_SINK, {"D": "XP", "G": "CMG", "S": "VSS"})
    add("MSXN", "nmos", sizing.OUTPUT_SINK, {"D": "XN", "G": "CMG", "S": "VSS"})

    # swing limit: V_BE across X keeps every thin-oxide device at X and OUT under 1.32 V
    add("QCLP", "npn13G2", UNIT, {"C": "XP", "B": "XP", "E": "XN"})
    add("QCLN", "npn13G2", UNIT, {"C": "XN", "B": "XN", "E": "XP"})

    # CMFB: two pmos pairs against VREF steer current into the sink diode
    add("MCMD", "nmos", sizing.CMFB_DIODE, {"D": "CMG", "G": "CMG", "S": "VSS"})
    for side, node in (("A", "XP"), ("B", "XN")):
        tail = f"CMT{side}"
        add(f"MCT{side}", "pmosHV", sizing.CMFB_SOURCE, {"D": tail, "G": "PGATE", "S": "VDD", "bulk": "VDD"})
        add(f"MC{side}X", "pmos", sizing.CMFB_PAIR, {"D": "VSS", "G": node, "S": tail, "bulk": tail})
        add(f"MC{side}R", "pmos", sizing.CMFB_PAIR, {"D": "CMG", "G": "VREF", "S": tail, "bulk": tail})

    # output common-mode reference
    add("MPREF", "pmosHV", sizing.REFERENCE_SOURCE, {"D": "VREF", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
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
    add("MPINTB", "pmosHV", sizing.INVERTER_SOURCE, {"D": "RAIL", "G": "PGATE", "S": "VDD", "bulk": "VDD"})
    add("MCLA", "nmosHV", sizing.GATE_CLAMP, {"D": "RAIL", "G": "RAIL", "S": "INTC"})
    add("MCLB", "nmosHV", sizing.GATE_CLAMP, {"D": "INTC", "G": "INTC", "S": "VSS"})
    add("CRAIL", "cmim", sizing.RAIL_CAPACITOR, {"PLUS": "RAIL", "MINUS": "VSS"})
    add("MINTP", "pmosHV", sizing.INVERTER_PMOS, {"D": "INTB", "G": "INT", "S": "RAIL", "bulk": "VDD"})
    add("MINTB", "nmosHV", sizing.INVERTER_NMOS, {"D": "INTB", "G": "INT", "S": "VSS"})
    add("MRXP", "nmosHV", sizing.RESET_SWITCH, {"D": "XP", "G": "INTB", "S": "VREF"})
    add("MRXN", "nmosHV", sizing.RESET_SWITCH, {"D": "XN", "G": "INTB", "S": "VREF"})

    # hold pairs, alike
    for node in HOLD_NODES:
        add(f"C{node}", "cmim", sizing.HOLD_CAPACITOR, {"PLUS": node, "MINUS": "VSS"})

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
