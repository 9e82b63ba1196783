"""Sizing relations against the kit's models"""

import functools
import math
import os
import re
import subprocess
import tempfile

import numpy as np
import pytest

from designs.correlator import sizing
from designs.correlator.circuit import multiplier_core
from gusset.views import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# one set of run folders a pytest-xdist worker
PREFIX = f"test_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}_"
CORNERS = [entry.name for entry in sizing.corners()]
LOCKED = [entry.name for entry in sizing.corners() if entry.locked]

# f_T rule misses, by corner and unit: each stays an expected failure until the design meets it
SLOW_CAUSE = ("at hbt_wcs and 125 C the unit peaks at 231 GHz (2.0 mA, slow) or 240 GHz (2.0 mA, lowest_gain), so "
              "the rule is out of reach at slow and needs a 12 mA tail at lowest_gain, against the 8 mA supply row")
MISSES = {
    ("tt", "quad at rest"): "about 178 GHz at 0.26 mA a unit (hbt_typ, 27 C); the rule needs about 0.45 mA",
    ("tt", "RF"): "about 177 GHz at 0.26 mA a unit (hbt_typ, 27 C); the rule needs about 0.45 mA",
    ("slow", "quad at rest"): f"about 115 GHz at 0.23 mA; {SLOW_CAUSE}",
    ("slow", "quad on"): f"about 164 GHz at 0.47 mA; {SLOW_CAUSE}",
    ("slow", "RF"): f"about 114 GHz at 0.23 mA; {SLOW_CAUSE}",
    ("fast_hot", "quad at rest"): "about 166 GHz at 0.25 mA (hbt_bcs, 125 C); the rule needs about 0.48 mA",
    ("fast_hot", "RF"): "about 162 GHz at 0.25 mA (hbt_bcs, 125 C); the rule needs about 0.48 mA",
    ("slow_cold", "quad at rest"): "about 179 GHz at 0.25 mA (hbt_wcs, -40 C); the rule needs about 0.45 mA",
    ("slow_cold", "RF"): "about 181 GHz at 0.25 mA (hbt_wcs, -40 C); the rule needs about 0.45 mA",
    ("lowest_gain", "quad at rest"): f"about 113 GHz at 0.23 mA, tail 1.8 mA; {SLOW_CAUSE}",
    ("lowest_gain", "quad on"): f"about 162 GHz at 0.45 mA; {SLOW_CAUSE}",
    ("lowest_gain", "RF"): f"about 111 GHz at 0.23 mA, tail 1.8 mA; {SLOW_CAUSE}",
}

CORE_COLLECTORS = 2.1
CORE_TEMPLATE = 2.0
CORE_RF = 1.05
CORE_STEP = 2e-3


@functools.cache
def derivation(name):
    return sizing.derive(sizing.corner(name), PREFIX)


def ft_cases():
    cases = []
    for name in CORNERS:
        for role in sizing.SIGNAL_ROLES:
            marks = []
            if (name, role) in MISSES:
                marks.append(pytest.mark.xfail(strict=True, reason=MISSES[(name, role)]))
            cases.append(pytest.param(name, role, marks=marks, id=f"{name}-{role.replace(' ', '_')}"))
    return cases


# Unit figures
def test_unit_base_emitter_matches_the_replica():
    typical = derivation("tt")
    point = typical.point
    replica = sizing.unit(typical.corner, point.replica_current, point.replica_base_emitter,
                          f"{PREFIX}replica_unit")
    print(f"replica V_BE {point.replica_base_emitter:.4f} V in the op, {replica.base_emitter:.4f} V "
          f"from the unit deck at {replica.current * 1e3:.4f} mA")
    assert replica.current == pytest.approx(point.replica_current, rel=1e-3)
    assert abs(replica.base_emitter - point.replica_base_emitter) < 3e-3


