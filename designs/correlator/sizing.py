"""Correlator sizing"""

# Design values
# The circuit description and the layout read every size and current from here.

# currents (A)
BIAS_CURRENT = 50e-6                 # into the IBIAS pin
TAIL_CURRENT = 2e-3                  # multiplier tail I_T at tt
RF_DEVICE_CURRENT = TAIL_CURRENT / 2
QUAD_DEVICE_CURRENT = TAIL_CURRENT / 4
FOLLOWER_CURRENT = 0.2e-3
REPLICA_CURRENT = 0.2e-3             # template and RF bias stack
TEMPLATE_RMS_CURRENT = 2e-3          # 25 GHz template current into the quad bases, for wire sizing
RF_RMS_CURRENT = 0.05e-3             # largest RF input (20 mVpp) into the RF bases, for wire sizing
BASE_LANDING_CURRENT = 0.6e-3        # template and RF base buses sized as for this, the most a unit's base strap takes
STAGE2_LANDING_CURRENT = 0.3e-3      # stage 2 base buses, the same for two units a device

# unit counts
QUAD_UNITS = 2
PAIR_UNITS = 4

# targets at tt
LOAD_RESISTANCE = 400.0              # R_L, ohm
COUPLING_CAPACITANCE = 2e-12         # series capacitors of RF and template
TAU1_LIMIT = 0.1e-9                  # 2 R_L C_int at the slow corner
FT_FACTOR = 8                        # f_T over the highest signal frequency
TOP_FREQUENCY = 29e9

# device geometry, as PCell parameters
LOAD = {"w": "4u", "l": "5.9u", "b": "0"}                  # R_L, rppd
INTEGRATOR = {"w": "8u", "l": "8u"}                        # C_int, cmim
COUPLING = {"w": "36.5u", "l": "36.5u"}                        # series capacitors, cmim
BIAS_RESISTOR = {"w": "0.5u", "l": "6u", "b": "0"}         # RF base bias, rppd
TEMPLATE_BIAS_RESISTOR = {"w": "2u", "l": "0.75u", "b": "0"}     # template base bias, about 100 ohm, rppd
TEMPLATE_BIAS_OHMS = 100.0
DROP_RESISTOR = {"w": "1u", "l": "0.9u", "b": "0"}         # template replica drop, rppd
FOOT_RESISTOR = {"w": "1u", "l": "5.7u", "b": "0"}          # replica stack foot, rppd
FOLLOWER_COLLECTOR = {"w": "2u", "l": "3.6u", "b": "0"}    # 500 ohm shared by both followers, rppd

# mirrors: IBIAS into an hv nmos diode, hv pmos copies to the stack and the tail reference
BIAS_DIODE = {"w": "4u", "l": "0.5u", "ng": "1"}           # sg13_hv_nmos, 50 uA
FOLLOWER_SINK = {"w": "16u", "l": "0.5u", "ng": "4"}       # sg13_hv_nmos, 4 x 50 uA
PMOS_SINK = {"w": "4u", "l": "0.5u", "ng": "1"}            # sg13_hv_nmos, 50 uA
PMOS_DIODE = {"w": "20u", "l": "0.5u", "ng": "4"}          # sg13_hv_pmos, 50 uA
REPLICA_SOURCE = {"w": "80u", "l": "0.5u", "ng": "16"}     # sg13_hv_pmos, 4 x 50 uA
TAIL_SOURCE = {"w": "20u", "l": "0.5u", "ng": "4"}         # sg13_hv_pmos, 50 uA
TAIL_DIODE = {"w": "6u", "l": "1u", "ng": "1"}           # sg13_lv_nmos, 50 uA
TAIL = {"w": "240u", "l": "1u", "ng": "60"}               # sg13_lv_nmos, I_T
NGATE_CAPACITOR = {"w": "100u", "l": "10u", "ng": "10"}   # sg13_lv_nmos gate, about 8 pF on NGATE

# stage 2: AC-coupled degenerated pair, hv pmos mirror loads, lv nmos sinks, CMFB and switches
STAGE2_TAIL_CURRENT = 0.3e-3
STAGE2_MIRROR_RATIO = 3              # output branch over pair collector current
STAGE2_CMFB_CURRENT = 50e-6          # each of the two CMFB pairs
REFERENCE_CURRENT = 100e-6           # into the output common-mode reference
STAGE2_BIAS_CURRENT = 50e-6          # stage 2 base bias stack
INVERTER_CURRENT = 200e-6            # into the reset driver's rail
INVERTER_PEAK_CURRENT = 2e-3         # reset driver while the reset gate rises, for wire sizing
LOAD_BENCH_CAPACITANCE = 50e-15      # OUTP and OUTN load in the benches
HOLD_CAPACITANCE = 97e-15            # C_h at cap_typ, each node of a hold pair
STAGE2_UNITS = 2
STAGE2_COUPLING = {"w": "36.5u", "l": "36.5u"}             # SHIFT to stage 2 bases, cmim
STAGE2_BASE_RESISTOR = {"w": "0.5u", "l": "18u", "b": "0"}  # 10 kohm from VB2 to each base, rppd
INPUT_EQUALIZER = {"w": "20u", "l": "0.45u", "ng": "4"}    # sg13_hv_pmos, B2P to B2N while INT is low
STAGE2_BIAS_RESISTOR = {"w": "0.5u", "l": "18u", "b": "0"}  # 10 kohm above the bias diode, rppd
DEGENERATION = {"w": "2u", "l": "1.44u", "b": "0"}         # 200 ohm emitter resistors, rppd
STAGE2_TAIL = {"w": "36u", "l": "1u", "ng": "9"}           # sg13_lv_nmos, 6 x 50 uA
STAGE2_BIAS_SOURCE = {"w": "20u", "l": "0.5u", "ng": "4"}  # sg13_hv_pmos, 50 uA
MIRROR_DIODE = {"w": "15u", "l": "0.5u", "ng": "3"}        # sg13_hv_pmos, pair collector load
MIRROR_OUTPUT = {"w": "45u", "l": "0.5u", "ng": "9"}       # sg13_hv_pmos, output branch
OUTPUT_SINK = {"w": "36u", "l": "1u", "ng": "9"}           # sg13_lv_nmos, output branch
CMFB_DIODE = {"w": "4u", "l": "1u", "ng": "1"}             # sg13_lv_nmos, a ninth of a sink
CMFB_PAIR = {"w": "6u", "l": "0.3u", "ng": "1"}            # sg13_lv_pmos
CMFB_SOURCE = {"w": "20u", "l": "0.5u", "ng": "4"}         # sg13_hv_pmos, 50 uA
REFERENCE_SOURCE = {"w": "40u", "l": "0.5u", "ng": "8"}    # sg13_hv_pmos, 100 uA
REFERENCE_RESISTOR = {"w": "1u", "l": "16.6u", "b": "0"}   # 4.5 kohm, rppd
REFERENCE_CAPACITOR = {"w": "36.5u", "l": "36.5u"}         # cmim, about 2 pF
HOLD_CAPACITOR = {"w": "8u", "l": "8u"}                    # C_h, cmim, each output to VSS
WINDOW_SWITCH = {"w": "1u", "l": "0.13u", "ng": "1"}       # sg13_lv_nmos
DUMP_SWITCH = {"w": "2u", "l": "0.13u", "ng": "1"}         # sg13_lv_nmos
SHARE_SWITCH = {"w": "12u", "l": "0.13u", "ng": "2"}       # sg13_lv_nmos, hold pair to output
RESET_SWITCH = {"w": "8u", "l": "0.45u", "ng": "2"}        # sg13_hv_nmos, gate near 1.7 V in hold
GATE_PMOS = {"w": "1u", "l": "0.13u", "ng": "1"}           # sg13_lv_pmos, supplied from INT
GATE_NMOS = {"w": "1u", "l": "0.13u", "ng": "1"}           # sg13_lv_nmos
GATE_PULLDOWN = {"w": "0.3u", "l": "2u", "ng": "1"}        # sg13_lv_nmos, about 1 uA
INVERTER_NMOS = {"w": "10u", "l": "0.45u", "ng": "2"}      # sg13_hv_nmos, INT to the reset gate
INVERTER_SOURCE = {"w": "80u", "l": "0.5u", "ng": "16"}    # sg13_hv_pmos, 4 x 50 uA into the driver's rail
INVERTER_PMOS = {"w": "10u", "l": "0.45u", "ng": "2"}      # sg13_hv_pmos, rail to the reset gate
GATE_CLAMP = {"w": "16u", "l": "0.5u", "ng": "4"}         # sg13_hv_nmos, two diodes under the driver's rail
RAIL_CAPACITOR = {"w": "36.5u", "l": "36.5u"}              # cmim, about 2 pF on the driver's rail


# Sizing runs
# Everything below derives the design from the kit's models at each corner. Imports sit here so
# that the design values stay at the top. The circuit description imports this module, so the
# decks include the committed schematic in netlists/ and never import the circuit.

import hashlib  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import os  # noqa: E402
import re  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import tomllib  # noqa: E402

import numpy as np  # noqa: E402
from dataclasses import dataclass, replace  # noqa: E402

from gusset import measure  # noqa: E402
from gusset.circuit import Instance  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUNS = os.path.join(ROOT, "build", "sizing")
KIT = "ihp-sg13g2"
LIMITS = "signoff/correlator.limits.toml"
CROSSINGS = "signoff/crossings.toml"
DOCUMENT = "doc/sizing.rst"
SCHEMATIC = "netlists/correlator.spice"
GENERATOR = "designs/correlator/sizing.py"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

TEMPLATE_SIDE = 0.175                # template amplitude a side, 700 mVpp differential
FT_PROBE = 20e9                      # f_T is |beta| at this frequency times the frequency
CAPACITOR_PROBE = 1e9
COUPLING_FREQUENCY = 22e9
COUPLING_LIMIT = 5.0                 # ohm
LOAD_PROBE = 1e-3
BASE_GUESS = 0.2                     # emitter voltage of the first op, base at 1 V
SWEEP_CURRENTS = [0.1e-3, 0.15e-3, 0.2e-3, 0.25e-3, 0.3e-3, 0.35e-3, 0.4e-3, 0.45e-3, 0.5e-3, 0.6e-3,
                  0.7e-3, 0.8e-3, 1.0e-3, 1.25e-3, 1.5e-3, 2.0e-3, 2.5e-3, 3.0e-3, 4.0e-3]