def test_emitter_resistance_follows_temperature():
    slow = sizing.corner("slow")
    netlist = ["VB b 0 0", "IE e 0 0.25m", "VC c 0 0.1", "X1 c b e 0 npn13G2 Nx=1 selft=0"]
    control = ["op", "let collector = v(e) + 0.9", "alter vc dc = $&collector", "op"]
    control += sizing.echo("transconductance", "@q.x1.qnpn13g2[gm]")
    control += sizing.echo("base_resistance", "1 / @q.x1.qnpn13g2[gx]")
    control += sizing.echo("gain", "@q.x1.qnpn13g2[beta]")
    control += ["dc IE 0.2495m 0.2505m 0.001m"]
    control += sizing.echo("slope", "(v(e)[0] - v(e)[1]) / (i(vc)[0] - i(vc)[1])")
    log = sizing.simulate(f"{PREFIX}emitter_slope", slow, "npn13G2 emitter resistance from the V_BE slope",
                          netlist, control, sizing.HBT_LIBRARIES)
    measured = (log.value("slope") - 1 / log.value("transconductance")
                - log.value("base_resistance") / log.value("gain"))
    derived = sizing.unit(slow, 0.25e-3, 0.9, f"{PREFIX}emitter_unit").emitter_resistance
    print(f"r_E at slow: {measured:.2f} ohm from the slope, {derived:.2f} ohm derived")
    assert derived == pytest.approx(measured, rel=0.05)


# Multiplier constant
def core_current(log, tag):
    return -(log.value(f"{tag}_p") - log.value(f"{tag}_n"))


def test_multiplier_constant_against_the_core():
    typical = sizing.corner("tt")
    netlist = [
        ".option reltol=1e-7",
        ".include multiplier_core.spice",
        f"VMP midp 0 {CORE_COLLECTORS}",
        f"VMN midn 0 {CORE_COLLECTORS}",
        f"ITAIL tail 0 {sizing.TAIL_CURRENT:g}",
        f"VTP tp 0 {CORE_TEMPLATE}",
        f"VTN tn 0 {CORE_TEMPLATE}",
        f"VRP rfp 0 {CORE_RF}",
        f"VRN rfn 0 {CORE_RF}",
        "Xcore tp tn rfp rfn midp midn tail 0 multiplier_core",
    ]
    control = ["op"] + sizing.echo("emitter", "v(xcore.ea)") + sizing.echo("tail", "v(tail)")
    tags = {}
    for x_sign in (1, -1):
        for y_sign in (1, -1):
            tag = f"x{'p' if x_sign > 0 else 'm'}y{'p' if y_sign > 0 else 'm'}"
            tags[(x_sign, y_sign)] = tag
            half_x = x_sign * CORE_STEP / 2
            half_y = y_sign * CORE_STEP / 2
            control += [f"alter vtp dc = {CORE_TEMPLATE + half_x:.6g}", f"alter vtn dc = {CORE_TEMPLATE - half_x:.6g}",
                        f"alter vrp dc = {CORE_RF + half_y:.6g}", f"alter vrn dc = {CORE_RF - half_y:.6g}", "op"]
            control += sizing.echo(f"{tag}_p", "i(vmp)") + sizing.echo(f"{tag}_n", "i(vmn)")
    files = {"multiplier_core.spice": spice(multiplier_core(), sizing.GENERATOR)}
    log = sizing.simulate(f"{PREFIX}core_sweep", typical, "Multiplier core, small-signal K", netlist, control,
                          sizing.HBT_LIBRARIES, files)

    current = {key: core_current(log, tag) for key, tag in tags.items()}
    simulated = (current[(1, 1)] - current[(-1, 1)] - current[(1, -1)] + current[(-1, -1)]) / (4 * CORE_STEP ** 2)

    # derive K at the core's own V_CE
    quad_vce = CORE_COLLECTORS - log.value("emitter")
    rf_vce = log.value("emitter") - log.value("tail")
    quad, rf = sizing.units(typical, [(sizing.QUAD_DEVICE_CURRENT / sizing.QUAD_UNITS, quad_vce),
                                      (sizing.RF_DEVICE_CURRENT / sizing.PAIR_UNITS, rf_vce)], f"{PREFIX}core_units")
    derived = sizing.multiplier_constant(sizing.rf_transconductance(rf), quad)
    ideal = sizing.ideal_multiplier_constant(sizing.TAIL_CURRENT, typical.temp)
    print(f"K: {simulated:.4f} A/V^2 from the sweep, {derived:.4f} derived, {ideal:.4f} ideal")

    # The DC sweep includes self-heating, which raises its slope about 10 % above the isothermal
    # g_m of the formula; the 25 GHz signal is far too fast for it.
    assert simulated > 0
    assert derived == pytest.approx(simulated, rel=0.15)
    assert not ideal == pytest.approx(simulated, rel=0.15)


def test_multiplier_output_small_and_large():
    temperature = 27.0
    small = 1e-4
    ideal = sizing.ideal_multiplier_constant(sizing.TAIL_CURRENT, temperature)
    assert sizing.multiplier_output(sizing.TAIL_CURRENT, small, small, temperature) == pytest.approx(
        ideal * small * small, rel=1e-4)
    assert sizing.multiplier_output(sizing.TAIL_CURRENT, 1.0, -1.0, temperature) == pytest.approx(
        -sizing.TAIL_CURRENT, rel=1e-6)


class FakeQuad:
    slope_voltage = 0.026
    transconductance = 0.02
    emitter_resistance = 0.0


# signoff sim runs that pytest starts as soon as it has collected their tests
RUNNING = {}


def start_bench(bench):
    """Start signoff sim of one bench at tt on the schematic, in a run folder of its own."""
    if bench in RUNNING:
        return
    folder = os.path.join(ROOT, "build", "signoff", f"{PREFIX}{bench}")
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    output = tempfile.TemporaryFile(mode="w+")
    process = subprocess.Popen(["signoff", "sim", "signoff/correlator.toml", bench, "--corner", "tt", "--schematic",
                                "--samples", "0", "--out", folder],
                               cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)
    print(f"signoff sim {bench} started")
    RUNNING[bench] = (process, output)


def stop_benches():
    for process, output in RUNNING.values():
        if process.poll() is None:
            process.kill()
            process.wait()
        output.close()
    RUNNING.clear()


def bench_at_tt(bench, figure):
    """One figure of a bench at tt on the schematic, from its signoff sim run."""
    start_bench(bench)
    process, output = RUNNING[bench]
    process.wait()
    output.seek(0)
    text = output.read()
    assert process.returncode == 0, f"signoff sim failed:\n{text}"
    found = re.findall(rf"\b{figure}\s*=\s*([^,\s]+)", text)
    assert len(found) == 1, f"signoff sim printed {figure} {len(found)} times:\n{text}"
    value = float(found[0])
    assert math.isfinite(value)
    return value


# Conversion gain
@pytest.mark.bench("gain")
def test_conversion_gain_against_the_bench():
    typical = derivation("tt")
    formula = sizing.decibels(typical.gain)
    bench = bench_at_tt("gain", "gain_25g_db")
    print(f"conversion gain at tt: bench {bench:.2f} dB, formula {formula:.2f} dB")
    assert formula - 3 <= bench <= formula + 1


# Hold
def test_hold_voltage():
    assert sizing.hold_voltage(1e-3, 1e-12, 0.9, 400, 2e-15) == pytest.approx(0.72e-3, rel=1e-9)
    assert sizing.hold_voltage(1e-3, 1e-12, 0.9, 400, -2e-15) == pytest.approx(-0.72e-3, rel=1e-9)


def test_pulse_charge_limits():
    from designs.correlator import monopulse
    time, unit = monopulse.monopulse()
    gm = 30e-3

    # a template far above the quad's switching range multiplies the echo by its own sign
    switched = sizing.pulse_charge(gm, FakeQuad(), template_scale=1e3)
    assert switched == pytest.approx(gm * sizing.RF_PULSE * np.trapezoid(np.abs(unit), time), rel=1e-3)

    # an inverted echo or template inverts the charge
    assert sizing.pulse_charge(gm, FakeQuad(), rf_scale=-sizing.RF_PULSE) == pytest.approx(
        -sizing.pulse_charge(gm, FakeQuad()), rel=1e-12)
    assert sizing.pulse_charge(gm, FakeQuad(), template_scale=-sizing.TEMPLATE_PULSE) < 0


@pytest.mark.bench("pulse")
def test_pulse_hold_against_the_bench():
    typical = derivation("tt")
    formula = typical.pulse_hold * 1e3
    bench = bench_at_tt("pulse", "window_pulse_mv")
    print(f"held pulse of one window at tt: bench {bench:.2f} mV, V_hold relation {formula:.2f} mV")

    # The relation leaves out the pin attenuation and what the coupling network takes at GHz,
    # so the bench sits below it; a factor of 2 either way fails.
    assert 0.65 * formula <= bench <= 1.1 * formula


# Passives
def test_time_constant_at_slow():
    slow = derivation("slow")
    assert slow.passives.time_constant <= sizing.TAU1_LIMIT