# kit corner libraries and the corner field that names each section
LIBRARIES = {
    "cornerMOSlv.lib": ("mos", "process"),
    "cornerMOShv.lib": ("mos", "process"),
    "cornerHBT.lib": ("hbt", "hbt"),
    "cornerRES.lib": ("res", "res"),
    "cornerCAP.lib": ("cap", "cap"),
}
PASSIVE_LIBRARIES = ("cornerRES.lib", "cornerCAP.lib")
HBT_LIBRARIES = ("cornerHBT.lib",)


class SizingError(RuntimeError):
    pass


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    temp: float
    vdd: float
    locked: bool

    @property
    def kelvin(self):
        return self.temp + ZERO_CELSIUS


def read_toml(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None


def corners():
    """The locked corners, then the crossings."""
    found = []
    for path, locked in ((LIMITS, True), (CROSSINGS, False)):
        tables = read_toml(path).get("corner")
        if not tables:
            raise SizingError(f"{path} holds no [[corner]] table")
        for table in tables:
            try:
                entry = Corner(str(table["name"]), str(table["process"]), str(table["hbt"]), str(table["res"]),
                               str(table["cap"]), float(table["temp"]), float(table["vdd"]), locked)
            except KeyError as error:
                raise SizingError(f"{path}: a corner has no {error.args[0]}") from None
            if any(other.name == entry.name for other in found):
                raise SizingError(f"{path}: corner {entry.name} is named twice")
            found.append(entry)
    return found


def corner(name):
    for entry in corners():
        if entry.name == name:
            return entry
    raise SizingError(f"no corner named {name!r} in {LIMITS} or {CROSSINGS}")


def supply_limit():
    """The locked supply current row, in A."""
    for row in read_toml(LIMITS).get("spec", []):
        if row.get("name") == "supply_current":
            if row.get("unit") != "mA" or "max" not in row:
                raise SizingError(f"{LIMITS}: supply_current has no maximum in mA")
            return float(row["max"]) * 1e-3
    raise SizingError(f"{LIMITS} has no supply_current row")


# ngspice runner

def crossing_options(entry):
    """The crossings' own simulator options at a crossing, as signoff gives them there."""
    if entry.locked:
        return []
    options = read_toml(CROSSINGS).get("spice", {}).get("options")
    return [f".option {options}"] if options else []


def kit():
    """The kit's ngspice folder, after checking that the kit and ngspice are there."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    folder = os.path.join(pdk, KIT, "libs.tech", "ngspice")
    for path in [os.path.join(folder, ".spiceinit")] + [os.path.join(folder, "models", name) for name in LIBRARIES]:
        if not os.path.isfile(path):
            raise SizingError(f"{path} is missing; check PDK_ROOT")
    return folder


def model_lines(entry, libraries):
    models = os.path.join(kit(), "models")
    lines = []
    for library in libraries:
        prefix, field = LIBRARIES[library]
        lines.append(f".lib {os.path.join(models, library)} {prefix}_{getattr(entry, field)}")
    lines.append(f".temp {entry.temp:g}")
    return lines


def simulate(case, entry, title, netlist, control, libraries=tuple(LIBRARIES), files=None):
    """Run one deck in build/sizing/<case> and return its log."""
    # empty the run folder and copy the kit's .spiceinit beside the deck
    ngspice = kit()
    folder = os.path.join(RUNS, case)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(ngspice, ".spiceinit"), folder)
    for name, text in (files or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    # write the deck
    deck = [f"* {title}"] + model_lines(entry, libraries) + crossing_options(entry) + list(netlist)
    deck += [".control", "set num_threads=1"] + list(control) + [".endc", ".end"]
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    # run ngspice on one thread and check its log
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    path = os.path.join(folder, "ngspice.log")
    with open(path, "w") as handle:
        handle.write(log)
    relative = os.path.relpath(path, ROOT)
    if result.returncode != 0:
        raise SizingError(f"ngspice ended with code {result.returncode}; see {relative}")
    for line in log.splitlines():
        if line.strip().lower().startswith("error"):
            raise SizingError(f"ngspice reported {line.strip()!r}; see {relative}")
    return Log(log, relative)


@dataclass(frozen=True)
class Log:
    text: str
    path: str

    def value(self, name):
        """The number that the deck printed as 'name = value'."""
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", self.text, re.MULTILINE)
        if not found:
            raise SizingError(f"ngspice printed no {name}; see {self.path}")
        if len(found) > 1:
            raise SizingError(f"ngspice printed {name} {len(found)} times; see {self.path}")
        return finite(found[0], name, self.path)

    def model(self, name):
        """A model parameter from a showmod listing."""
        found = re.findall(rf"^\s+{re.escape(name)}\s+(\S+)\s*$", self.text, re.MULTILINE)
        if len(found) != 1:
            raise SizingError(f"showmod listed model parameter {name} {len(found)} times, not once; "
                              f"see {self.path}")
        return finite(found[0], name, self.path)


def finite(text, name, path):
    try:
        return measure.number(text, name)
    except measure.MeasureError as error:
        raise SizingError(f"{error}; see {path}") from None


def echo(name, expression):
    """Control lines that print an expression as 'name = value'."""
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def schematic():
    """The committed correlator schematic, as a file for the run folder."""
    path = os.path.join(ROOT, SCHEMATIC)
    if not os.path.isfile(path):
        raise SizingError(f"{SCHEMATIC} is missing; write it from the circuit description with make update-netlists")
    with open(path) as handle:
        text = handle.read()
    if not re.search(r"^\.subckt correlator\s", text, re.MULTILINE | re.IGNORECASE):
        raise SizingError(f"{SCHEMATIC} holds no correlator subcircuit; write it again with make update-netlists")
    return {"correlator.spice": text}


# Unit figures

@dataclass(frozen=True)
class Unit:
    current: float               # collector current, A
    collector_emitter: float     # V
    base_emitter: float          # V, at the terminals
    transconductance: float      # S, the model's operating-point g_m
    emitter_resistance: float    # ohm, the model's re at the corner temperature
    transit_frequency: float     # Hz

    @property
    def slope_voltage(self):
        """I_C / g_m, the model's V'."""
        return self.current / self.transconductance


def units(entry, points, case):
    """Figures of one npn13G2 unit (Nx=1) at each (collector current, V_CE) point.

    The emitter is fed by a current source and the base sits at 1 V. A first op with the emitter
    source at the wanted current finds the base current and the emitter voltage. Twice over, the
    emitter source then adds the base current, the collector source moves to the emitter voltage
    plus V_CE, and the op is run again. An AC run at FT_PROBE, with the emitter grounded through
    1 F, gives f_T = |i_c / i_b| FT_PROBE.
    """
    netlist = ["VB b 0 dc 1 ac 1", "IE e 0 1e-4", "CE e 0 1", "VC c 0 2", "X1 c b e 0 npn13G2 Nx=1"]
    control = ["showmod q.x1.qnpn13g2 : re xre tnom"]
    for index, (current, collector_emitter) in enumerate(points):
        control += [f"alter ie dc = {current:.6g}", f"alter vc dc = {BASE_GUESS + collector_emitter:.6g}", "op"]
        for _ in range(2):
            control += [f"let collector = v(e) + {collector_emitter:.6g}",
                        f"let emitter = {current:.6g} + @q.x1.qnpn13g2[ib]",
                        "alter vc dc = $&collector", "alter ie dc = $&emitter", "op"]
        control += echo(f"ic{index}", "@q.x1.qnpn13g2[ic]")
        control += echo(f"gm{index}", "@q.x1.qnpn13g2[gm]")
        control += echo(f"vbe{index}", "v(b) - v(e)")
        control += echo(f"vce{index}", "v(c) - v(e)")
        control += [f"ac lin 1 {FT_PROBE:g} {FT_PROBE:g}"]
        control += echo(f"ft{index}", f"mag(i(vc) / i(vb)) * {FT_PROBE:g}")
    log = simulate(case, entry, f"npn13G2 unit figures, corner {entry.name}", netlist, control, HBT_LIBRARIES)

    # scale re of the model card to the corner as (T / tnom)^xre, as the model does
    tnom = log.model("tnom") + ZERO_CELSIUS
    emitter_resistance = log.model("re") * (entry.kelvin / tnom) ** log.model("xre")

    # read each point and check that it landed where it was asked to
    found = []
    for index, (current, collector_emitter) in enumerate(points):
        unit = Unit(log.value(f"ic{index}"), log.value(f"vce{index}"), log.value(f"vbe{index}"),
                    log.value(f"gm{index}"), emitter_resistance, log.value(f"ft{index}"))
        if unit.transconductance <= 0 or unit.transit_frequency <= 0:
            raise SizingError(f"point {index} has a g_m or f_T that is not positive; see {log.path}")
        if abs(unit.current / current - 1) > 0.01 or abs(unit.collector_emitter - collector_emitter) > 5e-3:
            raise SizingError(f"point {index} settled at {unit.current:.4g} A and {unit.collector_emitter:.4g} V, "
                              f"not {current:.4g} A and {collector_emitter:.4g} V; see {log.path}")
        found.append(unit)
    return found


def unit(entry, current, collector_emitter, case):
    return units(entry, [(current, collector_emitter)], case)[0]


# Relations

def thermal_voltage(temperature):
    """kT/q at a temperature in C."""
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE


def multiplier_output(tail_current, template, rf, temperature):
    """I_A - I_B of the ideal four-quadrant multiplier.

    I_A - I_B = I_T tanh(x / 2V_T) tanh(y' / 2V_T), with x the differential template voltage and
    y' the differential RF voltage at the intrinsic junctions. This is the bipolar form of the
    thesis's multiplier (Design of Analog Correlator for 22-29 GHz UWB Vehicular Radar System,
    Section 4.1, equation 4.14).
    """
    twice = 2 * thermal_voltage(temperature)
    return tail_current * math.tanh(template / twice) * math.tanh(rf / twice)


def degenerated_transconductance(transconductance, emitter_resistance):
    """g_m / (1 + g_m r_E) of a pair whose devices each carry r_E."""
    return transconductance / (1 + transconductance * emitter_resistance)


def rf_transconductance(rf_unit):
    """G_m,RF of the RF pair, each device PAIR_UNITS units in parallel.

    A device has PAIR_UNITS times the unit's g_m and the unit's r_E divided by PAIR_UNITS
    (Design of Analog Correlator for 22-29 GHz UWB Vehicular Radar System, Section 4.1, with
    the HBT emitter resistance added).
    """
    return degenerated_transconductance(PAIR_UNITS * rf_unit.transconductance,
                                        rf_unit.emitter_resistance / PAIR_UNITS)


def multiplier_constant(rf_gm, quad_unit):
    """K of I_A - I_B = K x y for small template x and RF y, with r_E in every device.

    Each quad pair is a degenerated pair with G_m,q(I) = g_m,q / (1 + g_m,q r_E,q) and
    g_m,q = I / 2V', so I_A - I_B = [G_m,q(I_EA) - G_m,q(I_EB)] x. For small y,
    I_EA - I_EB = G_m,RF y and dG_m,q/dI = 1 / (2V' (1 + g_m,q r_E,q)^2), so
    K = G_m,RF / (2V' (1 + g_m,q r_E,q)^2). V' = I_C / g_m of the model replaces kT/q.
    The product g_m,q r_E,q of a device equals that of one unit at the device's current over
    QUAD_UNITS. This is Section 4.1, equation 4.14 of Design of Analog Correlator for 22-29 GHz
    UWB Vehicular Radar System, with r_E included.
    """
    degeneration = 1 + quad_unit.transconductance * quad_unit.emitter_resistance
    return rf_gm / (2 * quad_unit.slope_voltage * degeneration ** 2)


def ideal_multiplier_constant(tail_current, temperature):
    """I_T / (4 V_T^2), the small-signal K of the tanh form without r_E and with V' = kT/q."""
    return tail_current / (4 * thermal_voltage(temperature) ** 2)


def conversion_gain(rf_gm, load):
    """(2/pi) G_m,RF R_L, the DC at the output over the RF amplitude.

    The template switches the quad fully, so a sinusoidal RF current is multiplied by a square
    wave in phase with it, whose mean product is 2/pi (Design of Analog Correlator for 22-29 GHz
    UWB Vehicular Radar System, Section 4.3).
    """
    return 2 / math.pi * rf_gm * load


def decibels(ratio):
    return 20 * math.log10(ratio)


def hold_voltage(stage2_gm, hold_capacitance, follower_gain, load, charge):
    """V_hold = (g_m2 / C_h) A_f R_L Q, with Q the integral of I_A - I_B.

    Stage 1 is a lowpass whose impulse response has an area of R_L, so stage 2 integrates
    A_f R_L Q through g_m2 onto C_h. This is the hold relation V_c = (1/C) integral (I_A - I_B) dt
    of Design of Analog Correlator for 22-29 GHz UWB Vehicular Radar System, Section 4.5,
    equations 4.34 and 4.36, carried through one more stage.
    """
    return stage2_gm / hold_capacitance * follower_gain * load * charge


def integrator_time_constant(load, integrator):
    """tau1 = 2 R_L C_int, with C_int across the two outputs."""
    return 2 * load * integrator


# Passives

@dataclass(frozen=True)
class Passives:
    load: float            # R_L, ohm
    integrator: float      # C_int, F
    coupling: float        # F
    reactance: float       # coupling capacitor at COUPLING_FREQUENCY, ohm
    hold: float            # C_h of one hold node to VSS, F

    @property
    def time_constant(self):
        return integrator_time_constant(self.load, self.integrator)


def passives(entry, case=None):
    """R_L from an op at LOAD_PROBE, the capacitors from AC runs at 1 and 22 GHz."""
    netlist = [
        f"ILOAD 0 load {LOAD_PROBE:g}",
        Instance("LOAD", "rppd", LOAD, {"PLUS": "load", "MINUS": "0"}).spice("0"),
        "VINT integrator 0 dc 0 ac 1",
        Instance("INT", "cmim", INTEGRATOR, {"PLUS": "integrator", "MINUS": "0"}).spice("0"),
        "VCOUPLE coupling 0 dc 0 ac 1",
        Instance("COUPLE", "cmim", COUPLING, {"PLUS": "coupling", "MINUS": "0"}).spice("0"),
        "VHOLD hold 0 dc 0 ac 1",
        Instance("HOLD", "cmim", HOLD_CAPACITOR, {"PLUS": "hold", "MINUS": "0"}).spice("0"),
    ]
    control = ["op"] + echo("load", f"v(load) / {LOAD_PROBE:g}")
    control += [f"ac lin 1 {CAPACITOR_PROBE:g} {CAPACITOR_PROBE:g}"]
    control += echo("integrator", f"imag(-i(vint)) / (2 * pi * {CAPACITOR_PROBE:g})")
    control += echo("coupling", f"imag(-i(vcouple)) / (2 * pi * {CAPACITOR_PROBE:g})")
    control += echo("hold", f"imag(-i(vhold)) / (2 * pi * {CAPACITOR_PROBE:g})")
    control += [f"ac lin 1 {COUPLING_FREQUENCY:g} {COUPLING_FREQUENCY:g}"]
    control += echo("reactance", "-imag(1 / (-i(vcouple)))")
    control += echo("frequency", "real(frequency)")
    log = simulate(case or f"passives_{entry.name}", entry, f"Passives, corner {entry.name}", netlist, control,
                   PASSIVE_LIBRARIES)
    if abs(log.value("frequency") / COUPLING_FREQUENCY - 1) > 1e-6:
        raise SizingError(f"the AC run ended at {log.value('frequency'):g} Hz; see {log.path}")
    found = Passives(log.value("load"), log.value("integrator"), log.value("coupling"), log.value("reactance"),
                     log.value("hold"))
    if min(found.load, found.integrator, found.coupling, found.reactance, found.hold) <= 0:
        raise SizingError(f"a passive value is not positive: {found}; see {log.path}")
    return found


# Stage 1 operating point

NODES = ["biast", "biasr", "biasf", "tbp", "rbp", "ea", "tail", "midp", "shiftp", "followc"]
# The tail and the replica source are drawn as unit fingers, so one unit gives the saturation figures
# and the tail current is the sum over its units
DEVICES = {
    "tail_vdsat": "@n.xdut.xmtail_1.nsg13_lv_nmos[vdss]",
    "replica_vds": "@n.xdut.xmpreplica_1.nsg13_hv_pmos[vds]",
    "replica_vdsat": "@n.xdut.xmpreplica_1.nsg13_hv_pmos[vdss]",
    "quad_current": "@q.xdut.xaq1_1.qnpn13g2[ic]",
    "rf_current": "@q.xdut.xbq5_1.qnpn13g2[ic]",
    "follower_current": "@q.xdut.xqfollowp_1.qnpn13g2[ic]",
    "replica_current": "@q.xdut.xqrreplica_1.qnpn13g2[ic]",
}


def tail_current_expression(netlist_text):
    """The sum of every MTAIL unit's drain current in the committed schematic."""
    units = re.findall(r"^X(MTAIL_\d+)\s", netlist_text, re.MULTILINE)
    if not units:
        raise SizingError(f"{SCHEMATIC} holds no MTAIL unit")
    return " + ".join(f"@n.xdut.x{unit.lower()}.nsg13_lv_nmos[ids]" for unit in units)


@dataclass(frozen=True)
class OperatingPoint:
    corner: Corner
    voltages: dict         # node name to volts
    tail_current: float
    tail_vdsat: float
    supply_current: float  # from VDD, IBIAS included
    replica_vds: float     # XMPREPLICA, magnitudes as PSP reports them
    replica_vdsat: float
    quad_current: float    # one unit of each kind, A
    rf_current: float
    follower_current: float
    replica_current: float

    @property
    def quad_collector_emitter(self):
        return self.voltages["midp"] - self.voltages["ea"]

    @property
    def rf_collector_emitter(self):
        return self.voltages["ea"] - self.voltages["tail"]

    @property
    def follower_collector_emitter(self):
        return self.voltages["followc"] - self.voltages["shiftp"]

    @property
    def replica_base_emitter(self):
        return self.voltages["biasr"] - self.voltages["biasf"]

    @property
    def base_collector_peak(self):
        """Quad base-collector bias at the template peak."""
        return self.voltages["tbp"] + TEMPLATE_SIDE - self.voltages["midp"]

    @property
    def tail_drain_source(self):
        return self.voltages["tail"]

    @property
    def replica_headroom(self):
        return self.corner.vdd - self.voltages["biast"]

    @property
    def replica_saturated(self):
        return self.replica_vds > self.replica_vdsat


def operating_point(entry, case=None):
    """Stage 1 at rest, from the committed correlator schematic."""
    netlist = [
        ".include correlator.spice",
        f"Vdd vdd 0 {entry.vdd:g}",
        f"Ibias vdd ibias {BIAS_CURRENT:g}",
        "Rrfp rfp 0 50",
        "Rrfn rfn 0 50",
        "Rtp tp 0 50",
        "Rtn tn 0 50",
        *HOLD_CONTROLS,
    ]
    control = ["op"]
    for node in NODES:
        control += echo(node, f"v(xdut.{node})")
    control += echo("supply_current", "-i(vdd)")
    control += echo("tail_current", tail_current_expression(committed_netlist("correlator").decode()))
    for name, vector in DEVICES.items():
        control += echo(name, vector)
    log = simulate(case or f"op_{entry.name}", entry, f"Stage 1 operating point, corner {entry.name}", netlist,
                   control, files=schematic())
    values = {name: log.value(name) for name in list(DEVICES) + ["supply_current", "tail_current"]}
    return OperatingPoint(entry, {node: log.value(node) for node in NODES}, **values)


# Stage 2
# With INT high and POL low the window switches join X to hold pair 1, so that pair shows what a window
# integrates onto: the transconductance from MID, the capacitance across the pair, and the resistance
# that leaks.

HOLD_CONTROLS = [
    "Vdump dump 0 0",
    "Vpol pol 0 0",
    "Cloadp outp 0 50f",
    "Cloadn outn 0 50f",
    "Vshare share 0 0",
    "Xdut rfp rfn tp tn dump int pol share outp outn ibias vdd 0 correlator",
]
STAGE2_PROBE = 100e6                 # Hz, well below 1 / tau1 and above the coupling corner
PULSE_TARGET = 5e-3                  # V on C_h for each nominal pulse
RF_PULSE = 2e-3                      # V peak-to-peak, differential source EMF
TEMPLATE_PULSE = 0.7
WINDOW_MATCH = 2e-12                 # s, length difference of the two windows in the budget
STAGE2_OFFSET = 10e-3                # V at the stage 2 input, the budget's offset
SLOW_STEP = 3e-3                     # V at the stage 2 input after a template pulse
SWITCH_OXIDE = 8.5e-3                # F/m^2, sg13_lv_nmos gate oxide capacitance, estimate
SWITCH_THRESHOLD = 0.4               # V
INJECTION_MISMATCH = 0.1             # the crossed pair's charge against the straight pair's


@dataclass(frozen=True)
class Stage2:
    follower_gain: float          # B2 over MID, differential, AC coupling included
    transconductance: float       # short-circuit output current over MID, signed
    capacitance: float            # differential, between OUTP and OUTN with the window open
    resistance: float             # differential, the same
    reference: float              # V(VREF), the output common mode

    @property
    def rate(self):
        """dV_out/dt per volt at MID, 1/s; positive for a correct correlator."""
        return -self.transconductance / self.capacitance

    @property
    def leak_time(self):
        return self.resistance * self.capacitance


def stage2(entry, case=None):
    """Window-open AC figures of stage 2 from two small decks."""
    files = schematic()
    common = [".include correlator.spice", f"Vdd vdd 0 {entry.vdd:g}", f"Ibias vdd ibias {BIAS_CURRENT:g}",
              "Rrfp rfp 0 50", "Rrfn rfn 0 50", "Rtp tp 0 50", "Rtn tn 0 50", "Vint int 0 1.2", *HOLD_CONTROLS]

    # drive MID through large capacitors and short pair 1 at AC
    drive = common + ["Cdrivep xdut.midp drivep 1", "Vdrivep drivep 0 dc 0 ac 0.5",
                      "Cdriven xdut.midn driven 1", "Vdriven driven 0 dc 0 ac -0.5",
                      "Cshort xdut.h1p short 1", "Vshort short xdut.h1n 0"]
    control = ["op"] + echo("reference", "v(xdut.vref)")
    control += [f"ac lin 1 {STAGE2_PROBE:g} {STAGE2_PROBE:g}"]
    control += echo("follower_gain", "real(v(xdut.b2p) - v(xdut.b2n))")
    control += echo("transconductance", "real(i(vshort))")
    control += echo("frequency", "real(frequency)")
    first = simulate(case or f"stage2_gm_{entry.name}", entry, f"Stage 2 transconductance, corner {entry.name}",
                     drive, control, files=files)

    # push a current across pair 1
    load = common + ["Iload xdut.h1n xdut.h1p dc 0 ac 1"]
    control = [f"ac lin 1 {STAGE2_PROBE:g} {STAGE2_PROBE:g}"]
    control += echo("conductance", "real(1 / (v(xdut.h1p) - v(xdut.h1n)))")
    control += echo("susceptance", "imag(1 / (v(xdut.h1p) - v(xdut.h1n)))")
    second = simulate(f"{case or 'stage2'}_load_{entry.name}", entry, f"Stage 2 output, corner {entry.name}",
                      load, control, files=files)

    if abs(first.value("frequency") / STAGE2_PROBE - 1) > 1e-6:
        raise SizingError(f"the AC run ended at {first.value('frequency'):g} Hz; see {first.path}")
    conductance, susceptance = second.value("conductance"), second.value("susceptance")
    if conductance <= 0 or susceptance <= 0:
        raise SizingError(f"the outputs do not look like a leaky capacitor; see {second.path}")
    return Stage2(first.value("follower_gain"), first.value("transconductance"),
                  susceptance / (2 * math.pi * STAGE2_PROBE), 1 / conductance, first.value("reference"))


def pulse_charge(rf_gm, quad_unit, rf_scale=RF_PULSE, template_scale=TEMPLATE_PULSE):
    """Q of one nominal pulse: G_m,RF v_rf times the quad's tanh switching by the template."""
    from designs.correlator import monopulse

    time, unit = monopulse.monopulse()
    switching = np.tanh(template_scale * unit / (2 * quad_unit.slope_voltage
                                                 * (1 + quad_unit.transconductance * quad_unit.emitter_resistance)))
    return float(np.trapezoid(rf_gm * rf_scale * unit * switching, time))


def pulse_hold(load, charge, stage):
    """Held voltage of one window: V_hold with the leak over the time from the pulse to the close."""
    from designs.correlator.benches import sequence

    held = hold_voltage(1.0, 1.0, 1.0, load, charge) * stage.rate
    settle = sequence.WINDOW_TRAIL + sequence.PULSE_LENGTH / 2
    return held * math.exp(-settle / stage.leak_time)


def shared_output(held, hold_capacitance):
    """Output once SHARE joins two pairs that each hold one window's pulse, with the bench's pin load."""
    from designs.correlator.benches import readings

    return readings.shared(held, held, hold_capacitance, LOAD_BENCH_CAPACITANCE)


def chopping_budget(result):
    """What a window pair leaves, in V at the output, for the budget's offset and disturbances."""
    from designs.correlator.benches import sequence

    stage = result.stage2
    rate = abs(stage.rate) / stage.follower_gain          # per volt at the stage 2 input
    window = sequence.WINDOW_LENGTH
    offset_window = rate * STAGE2_OFFSET * window

    # channel charge of one window switch, half of it onto the output it leaves
    overdrive = 1.2 - stage.reference - SWITCH_THRESHOLD
    width, length = (float(sizing_value) * 1e-6 for sizing_value in
                     (WINDOW_SWITCH["w"].rstrip("u"), WINDOW_SWITCH["l"].rstrip("u")))
    injected = 0.5 * SWITCH_OXIDE * width * length * overdrive
    side = 2 * stage.capacitance

    # the slow step after each template pulse decays with the template bias network
    bias = TEMPLATE_BIAS_OHMS
    decay = math.exp(-(window + sequence.WINDOW_GAP) / (bias * COUPLING_CAPACITANCE))
    return {
        "unequal window lengths": rate * STAGE2_OFFSET * WINDOW_MATCH,
        "unequal injected charge": INJECTION_MISMATCH * injected / side * 2,
        "slow disturbance between the windows": rate * SLOW_STEP * decay * window,
        "offset of one window, for scale": offset_window,
    }


# Corner derivation

ROLES = ["quad at rest", "quad on", "RF", "follower", "replica"]
SIGNAL_ROLES = ["quad at rest", "quad on", "RF"]


def ft_limit():
    return FT_FACTOR * TOP_FREQUENCY


@dataclass(frozen=True)
class Derivation:
    corner: Corner
    passives: Passives
    point: OperatingPoint
    quad: Unit             # design current, quad V_CE from the op
    rf: Unit               # design current, RF V_CE from the op
    roles: dict            # role to Unit at the op's own currents
    sweep: list            # Units over SWEEP_CURRENTS at the quad V_CE
    stage2: Stage2

    @property
    def rf_gm(self):
        return rf_transconductance(self.rf)

    @property
    def constant(self):
        return multiplier_constant(self.rf_gm, self.quad)

    @property
    def ideal_constant(self):
        return ideal_multiplier_constant(TAIL_CURRENT, self.corner.temp)

    @property
    def gain(self):
        return conversion_gain(self.rf_gm, self.passives.load)

    @property
    def charge(self):
        return pulse_charge(self.rf_gm, self.quad)

    @property
    def pulse_hold(self):
        return pulse_hold(self.passives.load, self.charge, self.stage2)

    @property
    def shared(self):
        return shared_output(self.pulse_hold, self.passives.hold)

    def ft_met(self, role):
        return self.roles[role].transit_frequency > ft_limit()

    @property
    def peak(self):
        return max(self.sweep, key=lambda entry: entry.transit_frequency)

    def current_for_limit(self):
        """The smallest unit current on the sweep that meets the f_T rule, interpolated, or None."""
        for below, above in zip(self.sweep, self.sweep[1:]):
            if below.transit_frequency > ft_limit():
                return below.current
            if above.transit_frequency > ft_limit():
                share = (ft_limit() - below.transit_frequency) / (above.transit_frequency - below.transit_frequency)
                return below.current + share * (above.current - below.current)
        return None


def derive(entry, prefix=""):
    print(f"{entry.name}: passives", flush=True)
    found = passives(entry, f"{prefix}passives_{entry.name}")
    print(f"{entry.name}: stage 1 operating point", flush=True)
    point = operating_point(entry, f"{prefix}op_{entry.name}")
    print(f"{entry.name}: unit figures and f_T sweep", flush=True)
    # design currents, then the op's own, then the sweep; the replica is diode-connected
    points = [
        (QUAD_DEVICE_CURRENT / QUAD_UNITS, point.quad_collector_emitter),
        (RF_DEVICE_CURRENT / PAIR_UNITS, point.rf_collector_emitter),
        (point.quad_current, point.quad_collector_emitter),
        (point.tail_current / 4, point.quad_collector_emitter),
        (point.rf_current, point.rf_collector_emitter),
        (point.follower_current, point.follower_collector_emitter),
        (point.replica_current, point.replica_base_emitter),
    ]
    points += [(current, point.quad_collector_emitter) for current in SWEEP_CURRENTS]
    figures = units(entry, points, f"{prefix}units_{entry.name}")
    print(f"{entry.name}: stage 2 with a window open", flush=True)
    second = stage2(entry, f"{prefix}stage2_{entry.name}")
    return Derivation(entry, found, point, figures[0], figures[1], dict(zip(ROLES, figures[2:7])), figures[7:],
                      second)


# Extraction
# The correlator's layout is not built yet. Its two loads are to be drawn as one rppd_array (A and B)
# and each hold pair as one cmim_hold (A and B the pair's nodes, COM on VSS), so the figures take what
# extraction adds to those cells in the primitives run.

PRIMITIVES_CONFIG = "signoff/primitives.toml"
PRIMITIVES_RUN = "build/signoff/primitives"      # PRIMITIVES_RUN in the environment overrides it
LOAD_CELL = "rppd_array"
HOLD_CELL = "cmim_hold"
WIRING_CORNER = "tt"
HOLD_PROBE = 1e6                                  # Hz, as in the cmim bench
BENCH_FIGURES = {
    "rppd": (f"{LOAD_CELL}_ra", f"{LOAD_CELL}_rb"),
    "cmim": (f"{HOLD_CELL}_a_ff", f"{HOLD_CELL}_b_ff"),
}
RERUN = f"run signoff run {PRIMITIVES_CONFIG}"


@dataclass(frozen=True)
class Wiring:
    load: float            # ohm in series with each load
    hold: float            # F from each hold node to VSS
    coupling: float        # F between the two nodes of a hold pair

    @property
    def pair(self):
        """Added across a hold pair: the two nodes' own wiring in series, and the coupling."""
        return self.hold / 2 + self.coupling

    @property
    def node(self):
        """Added to each node's C_h for a differential charge, in which the coupling counts twice."""
        return self.hold + 2 * self.coupling


@dataclass(frozen=True)
class CellReading:
    corner: Corner
    load_schematic: float  # R_A of rppd_array, ohm
    load_extracted: float  # mean of R_A and R_B after extraction
    hold_schematic: float  # C_A of cmim_hold with B, COM and VSS at AC ground, F
    hold_extracted: float  # mean of C_A and C_B after extraction


@dataclass(frozen=True)
class Extraction:
    run: str               # the run folder, as shown
    verdict: str
    readings: list         # a CellReading at each locked corner
    coupling: float        # F between A and B in the extracted cmim_hold

    def reading(self, name):
        for found in self.readings:
            if found.corner.name == name:
                return found
        raise SizingError(f"{self.run} holds no reading at {name}")

    @property
    def wiring(self):
        typical = self.reading(WIRING_CORNER)
        return Wiring(typical.load_extracted - typical.load_schematic,
                      typical.hold_extracted - typical.hold_schematic - self.coupling, self.coupling)


def primitives_run():
    return os.path.join(ROOT, os.environ.get("PRIMITIVES_RUN") or PRIMITIVES_RUN)


def shown(path):
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def run_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise SizingError(f"cannot read {shown(path)}: {error.strerror}; {RERUN}") from None


def committed_netlist(cell):
    path = os.path.join(ROOT, "netlists", f"{cell}.spice")
    if not os.path.isfile(path):
        raise SizingError(f"netlists/{cell}.spice is missing; write it with make update-netlists")
    with open(path, "rb") as handle:
        return handle.read()


def run_report(run):
    """The run's report, which must be of the primitives and of the committed load and hold schematics."""
    path = os.path.join(run, "report.json")
    try:
        report = json.loads(run_text(path))
        name, verdict, inputs = report["name"], report["verdict"], report["inputs"]
        if not isinstance(inputs, dict):
            raise TypeError("inputs is not a table")
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{shown(path)} is garbled ({error!r}); {RERUN} again") from None
    if name != "primitives":
        raise SizingError(f"{shown(path)} is a run of {name!r}, not primitives; {RERUN}")

    # a run on an older cell would give the wiring of another layout
    for cell in (LOAD_CELL, HOLD_CELL):
        committed = f"netlists/{cell}.spice"
        if inputs.get(committed) != hashlib.sha256(committed_netlist(cell)).hexdigest():
            raise SizingError(f"{shown(path)} was run on another {committed} than the committed one; {RERUN} again")
    return report


def pair_coupling(path):
    """Capacitance between the nets A and B of the extracted cmim_hold, pieces (A__*) included."""
    text = run_text(path)
    body = re.search(rf"^\.subckt\s+{HOLD_CELL}\s.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SizingError(f"{shown(path)} holds no whole {HOLD_CELL} subcircuit; {RERUN} again")
    total = 0.0
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        try:
            if len(fields) < 4:
                raise measure.MeasureError(f"{fields[0]} has no value")
            value = measure.number(fields[3], fields[0])
        except measure.MeasureError as error:
            raise SizingError(f"{error}; see {shown(path)}") from None
        if value < 0:
            raise SizingError(f"{fields[0]} = {value:g} F is negative; see {shown(path)}")
        if {fields[1].split("__")[0], fields[2].split("__")[0]} == {"A", "B"}:
            total += value
    return total


def extracted_values(run):
    """The run's verdict, the extracted R and C of the two cells at each locked corner, and the A to B coupling."""
    report = run_report(run)
    values = {}
    for entry in corners():
        if not entry.locked:
            continue
        found = []
        for bench, names in BENCH_FIGURES.items():
            path = os.path.join(run, "spec", bench, entry.name, "run.log")
            log = Log(run_text(path), shown(path))
            halves = [log.value(name) for name in names]
            if min(halves) <= 0:
                raise SizingError(f"{' or '.join(names)} is not positive; see {shown(path)}")
            found.append(sum(halves) / len(halves))
        values[entry.name] = (found[0], found[1] * 1e-15)
    coupling = pair_coupling(os.path.join(run, "netlists", f"{HOLD_CELL}.spice"))
    return report["verdict"], values, coupling


def cell_schematics(entry, case=None):
    """R_A of rppd_array and C_A of cmim_hold on the committed schematics, biased as in their benches."""
    files = {f"{cell}.spice": committed_netlist(cell).decode() for cell in (LOAD_CELL, HOLD_CELL)}
    netlist = [
        f".include {LOAD_CELL}.spice",
        f".include {HOLD_CELL}.spice",
        f"VDD vdd 0 {entry.vdd:g}",
        f"XLOAD vdd a2 vdd b2 0 {LOAD_CELL}",
        f"IA a2 0 {LOAD_PROBE:g}",
        f"IB b2 0 {LOAD_PROBE:g}",
        "VHOLD hold 0 dc 0 ac 1",
        f"XHOLD hold 0 0 0 {HOLD_CELL}",
    ]
    control = ["op"] + echo("load", f"(v(vdd) - v(a2)) / {LOAD_PROBE:g}")
    control += [f"ac lin 1 {HOLD_PROBE:g} {HOLD_PROBE:g}"]
    control += echo("hold", f"imag(-i(vhold)) / (2 * pi * {HOLD_PROBE:g})")
    log = simulate(case or f"cells_{entry.name}", entry, f"Load and hold cells, corner {entry.name}", netlist,
                   control, PASSIVE_LIBRARIES, files)
    load, hold = log.value("load"), log.value("hold")
    if min(load, hold) <= 0:
        raise SizingError(f"a cell value is not positive; see {log.path}")
    return load, hold


def extraction(run=None, prefix=""):
    """The extracted cells of a primitives run beside their schematics, at each locked corner."""
    run = run or primitives_run()
    verdict, values, coupling = extracted_values(run)
    readings = []
    for entry in corners():
        if entry.locked:
            load, hold = cell_schematics(entry, f"{prefix}cells_{entry.name}")
            readings.append(CellReading(entry, load, values[entry.name][0], hold, values[entry.name][1]))
    return Extraction(shown(run), verdict, readings, coupling)


def extracted(result, wiring):
    """The derivation with the wiring of the drawn cells: R in series with each load, C on each hold node."""
    passives = replace(result.passives, load=result.passives.load + wiring.load,
                       hold=result.passives.hold + wiring.node)
    stage = replace(result.stage2, capacitance=result.stage2.capacitance + wiring.pair)
    return replace(result, passives=passives, stage2=stage)


def load_current(point):
    """Current through one load at rest: two quad devices of QUAD_UNITS units each."""
    return 2 * QUAD_UNITS * point.quad_current


# Document

def list_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def spoken(names):
    """Names joined as in a sentence: a, b and c."""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def label(entry):
    return entry.name if entry.locked else f"{entry.name} (crossing)"


def corner_text(entry):
    return (f"mos_{entry.process}, hbt_{entry.hbt}, res_{entry.res}, cap_{entry.cap}, "
            f"{entry.temp:g} C, {entry.vdd:g} V")


def document(results, cells):
    limit = ft_limit()
    by_name = {result.corner.name: result for result in results}
    if "tt" not in by_name or "slow" not in by_name:
        raise SizingError(f"{LIMITS} must hold the corners tt and slow")
    typical = by_name["tt"]
    slow = by_name["slow"]
    lines = [
        f'.. Generated by {GENERATOR} with "make sizing"; edit the generator, not this file.',
        "",
        "Sizing",
        "======",
        "",
        "Stage 1 of the correlator is an npn13G2 Gilbert quad over an npn13G2 RF pair. Each quad device "
        f"has {QUAD_UNITS} Nx = 1 units and carries {QUAD_DEVICE_CURRENT * 1e3:g} mA at rest, and each RF "
        f"device has {PAIR_UNITS} units and carries {RF_DEVICE_CURRENT * 1e3:g} mA from a "
        f"{TAIL_CURRENT * 1e3:g} mA tail. The loads R_L are rppd resistors, and C_int (cap_cmim) "
        "across MIDP and MIDN filters the product. This page derives the gain, the time constant and "
        "the transit frequencies at every corner from the kit's models, and then carries the wiring that "
        "extraction adds to the drawn load and hold cells into them.",
        "",
        f'You regenerate it with ``make sizing``, which runs ``python3 {GENERATOR}``. The generator reads '
        f"the corners from {LIMITS} and {CROSSINGS}, writes each ngspice deck into its own folder under "
        "build/sizing, and runs it on one thread with the kit's .spiceinit and corner libraries from "
        "``PDK_ROOT``. It stops with an error if the kit or ngspice is missing, if ngspice fails or "
        "reports an error, or if a printed value is missing or not finite. tests/test_sizing.py holds "
        "each relation against one simulation.",
        "",
        "Relations",
        "---------",
        "",
        "The multiplier follows the four-quadrant form of Design of Analog Correlator for 22-29 GHz UWB "
        "Vehicular Radar System (Section 4.1, equation 4.14) in bipolar terms. Here x is the differential "
        "template voltage and y' the differential RF voltage at the intrinsic base-emitter junctions:",
        "",
        ".. math::",
        "",
        r"   I_A - I_B = I_T \tanh\frac{x}{2V_T} \tanh\frac{y'}{2V_T}",
        "",
        "The emitter resistance r_E of the model degenerates every device. An RF device has "
        f"{PAIR_UNITS} units in parallel, so its g_m is {PAIR_UNITS} times a unit's and its r_E is a "
        f"unit's divided by {PAIR_UNITS}:",
        "",
        ".. math::",
        "",
        r"   G_{m,RF} = \frac{g_m}{1 + g_m r_E}",
        "",
        "For small inputs I_A - I_B = K x y. Each quad pair is itself a degenerated pair whose "
        "G_m,q = g_m,q / (1 + g_m,q r_E,q) grows with its emitter current, with g_m,q = I / 2V'. The RF "
        "pair splits the tail as I_EA - I_EB = G_m,RF y, so",
        "",
        ".. math::",
        "",
        r"   K = \frac{G_{m,RF}}{2 V'_q \, (1 + g_{m,q} r_{E,q})^2}",
        "",
        f"where V'_q = I_C / g_m of a quad unit in the model. At tt V' is {typical.quad.slope_voltage * 1e3:.1f} mV "
        f"against kT/q of {thermal_voltage(typical.corner.temp) * 1e3:.1f} mV, and it replaces kT/q throughout. "
        "Without r_E and with V' = kT/q, K falls back to the ideal I_T / 4V_T^2.",
        "",
        "The 700 mVpp template switches the quad fully. For a sinusoidal RF input the output then holds "
        "the RF current times a square wave in phase with it, and the conversion gain (DC at MIDP - MIDN "
        "over the RF amplitude, Section 4.3 of the thesis) is",
        "",
        ".. math::",
        "",
        r"   A_c = \frac{2}{\pi} G_{m,RF} R_L",
        "",
        "Stage 1 is a lowpass with tau1 = 2 R_L C_int, whose impulse response has an area of R_L. Stage 2 "
        "integrates its output through the followers (gain A_f) and g_m2 onto C_h, so the held voltage "
        "does not depend on tau1 as long as the window stays open for 5 tau1 after the pulse. This is "
        "the thesis's hold relation (Section 4.5, equations 4.34 and 4.36) carried through one more stage:",
        "",
        ".. math::",
        "",
        r"   V_{hold} = \frac{g_{m2}}{C_h} A_f R_L Q, \qquad Q = \int (I_A - I_B) \, dt",
        "",
        "Corners",
        "-------",
        "",
        f"The first {sum(result.corner.locked for result in results)} corners are the locked ones. The "
        "crossings are run beside them because the supply and temperature ranges allow them.",
        "",
    ]
    lines += list_table(["Corner", "Libraries, temperature, VDD"],
                        [[label(result.corner), corner_text(result.corner)] for result in results])
    lines += [
        "",
        "Unit figures",
        "------------",
        "",
        f"Every figure below is for one npn13G2 unit (Nx = 1) at the design current of "
        f"{QUAD_DEVICE_CURRENT / QUAD_UNITS * 1e3:g} mA (quad) and {RF_DEVICE_CURRENT / PAIR_UNITS * 1e3:g} mA "
        "(RF), at the V_CE that the stage 1 operating point gives at the corner. g_m is the model's "
        "operating-point value. r_E is the model card's re scaled to the corner temperature by "
        "(T / tnom)^xre, and the rise from self-heating is ignored. f_T is the magnitude of i_c / i_b times "
        f"{FT_PROBE / 1e9:g} GHz, with the collector and base at DC sources and the emitter fed by a "
        "current source and grounded for AC through 1 F.",
        "",
    ]
    rows = []
    for result in results:
        for role, figure in (("quad", result.quad), ("RF", result.rf)):
            rows.append([label(result.corner), role, f"{figure.current * 1e3:.3f}", f"{figure.collector_emitter:.3f}",
                         f"{figure.base_emitter:.4f}", f"{figure.transconductance * 1e3:.2f}",
                         f"{figure.slope_voltage * 1e3:.1f}", f"{figure.emitter_resistance:.1f}",
                         f"{figure.transit_frequency / 1e9:.0f}"])
    lines += list_table(["Corner", "Unit", "I_C (mA)", "V_CE (V)", "V_BE (V)", "g_m (mS)", "V' (mV)", "r_E (ohm)",
                         "f_T (GHz)"], rows)
    lines += ["", f"The unit decks were run by {GENERATOR} in build/sizing/units_<corner> with the kit's "
              "cornerHBT.lib section of each corner.", ""]

    lines += [
        "Gain",
        "----",
        "",
        f"G_m,RF and K use the unit figures above and I_T = {TAIL_CURRENT * 1e3:g} mA. The ideal K beside "
        "them shows how much r_E and V' cost.",
        "",
    ]
    rows = []
    for result in results:
        rows.append([label(result.corner), f"{result.rf_gm * 1e3:.2f}", f"{result.constant:.3f}",
                     f"{result.ideal_constant:.3f}", f"{result.ideal_constant / result.constant:.2f}",
                     f"{result.passives.load:.0f}", f"{result.gain:.2f}", f"{decibels(result.gain):.1f}"])
    lines += list_table(["Corner", "G_m,RF (mS)", "K (A/V^2)", "I_T / 4V_T^2 (A/V^2)", "Ideal over K",
                         "R_L (ohm)", "(2/pi) G_m,RF R_L", "Gain (dB)"], rows)
    worst = min(results, key=lambda result: result.gain)
    lines += [
        "",
        f"{GENERATOR} computed this table from the unit decks and the passive decks. The lowest "
        f"conversion gain is {decibels(worst.gain):.1f} dB at {worst.corner.name}. The gain bench "
        "(designs/correlator/benches/gain.sp) includes the high-frequency loss and the 50 ohm source, "
        "so it reads below the formula. tests/test_sizing.py requires the bench at tt to lie between "
        "3 dB below and 1 dB above the formula.",
        "",
    ]

    lines += [
        "Passives",
        "--------",
        "",
        f"R_L is read from an op with {LOAD_PROBE * 1e3:g} mA through one load, and each capacitance from "
        f"an AC run at {CAPACITOR_PROBE / 1e9:g} GHz. The coupling reactance is taken at "
        f"{COUPLING_FREQUENCY / 1e9:g} GHz from the same run, series resistance of the model included. "
        f"tau1 must be at most {TAU1_LIMIT * 1e9:g} ns at the slow corner, and the coupling reactance must "
        f"be below {COUPLING_LIMIT:g} ohm at every corner.",
        "",
    ]
    rows = []
    for result in results:
        found = result.passives
        rows.append([label(result.corner), f"{found.load:.1f}", f"{found.integrator * 1e15:.1f}",
                     f"{found.time_constant * 1e12:.1f}", f"{found.coupling * 1e12:.3f}", f"{found.reactance:.2f}"])
    lines += list_table(["Corner", "R_L (ohm)", "C_int (fF)", "tau1 (ps)", "Coupling (pF)",
                         "Coupling reactance (ohm)"], rows)
    lines += [
        "",
        f"The passive decks were run by {GENERATOR} in build/sizing/passives_<corner> with the kit's "
        f"cornerRES.lib and cornerCAP.lib sections. At the slow corner tau1 is "
        f"{slow.passives.time_constant * 1e12:.1f} ps against the limit of {TAU1_LIMIT * 1e12:.0f} ps, and R_L "
        f"at tt is {typical.passives.load:.1f} ohm against the design value of {LOAD_RESISTANCE:g} ohm.",
        "",
    ]

    lines += [
        "Operating point",
        "---------------",
        "",
        "The op deck includes the correlator subcircuit that the circuit description writes, with "
        f"VDD at the corner's supply, {BIAS_CURRENT * 1e6:g} uA into IBIAS from VDD and 50 ohm from each "
        "input to ground. The supply current includes IBIAS. The quad base-collector bias is taken at the "
        f"template peak, V(TBP) + {TEMPLATE_SIDE * 1e3:g} mV - V(MIDP), and a positive value is a forward "
        "bias. The replica source XMPREPLICA is saturated when its vds exceeds its vdss, both as the PSP "
        "model reports them.",
        "",
    ]
    quantities = [("V(BIAST) (V)", lambda point: f"{point.voltages['biast']:.3f}"),
                  ("V(BIASR) (V)", lambda point: f"{point.voltages['biasr']:.3f}"),
                  ("V(TBP) (V)", lambda point: f"{point.voltages['tbp']:.3f}"),
                  ("V(RBP) (V)", lambda point: f"{point.voltages['rbp']:.3f}"),
                  ("V(EA) (V)", lambda point: f"{point.voltages['ea']:.3f}"),
                  ("V(TAIL) (V)", lambda point: f"{point.voltages['tail']:.3f}"),
                  ("V(MIDP) (V)", lambda point: f"{point.voltages['midp']:.3f}"),
                  ("V(SHIFTP) (V)", lambda point: f"{point.voltages['shiftp']:.3f}"),
                  ("Tail current I_T (mA)", lambda point: f"{point.tail_current * 1e3:.3f}"),
                  ("Supply current (mA)", lambda point: f"{point.supply_current * 1e3:.3f}"),
                  ("Quad V_CE (V)", lambda point: f"{point.quad_collector_emitter:.3f}"),
                  ("RF V_CE (V)", lambda point: f"{point.rf_collector_emitter:.3f}"),
                  ("Quad V_BC at template peak (V)", lambda point: f"{point.base_collector_peak:+.3f}"),
                  ("Tail V_DS, vdss (V)", lambda point: f"{point.tail_drain_source:.3f}, {point.tail_vdsat:.3f}"),
                  ("Replica headroom VDD - V(BIAST) (V)", lambda point: f"{point.replica_headroom:.3f}"),
                  ("XMPREPLICA vds, vdss (V)",
                   lambda point: f"{point.replica_vds:.3f}, {point.replica_vdsat:.3f}"),
                  ("XMPREPLICA saturated", lambda point: "yes" if point.replica_saturated else "no")]
    rows = [[name] + [show(result.point) for result in results] for name, show in quantities]
    lines += list_table(["Quantity"] + [label(result.corner) for result in results], rows)
    forward = max(results, key=lambda result: result.point.base_collector_peak)
    starved = min(results, key=lambda result: result.point.tail_current)
    lines += [
        "",
        f"The op decks were run by {GENERATOR} in build/sizing/op_<corner> with all five of the kit's corner "
        f"libraries. The largest quad base-collector bias at the template peak is "
        f"{forward.point.base_collector_peak * 1e3:+.0f} mV at {forward.corner.name}. The lowest tail current "
        f"is {starved.point.tail_current * 1e3:.2f} mA at {starved.corner.name}, where the tail runs at "
        f"{starved.point.tail_drain_source * 1e3:.0f} mV against a vdss of {starved.point.tail_vdsat * 1e3:.0f} mV.",
        "",
    ]

    lines += transit_section(results, limit)
    lines += stage2_section(results)
    lines += extraction_section(results, cells)
    return "\n".join(lines) + "\n"


def extraction_section(results, found):
    from gusset.primitives import cmim_array, rppd_array

    by_name = {result.corner.name: result for result in results}
    typical = by_name[WIRING_CORNER]
    cell = found.reading(WIRING_CORNER)
    wiring = found.wiring
    load_size, hold_size = rppd_array.SIZES[LOAD_CELL], cmim_array.SIZES[HOLD_CELL]
    lines = [
        "After extraction",
        "----------------",
        "",
        "The correlator's layout is not built yet, but its loads and hold capacitors are to be drawn as "
        f"primitive cells that ``signoff run {PRIMITIVES_CONFIG}`` already extracts. The two loads are "
        f"resistors A and B of one {LOAD_CELL}, and each hold pair is one {HOLD_CELL} with the pair's nodes on "
        "A and B and COM on VSS. The cells are built differently from the devices of the schematic:",
        "",
    ]
    rows = [
        ["R_L (RLOADP, RLOADN)", f"one rppd {LOAD['w']} x {LOAD['l']}, {typical.passives.load:.1f} ohm",
         f"{LOAD_CELL}, {load_size['segments']} rppd {load_size['w']} x {load_size['l']} in series, "
         f"{cell.load_schematic:.1f} ohm"],
        ["C_h (H1P, H1N, H2P, H2N)",
         f"one cap_cmim {HOLD_CAPACITOR['w']} x {HOLD_CAPACITOR['l']}, {typical.passives.hold * 1e15:.1f} fF",
         f"{HOLD_CELL}, {hold_size['units']} cap_cmim {hold_size['w']} x {hold_size['l']} in parallel, "
         f"{cell.hold_schematic * 1e15:.1f} fF"],
    ]
    lines += list_table(["Device", "In the schematic, at tt", "Drawn as, its schematic at tt"], rows)
    lines += [
        "",
        "The figures below therefore add to each device what extraction adds to its cell, and not the cell's "
        "own value. R_L after extraction is the schematic's R_L plus dR, the extracted R_A of the cell less its "
        f"schematic R_A, in series. The extracted C_A of {HOLD_CELL} is read with B, COM and VSS at AC ground, so "
        "it includes the coupling C_AB between A and B. Each hold node gains dC = C_A,extracted - C_A - C_AB to "
        "VSS, and C_AB joins the two nodes of a pair. Across a pair this adds dC/2 + C_AB in parallel with "
        "what the stage 2 deck reads. For the differential charge that SHARE passes on, each node's C_h grows "
        "by dC + 2 C_AB, because the coupling sees twice the node's swing. C_int has no drawn cell yet, so tau1 "
        "after extraction carries the wiring of the loads only.",
        "",
    ]
    rows = []
    for reading in found.readings:
        rows.append([label(reading.corner), f"{reading.load_schematic:.1f}", f"{reading.load_extracted:.1f}",
                     f"{reading.load_extracted - reading.load_schematic:.2f}",
                     f"{reading.hold_schematic * 1e15:.2f}", f"{reading.hold_extracted * 1e15:.2f}",
                     f"{(reading.hold_extracted - reading.hold_schematic) * 1e15:.2f}"])
    lines += list_table(["Corner", f"R_A of {LOAD_CELL} (ohm)", "Extracted (ohm)", "Added (ohm)",
                         f"C_A of {HOLD_CELL} (fF)", "Extracted (fF)", "Added (fF)"], rows)
    added = [reading.load_extracted - reading.load_schematic for reading in found.readings]
    lines += [
        "",
        f"The extracted values are the mean of A and B that the rppd and cmim benches print in "
        f"{found.run}/spec/<bench>/<corner>/run.log, from ``signoff run {PRIMITIVES_CONFIG}``, which ended in "
        f"SIGNOFF {found.verdict}. C_AB is the {found.coupling * 1e15:.2f} fF between A and B in "
        f"{found.run}/netlists/{HOLD_CELL}.spice. The schematic values come from the decks that {GENERATOR} ran in "
        "build/sizing/cells_<corner>, which bias the committed schematics of both cells as their benches do. "
        "You point the generator at another run folder with the environment variable ``PRIMITIVES_RUN``. A "
        "missing or garbled report, log or netlist, or a run on another schematic of either cell, stops "
        "``make sizing`` with the name of the file.",
        "",
        f"The wiring is taken at {WIRING_CORNER}, where dR is {wiring.load:.2f} ohm, dC is "
        f"{wiring.hold * 1e15:.2f} fF and C_AB is {wiring.coupling * 1e15:.2f} fF, and added at every corner. "
        "The extracted wiring is made of fixed resistors and capacitors, so the cmim cell gains the same at "
        f"every corner. dR moves between {min(added):.1f} and {max(added):.1f} ohm only because the kit's rppd "
        "model leaves part of its contact resistance to the extraction (postsim), and that part follows the "
        "temperature.",
        "",
        "Stage 1 load",
        "~~~~~~~~~~~~",
        "",
        "The conversion gain and tau1 are the relations of the Gain and Passives sections with R_L after "
        "extraction. The extra drop lowers MIDP and MIDN by dR times the load current at rest (two quad "
        "devices), so the quad's base-collector bias at the template peak rises by as much.",
        "",
    ]
    carried = {result.corner.name: extracted(result, wiring) for result in results}
    rows = []
    for result in results:
        after = carried[result.corner.name]
        lift = wiring.load * load_current(result.point)
        rows.append([label(result.corner), f"{result.passives.load:.1f}", f"{after.passives.load:.1f}",
                     f"{decibels(result.gain):.2f}", f"{decibels(after.gain):.2f}",
                     f"{result.passives.time_constant * 1e12:.1f}", f"{after.passives.time_constant * 1e12:.1f}",
                     f"{result.point.base_collector_peak:+.3f}", f"{result.point.base_collector_peak + lift:+.3f}"])
    lines += list_table(["Corner", "R_L (ohm)", "R_L extracted (ohm)", "Gain (dB)", "Gain extracted (dB)",
                         "tau1 (ps)", "tau1 extracted (ps)", "Quad V_BC at template peak (V)",
                         "Quad V_BC extracted (V)"], rows)
    slow = carried["slow"]
    verdict = "meets" if slow.passives.time_constant <= TAU1_LIMIT else "misses"
    over = [result.corner.name for result in results if not result.corner.locked
            and carried[result.corner.name].passives.time_constant > TAU1_LIMIT]
    lines += [
        "",
        f"After extraction tau1 at slow is {slow.passives.time_constant * 1e12:.1f} ps, which {verdict} the "
        f"limit of {TAU1_LIMIT * 1e12:.0f} ps"
        + (f", and the crossings {spoken(over)} exceed it too. " if over else ". ")
        + f"The gain rises by {decibels(carried[WIRING_CORNER].gain / typical.gain):.2f} dB at {WIRING_CORNER}. "
        "A load drawn dR short of R_L would give back the schematic's gain and tau1.",
        "",
        "Stage 2 hold",
        "~~~~~~~~~~~~",
        "",
        "The held pulse is the relation of the Stage 2 section with R_L and the capacitance across pair 1 after "
        "extraction, and the leak time constant is the same R across the pair times that capacitance. The shared "
        "output is C_h (V_1 + V_2) / (2 C_h + C_L), with both pairs at the held pulse of one window and the "
        f"bench's {LOAD_BENCH_CAPACITANCE * 1e15:g} fF pin load as C_L. C_h is measured at each corner on one "
        f"cap_cmim {HOLD_CAPACITOR['w']} x {HOLD_CAPACITOR['l']}, and after extraction it is the node's "
        "differential C_h of the section above.",
        "",
    ]
    rows = []
    for result in results:
        after = carried[result.corner.name]
        rows.append([label(result.corner), f"{result.passives.hold * 1e15:.1f}", f"{after.passives.hold * 1e15:.1f}",
                     f"{result.stage2.capacitance * 1e15:.1f}", f"{after.stage2.capacitance * 1e15:.1f}",
                     f"{result.stage2.leak_time * 1e9:.2f}", f"{after.stage2.leak_time * 1e9:.2f}",
                     f"{result.pulse_hold * 1e3:.2f}", f"{after.pulse_hold * 1e3:.2f}",
                     f"{result.shared * 1e3:.2f}", f"{after.shared * 1e3:.2f}"])
    lines += list_table(["Corner", "C_h (fF)", "C_h extracted (fF)", "C across pair 1 (fF)", "Extracted (fF)",
                         "Leak R C (ns)", "Extracted (ns)", "Held pulse (mV)", "Extracted (mV)",
                         "Shared output (mV)", "Extracted (mV)"], rows)
    missed = [result.corner.name for result in results if carried[result.corner.name].pulse_hold < PULSE_TARGET]
    lines += [
        "",
        (f"After extraction the {PULSE_TARGET * 1e3:g} mV target of the held pulse is missed at "
         + ", ".join(missed) + ".") if missed else
        f"After extraction the held pulse meets the {PULSE_TARGET * 1e3:g} mV target at every corner.",
        "",
    ]
    return lines


def stage2_section(results):
    from designs.correlator.benches import sequence

    lines = [
        "Stage 2",
        "-------",
        "",
        "Stage 2 takes the follower outputs through cap_cmim coupling capacitors, so that no stage 1 "
        "offset reaches it, into a degenerated npn13G2 pair. Its hv pmos mirrors source the outputs X, "
        "the lv nmos sinks return the current, and a CMFB sets X near the reference VREF. The window "
        "switches join X to OUTP and OUTN, where C_h (cap_cmim) sits on each output. Each stage 2 deck "
        "opens a window (INT high, POL and DUMP low) and measures at "
        f"{STAGE2_PROBE / 1e6:g} MHz with INT high and POL low: the follower gain A_f from MID to the stage 2 "
        "bases, the short-circuit current across hold pair 1 per volt at MID, and the admittance across "
        "that pair. A window integrates at dV/dt = rate x v_MID onto its pair, and the output resistance "
        "of X leaks what it holds with the time constant R C while the window is open.",
        "",
        "Q is the integral of G_m,RF v_rf times the quad's tanh switching by the template, over the "
        f"{RF_PULSE * 1e3:g} mVpp monopulse and the {TEMPLATE_PULSE * 1e3:g} mVpp template of tests/cases "
        "(source EMF). The held pulse of one window is R_L Q times the rate, reduced by the leak over the "
        f"{(sequence.WINDOW_TRAIL + sequence.PULSE_LENGTH / 2) * 1e9:.3g} ns from the middle of the pulse to "
        f"the close. The design target is {PULSE_TARGET * 1e3:g} mV a pulse.",
        "",
    ]
    rows = []
    for result in results:
        stage = result.stage2
        held = result.pulse_hold
        rows.append([label(result.corner), f"{stage.follower_gain:.3f}", f"{-stage.transconductance * 1e3:.2f}",
                     f"{stage.capacitance * 1e15:.0f}", f"{stage.resistance / 1e3:.1f}",
                     f"{stage.leak_time * 1e9:.2f}", f"{stage.rate * 1e-9:.1f}", f"{result.charge * 1e15:.2f}",
                     f"{result.charge * result.passives.load * 1e12:.3f}", f"{held * 1e3:.2f}",
                     "met" if held >= PULSE_TARGET else "missed"])
    lines += list_table(["Corner", "A_f", "Transconductance from MID (mS)", "C across pair 1 (fF)",
                         "R across pair 1 (kohm)", "Leak R C (ns)", "Rate (1/ns)", "Q (fC)", "R_L Q (mV ns)",
                         "Held pulse (mV)", f"{PULSE_TARGET * 1e3:g} mV target"], rows)
    missed = [result.corner.name for result in results if result.pulse_hold < PULSE_TARGET]
    lines += [
        "",
        "The target is missed at " + ", ".join(missed) + "." if missed else "The target is met at every corner.",
        "",
        "Chopping budget",
        "~~~~~~~~~~~~~~~",
        "",
        "A reading integrates window 1 straight onto pair 1 and window 2 crossed onto pair 2, and SHARE "
        "joins both, so that every term that does not follow the echo cancels. The table gives what "
        "remains on one pair for a stage 2 input offset of "
        f"{STAGE2_OFFSET * 1e3:g} mV, windows that differ by {WINDOW_MATCH * 1e12:g} ps, a "
        f"{INJECTION_MISMATCH * 100:g} % difference between the charge that the straight and the crossed "
        f"switches inject, and a {SLOW_STEP * 1e3:g} mV step at the stage 2 input after each template pulse "
        f"that decays with the {TEMPLATE_BIAS_OHMS:g} ohm template bias resistors and the coupling "
        "capacitors. Each pair is isolated once its window closes, so neither its leak nor X's reset "
        "level enters the budget as long as both windows open from the same state.",
        "",
    ]
    budgets = {result.corner.name: chopping_budget(result) for result in results}
    names = list(next(iter(budgets.values())))
    rows = [[name] + [f"{budgets[result.corner.name][name] * 1e3:.3f}" for result in results] for name in names]
    rows.append(["Held pulse, one window"] + [f"{result.pulse_hold * 1e3:.3f}" for result in results])
    lines += list_table(["Term (mV at the output)"] + [label(result.corner) for result in results], rows)
    lines.append("")
    return lines


def transit_section(results, limit):
    lines = [
        "Transit frequency",
        "-----------------",
        "",
        f"The quad and RF units carry the 22-29 GHz signal, so their f_T must exceed {FT_FACTOR} times "
        f"{TOP_FREQUENCY / 1e9:g} GHz, which is {limit / 1e9:.0f} GHz. The quad unit is taken at rest "
        "(its own current in the op) and when on (I_T / 4), and the RF unit at its own current. The "
        "followers and replicas carry only the filtered output or DC, so their f_T is given without the "
        "rule. Each unit sits at its own V_CE from the op. Each cell gives f_T in GHz with the unit "
        "current in mA.",
        "",
    ]
    rows = []
    for result in results:
        cells = [f"{result.roles[role].transit_frequency / 1e9:.0f} at {result.roles[role].current * 1e3:.3f}"
                 for role in ROLES]
        missed = [role for role in SIGNAL_ROLES if not result.ft_met(role)]
        verdict = "met" if not missed else "missed (" + ", ".join(missed) + ")"
        rows.append([label(result.corner)] + cells + [verdict])
    lines += list_table(["Corner", "Quad at rest", "Quad on", "RF", "Follower", "Replica",
                         f"Rule, {limit / 1e9:.0f} GHz"], rows)
    lines += ["", f"The f_T figures come from the unit decks that {GENERATOR} ran in build/sizing/units_<corner>, "
              "at the currents and voltages of the op decks.", ""]

    lines += [
        "The same deck sweeps the unit current at the quad V_CE of each corner. The table gives the peak "
        "f_T on the sweep and the smallest unit current that meets the rule.",
        "",
    ]
    supply = supply_limit()
    rows = []
    for result in results:
        needed = result.current_for_limit()
        rows.append([label(result.corner), f"{result.peak.transit_frequency / 1e9:.0f}",
                     f"{result.peak.current * 1e3:.2f}",
                     "not reached" if needed is None else f"{needed * 1e3:.2f}",
                     "not reached" if needed is None else f"{needed * 2 * PAIR_UNITS * 1e3:.1f}"])
    lines += list_table(["Corner", "Peak f_T (GHz)", "At I_C (mA)", "I_C for the rule (mA)",
                         "Tail for the rule (mA)"], rows)
    lines += ["", f"The tail for the rule is {2 * PAIR_UNITS} units at that current, the two RF devices.", ""]

    missing = [result for result in results if any(not result.ft_met(role) for role in SIGNAL_ROLES)]
    if missing:
        lines += missed_text(results, missing, limit, supply)
    return lines


def missed_text(results, missing, limit, supply):
    by_name = {result.corner.name: result for result in results}
    names = ", ".join(result.corner.name for result in missing)
    text = [f"The rule is missed at {names}. "
            f"The quad and RF units carry {QUAD_DEVICE_CURRENT / QUAD_UNITS * 1e3:g} mA, far below the "
            "current of peak f_T."]
    typical = by_name.get("tt")
    if typical is not None and typical.current_for_limit() is not None:
        needed = typical.current_for_limit()
        text.append(f"At tt a unit reaches {typical.roles['RF'].transit_frequency / 1e9:.0f} GHz and needs "
                    f"about {needed * 1e3:.2f} mA to meet {limit / 1e9:.0f} GHz.")
    slow = by_name.get("slow")
    if slow is not None:
        peak = slow.peak
        needed = slow.current_for_limit()
        sentence = (f"At slow (hbt_{slow.corner.hbt}, {slow.corner.temp:g} C) the peak f_T of the kit's npn13G2 is "
                    f"{peak.transit_frequency / 1e9:.0f} GHz at {peak.current * 1e3:.1f} mA a unit")
        if needed is None:
            sentence += ", below the rule at any current."
        else:
            tail = needed * 2 * PAIR_UNITS
            sentence += (f", so the rule would need about {needed * 1e3:.1f} mA a unit, "
                         f"{needed * PAIR_UNITS * 1e3:.1f} mA an RF device and a tail of {tail * 1e3:.0f} mA")
            sentence += (f", more than the {supply * 1e3:g} mA supply row allows." if tail > supply
                         else f", within the {supply * 1e3:g} mA supply row.")
        text.append(sentence)
    text.append("The rule stands as written, and tests/test_sizing.py lists each miss as an expected failure.")
    return [" ".join(text), ""]


def main():
    sys.path.insert(0, ROOT)
    try:
        print(f"cells of {shown(primitives_run())}", flush=True)
        found = extraction()
        results = [derive(entry) for entry in corners()]
        text = document(results, found)
    except SizingError as error:
        raise SystemExit(f"sizing: {error}") from None
    for result in results:
        missed = [role for role in SIGNAL_ROLES if not result.ft_met(role)]
        after = extracted(result, found.wiring)
        print(f"{result.corner.name}: G_m,RF {result.rf_gm * 1e3:.2f} mS, K {result.constant:.3f} A/V^2, "
              f"gain {decibels(result.gain):.1f} dB ({decibels(after.gain):.1f} extracted), "
              f"tau1 {result.passives.time_constant * 1e12:.1f} ps ({after.passives.time_constant * 1e12:.1f} extracted), "
              f"f_T rule {'met' if not missed else 'missed (' + ', '.join(missed) + ')'}", flush=True)
    with open(os.path.join(ROOT, DOCUMENT), "w") as handle:
        handle.write(text)
    print(f"wrote {DOCUMENT}", flush=True)


if __name__ == "__main__":
    main()