def test_load_at_tt():
    assert derivation("tt").passives.load == pytest.approx(sizing.LOAD_RESISTANCE, rel=0.02)


@pytest.mark.parametrize("name", CORNERS)
def test_coupling_reactance(name):
    found = sizing.passives(sizing.corner(name), f"{PREFIX}passives_{name}")
    assert 0 < found.reactance < sizing.COUPLING_LIMIT


# f_T rule
def test_misses_name_real_cases():
    for name, role in MISSES:
        assert name in CORNERS
        assert role in sizing.SIGNAL_ROLES


@pytest.mark.parametrize("name, role", ft_cases())
def test_ft_rule(name, role):
    found = derivation(name).roles[role]
    print(f"{name}, {role}: f_T {found.transit_frequency / 1e9:.0f} GHz at {found.current * 1e3:.3f} mA")
    assert found.transit_frequency > sizing.ft_limit()


# Input failures
GOOD_LOG = "Doing analysis at TEMP = 27\nload = 399.855\nreactance = 3.60955\n"


def test_log_reads_a_value():
    assert sizing.Log(GOOD_LOG, "deck.log").value("load") == pytest.approx(399.855)


@pytest.mark.parametrize("text", [
    GOOD_LOG.replace("load = 399.855\n", ""),
    GOOD_LOG.replace("399.855", "nan"),
    GOOD_LOG.replace("399.855", "-inf"),
    GOOD_LOG.replace("399.855", "4O0"),
    GOOD_LOG + "load = 400\n",
], ids=["missing", "nan", "infinite", "garbled", "twice"])
def test_log_refuses(text):
    with pytest.raises(sizing.SizingError):
        sizing.Log(text, "deck.log").value("load")


def test_unknown_corner():
    with pytest.raises(sizing.SizingError):
        sizing.corner("nowhere")


def test_ngspice_error_fails_the_run():
    with pytest.raises(sizing.SizingError, match="ngspice.log"):
        sizing.simulate(f"{PREFIX}broken", sizing.corner("tt"), "Broken deck", ["R1 a 0 1k", "I1 0 a 1m"],
                        ["op", "let broken = v(nowhere)"], sizing.PASSIVE_LIBRARIES)


def test_missing_value_fails_the_run():
    log = sizing.simulate(f"{PREFIX}silent", sizing.corner("tt"), "Silent deck", ["R1 a 0 1k", "I1 0 a 1m"],
                          ["op"], sizing.PASSIVE_LIBRARIES)
    with pytest.raises(sizing.SizingError):
        log.value("load")


def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT"):
        sizing.kit()


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(sizing.SizingError, match="ngspice"):
        sizing.kit()


# Chopping budget
class FakeStage:
    def __init__(self, capacitance, resistance=20e3, transconductance=-2e-3):
        self.capacitance, self.resistance, self.transconductance = capacitance, resistance, transconductance
        self.follower_gain, self.reference = 0.95, 0.5

    rate = sizing.Stage2.rate
    leak_time = sizing.Stage2.leak_time


class FakeResult:
    def __init__(self, stage):
        self.stage2 = stage


def test_shared_fraction_either_side_of_the_hold_capacitance():
    # just above the outputs' own capacitance X takes a sliver, below it nothing
    above = FakeStage((sizing.HOLD_SIDE_CAPACITANCE + 2e-15) / 2)
    below = FakeStage((sizing.HOLD_SIDE_CAPACITANCE - 2e-15) / 2)
    assert sizing.shared_fraction(above) == pytest.approx(2e-15 / (sizing.HOLD_SIDE_CAPACITANCE + 2e-15))
    assert sizing.shared_fraction(below) == 0.0


def test_chopping_budget_follows_the_leak():
    tight, leaky = FakeResult(FakeStage(100e-15, 200e3)), FakeResult(FakeStage(100e-15, 20e3))
    first, second = sizing.chopping_budget(tight), sizing.chopping_budget(leaky)
    name = "leak of window 1 during window 2"

    # ten times the resistance leaves a tenth of the leak, and every term is positive
    assert first[name] == pytest.approx(second[name] / 10, rel=1e-9)
    assert all(value > 0 for value in first.values())
    assert first["offset of one window, for scale"] == second["offset of one window, for scale"]
