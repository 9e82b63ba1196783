"""Sizing relations against the kit's models"""

import csv
import functools
import hashlib
import json
import math
import os
import re
import shutil

import numpy as np
import pytest

from designs.correlator import sizing
from designs.correlator.benches import readings
from designs.correlator.circuit import multiplier_core
from gusset import measure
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
    ("fast_hot_low", "quad at rest"): "about 165 GHz at 0.26 mA (hbt_bcs, 125 C, 2.375 V); the rule needs about 0.48 mA",
    ("fast_hot_low", "RF"): "about 163 GHz at 0.26 mA (hbt_bcs, 125 C, 2.375 V); the rule needs about 0.48 mA",
    ("passives_slow_mos_fast", "quad at rest"): "about 212 GHz at 0.27 mA (hbt_bcs, 27 C); the rule needs more current",
    ("passives_slow_mos_fast", "RF"): "about 213 GHz at 0.27 mA (hbt_bcs, 27 C); the rule needs more current",
    ("passives_fast_mos_slow", "quad at rest"): "about 146 GHz at 0.23 mA (hbt_wcs, 27 C); the rule needs more current",
    ("passives_fast_mos_slow", "quad on"): "about 203 GHz at 0.47 mA (hbt_wcs, 27 C); the rule needs more current",
    ("passives_fast_mos_slow", "RF"): "about 145 GHz at 0.24 mA (hbt_wcs, 27 C); the rule needs more current",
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


# Schematic run figures
# The bench tests hold the sizing relations against the schematic, which make test simulates at tt
# beside the sign-off run of the extracted netlist. CORRELATOR_SCHEMATIC_RUN can point them at
# another run folder.
SIGNOFF_RUN = os.environ.get("CORRELATOR_SCHEMATIC_RUN",
                             os.path.join(ROOT, "build", "signoff", "correlator_schematic"))
MAKE_RUN = "make schematic-benches (signoff sim signoff/correlator.toml gain pulse --schematic)"
BENCH_LOGS = ("run.log", "post.log")


class RunError(RuntimeError):
    pass


def printed(path, figure):
    """Every value that one log prints as 'figure = value'."""
    if not os.path.isfile(path):
        return []
    with open(path, errors="replace") as handle:
        text = handle.read()
    return re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)


def run_figure(bench, figure, corner="tt", run=SIGNOFF_RUN):
    """One figure that a bench printed at one corner in a schematic run of the correlator."""
    shown = os.path.relpath(run, ROOT) if run.startswith(ROOT + os.sep) else run

    # check that the run simulated the correlator's schematic
    values = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(values):
        raise RunError(f"{shown} holds no spec/values.csv; run {MAKE_RUN} first")
    with open(values, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(key not in rows[0] for key in ("row", "netlist")):
        raise RunError(f"{shown}/spec/values.csv is garbled; run {MAKE_RUN} again")
    netlists = {row["netlist"] for row in rows}
    if netlists != {"schematic"}:
        raise RunError(f"{shown} is a run on the {', '.join(sorted(netlists))} netlist, not the schematic; "
                       f"run {MAKE_RUN} first")
    if "conv_gain_25g" not in {row["row"] for row in rows}:
        raise RunError(f"{shown} is no run of the correlator; run {MAKE_RUN} first")

    # find the figure in the bench's logs at the corner
    folder = os.path.join(run, "spec", bench)
    found = [value for log in BENCH_LOGS for value in printed(os.path.join(folder, corner, log), figure)]
    if not found:
        others = sorted(entry for entry in (os.listdir(folder) if os.path.isdir(folder) else [])
                        if any(printed(os.path.join(folder, entry, log), figure) for log in BENCH_LOGS))
        where = f" (only at {', '.join(others)})" if others else ""
        raise RunError(f"{shown} holds no {figure} of bench {bench} at {corner}{where}; run {MAKE_RUN} first")
    if len(found) > 1:
        raise RunError(f"bench {bench} printed {figure} {len(found)} times at {corner} in {shown}")
    try:
        value = measure.number(found[0], figure)
    except measure.MeasureError as error:
        raise RunError(f"{error}, bench {bench} at {corner} in {shown}") from None
    print(f"{figure} = {value:g} from bench {bench} at {corner} in {shown}")
    return value


def fake_run(folder, netlist="schematic", figures=None):
    """A run folder with its values.csv and the post.log of each (corner, text) of figures."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nconv_gain_25g,tt,15.2,dB,{netlist}\n")
    for corner, text in (figures or {}).items():
        logs = folder / "spec" / "pulse" / corner
        logs.mkdir(parents=True)
        (logs / "post.log").write_text(text)
    return str(folder)


POST_LOG = "pulse_mv = 9.51\nwindow_pulse_mv = 4.7523\nwindow_self_mv = 0.012\n"


def test_run_figure_reads_the_corner(tmp_path):
    run = fake_run(tmp_path / "run", figures={"tt": POST_LOG, "slow": POST_LOG.replace("4.7523", "3.9")})
    assert run_figure("pulse", "window_pulse_mv", run=run) == pytest.approx(4.7523)
    assert run_figure("pulse", "window_pulse_mv", corner="slow", run=run) == pytest.approx(3.9)


@pytest.mark.parametrize("case, message", [
    ("no run", "holds no spec/values.csv"),
    ("no values", "holds no spec/values.csv"),
    ("garbled values", "garbled"),
    ("extracted run", "not the schematic"),
    ("other cell", "no run of the correlator"),
    ("no figure", "holds no window_pulse_mv"),
    ("other corner only", r"only at slow, tt_sample_1"),
    ("garbled figure", "not a number"),
    ("non-finite figure", "not finite"),
    ("printed twice", "2 times"),
])
def test_run_figure_refuses(tmp_path, case, message):
    folder = tmp_path / "run"
    if case == "no run":
        run = str(folder)
    elif case == "no values":
        run = fake_run(folder, figures={"tt": POST_LOG})
        (folder / "spec" / "values.csv").unlink()
    elif case == "garbled values":
        run = fake_run(folder, figures={"tt": POST_LOG})
        (folder / "spec" / "values.csv").write_text("conv_gain_25g;tt;15.2\n")
    elif case == "extracted run":
        run = fake_run(folder, netlist="layout", figures={"tt": POST_LOG})
    elif case == "other cell":
        run = fake_run(folder, figures={"tt": POST_LOG})
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npair_offset,tt,62,uV,schematic\n")
    elif case == "no figure":
        run = fake_run(folder, figures={"tt": POST_LOG.replace("window_pulse_mv", "window_pulse")})
    elif case == "other corner only":
        run = fake_run(folder, figures={"slow": POST_LOG, "tt_sample_1": POST_LOG})
    elif case == "garbled figure":
        run = fake_run(folder, figures={"tt": POST_LOG.replace("4.7523", "4.75.23")})
    elif case == "non-finite figure":
        run = fake_run(folder, figures={"tt": POST_LOG.replace("4.7523", "nan")})
    else:
        run = fake_run(folder, figures={"tt": POST_LOG + "window_pulse_mv = 4.7523\n"})
    with pytest.raises(RunError, match=message) as error:
        run_figure("pulse", "window_pulse_mv", run=run)
    if case not in ("garbled figure", "non-finite figure", "printed twice"):
        assert "make schematic-benches" in str(error.value)


# Conversion gain
def test_conversion_gain_against_the_bench():
    typical = derivation("tt")
    formula = sizing.decibels(typical.gain)
    bench = run_figure("gain", "gain_25g_db")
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


def test_pulse_hold_against_the_bench():
    typical = derivation("tt")
    formula = typical.pulse_hold * 1e3
    bench = run_figure("pulse", "window_pulse_mv")
    print(f"held pulse of one window at tt: bench {bench:.2f} mV, V_hold relation {formula:.2f} mV")

    # The relation leaves out the pin attenuation and what the coupling network takes at GHz,
    # so the bench sits below it; a factor of 2 either way fails.
    assert 0.65 * formula <= bench <= 1.1 * formula


def test_shared_output_against_charge_sharing():
    # Two pairs of C_h charged to V1 and V2 and a dumped 50 fF pin load give
    # C_h (V1 + V2) / (2 C_h + C_L); a swapped pair gives V1 - V2 and a lost pair half the value.
    first = run_figure("pulse", "window_pulse_mv")
    second = run_figure("pulse", "second_pulse_mv")
    output = run_figure("pulse", "pulse_mv")
    hand = readings.shared(first, second, sizing.HOLD_CAPACITANCE, sizing.LOAD_BENCH_CAPACITANCE)
    print(f"shared output at tt: bench {output:.3f} mV, charge sharing {hand:.3f} mV "
          f"from pairs of {first:.3f} and {second:.3f} mV")

    # The junction and overlap capacitance of the window, share and dump switches adds about 15 fF to
    # each pair node and 25 fF to each output; with them the shared value falls by 6 to 11 %
    assert hand * 0.85 <= output <= hand * 1.05


# Passives
def test_time_constant_at_slow():
    slow = derivation("slow")
    assert slow.passives.time_constant <= sizing.TAU1_LIMIT


def test_load_at_tt():
    assert derivation("tt").passives.load == pytest.approx(sizing.LOAD_RESISTANCE, rel=0.02)


def test_hold_capacitance_at_tt():
    assert derivation("tt").passives.hold == pytest.approx(sizing.HOLD_CAPACITANCE, rel=0.02)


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


def test_schematic_is_the_committed_netlist():
    with open(os.path.join(ROOT, sizing.SCHEMATIC)) as handle:
        assert sizing.schematic() == {"correlator.spice": handle.read()}


@pytest.mark.parametrize("text", [None, "", "* correlator\n.subckt multiplier_core a b\n.ends\n"],
                         ids=["missing", "empty", "other_cell"])
def test_schematic_refuses(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "netlists").mkdir()
        (tmp_path / sizing.SCHEMATIC).write_text(text)
    monkeypatch.setattr(sizing, "ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="make update-netlists"):
        sizing.schematic()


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


def test_chopping_budget_scales_with_the_rate():
    slow, fast = FakeResult(FakeStage(100e-15, transconductance=-1e-3)), FakeResult(FakeStage(100e-15))
    first, second = sizing.chopping_budget(slow), sizing.chopping_budget(fast)

    # twice the transconductance doubles every term that the offset or the step drives, and every term is positive
    name = "offset of one window, for scale"
    assert second[name] == pytest.approx(2 * first[name], rel=1e-9)
    assert all(value > 0 for value in first.values())
    assert first["unequal injected charge"] == second["unequal injected charge"]


# Extraction of the load and hold cells
FIXTURE = os.path.join(ROOT, "tests", "cases", "primitives_run")
WIRING = sizing.Wiring(38.0, 9.67e-15, 6.34e-15)


def primitives_copy(tmp_path):
    """The trimmed primitives run, stamped with the digests of the committed load and hold schematics."""
    folder = tmp_path / "primitives"
    shutil.copytree(FIXTURE, folder)
    report = json.loads((folder / "report.json").read_text())
    for cell in (sizing.LOAD_CELL, sizing.HOLD_CELL):
        report["inputs"][f"netlists/{cell}.spice"] = hashlib.sha256(sizing.committed_netlist(cell)).hexdigest()
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def test_extracted_values_read_the_run(tmp_path):
    verdict, values, coupling = sizing.extracted_values(str(primitives_copy(tmp_path)))
    print(f"tt: {values['tt'][0]:.2f} ohm, {values['tt'][1] * 1e15:.2f} fF; A to B {coupling * 1e15:.3f} fF")
    assert verdict == "PASS"
    assert sorted(values) == sorted(LOCKED)
    assert values["tt"][0] == pytest.approx(437.17233961, rel=1e-9)
    assert values["tt"][1] == pytest.approx((114.56762 + 114.5683) / 2 * 1e-15, rel=1e-9)
    assert values["slow"][0] == pytest.approx(471.839627, rel=1e-9)
    assert coupling == pytest.approx(6.34036e-15, rel=1e-9)


def test_extraction_against_the_schematics(tmp_path):
    found = sizing.extraction(str(primitives_copy(tmp_path)), PREFIX)
    wiring = found.wiring
    print(f"added at tt: {wiring.load:.2f} ohm, {wiring.hold * 1e15:.2f} fF to VSS, "
          f"{wiring.coupling * 1e15:.2f} fF between A and B")

    # 437.17 ohm extracted against the 399.2 ohm of the schematic (Primitives page)
    assert wiring.load == pytest.approx(437.17 - 399.2, abs=0.1)

    # 114.57 fF extracted against 98.56 fF, less the 6.34 fF that B takes
    assert wiring.hold == pytest.approx((114.57 - 98.56 - 6.34) * 1e-15, abs=0.02e-15)
    assert [reading.corner.name for reading in found.readings] == LOCKED


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("case, message", [
    ("no run", "report.json"),
    ("no report", "report.json"),
    ("garbled report", "report.json is garbled"),
    ("report without inputs", "report.json is garbled"),
    ("other configuration", "not primitives"),
    ("other schematic", "another netlists/rppd_array.spice"),
    ("no log at a corner", "spec/rppd/slow/run.log"),
    ("missing figure", "no cmim_hold_b_ff; see .*spec/cmim/tt/run.log"),
    ("garbled figure", "not a number; see .*spec/rppd/tt/run.log"),
    ("figure twice", "2 times; see .*spec/rppd/fast/run.log"),
    ("negative figure", "not positive; see .*spec/cmim/fast_hot/run.log"),
    ("no netlist", "netlists/cmim_hold.spice"),
    ("cut netlist", "no whole cmim_hold"),
    ("garbled capacitor", "not a number; see .*netlists/cmim_hold.spice"),
])
def test_extracted_values_refuse(tmp_path, case, message):
    run = primitives_copy(tmp_path)
    tt_rppd, tt_cmim = run / "spec" / "rppd" / "tt" / "run.log", run / "spec" / "cmim" / "tt" / "run.log"
    netlist = run / "netlists" / "cmim_hold.spice"
    report = run / "report.json"
    if case == "no run":
        shutil.rmtree(run)
    elif case == "no report":
        report.unlink()
    elif case == "garbled report":
        report.write_text('{"name": "primitives", "verdict": ')
    elif case == "report without inputs":
        report.write_text('{"name": "primitives", "verdict": "PASS"}')
    elif case == "other configuration":
        replace_in(report, '"primitives"', '"correlator"')
    elif case == "other schematic":
        digest = hashlib.sha256(sizing.committed_netlist("rppd_array")).hexdigest()
        replace_in(report, digest, "0" * 64)
    elif case == "no log at a corner":
        (run / "spec" / "rppd" / "slow" / "run.log").unlink()
    elif case == "missing figure":
        replace_in(tt_cmim, "cmim_hold_b_ff", "cmim_hold_c_ff")
    elif case == "garbled figure":
        replace_in(tt_rppd, "rppd_array_ra = 4.3717233961e+02", "rppd_array_ra = 4.37.17233961e+02")
    elif case == "figure twice":
        fast = run / "spec" / "rppd" / "fast" / "run.log"
        fast.write_text(fast.read_text() + "rppd_array_ra = 405.29\n")
    elif case == "negative figure":
        replace_in(run / "spec" / "cmim" / "fast_hot" / "run.log", "b_ff = 1.05", "b_ff = -1.05")
    elif case == "no netlist":
        netlist.unlink()
    elif case == "cut netlist":
        replace_in(netlist, ".ends cmim_hold", "")
    else:
        replace_in(netlist, "6.34036e-15", "6.34O36e-15")
    with pytest.raises(sizing.SizingError, match=message) as error:
        sizing.extracted_values(str(run))
    print(f"{case}: {error.value}")


def test_primitives_run_follows_the_environment(monkeypatch):
    monkeypatch.delenv("PRIMITIVES_RUN", raising=False)
    assert sizing.primitives_run() == os.path.join(ROOT, "build", "signoff", "primitives")
    monkeypatch.setenv("PRIMITIVES_RUN", "build/signoff/other.primitives")
    assert sizing.primitives_run() == os.path.join(ROOT, "build", "signoff", "other.primitives")
    monkeypatch.setenv("PRIMITIVES_RUN", str(os.sep + os.path.join("elsewhere", "run")))
    assert sizing.primitives_run() == os.sep + os.path.join("elsewhere", "run")


def test_sizing_stops_without_the_primitives_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PRIMITIVES_RUN", str(tmp_path / "missing"))
    with pytest.raises(SystemExit, match="missing/report.json"):
        sizing.main()


def test_wiring_of_the_cells():
    typical = sizing.CellReading(sizing.corner("tt"), 399.2, 437.2, 98.56e-15, 114.57e-15)
    wiring = sizing.Extraction("run", "PASS", [typical], 6.34e-15).wiring
    assert wiring.load == pytest.approx(38.0, rel=1e-9)

    # 114.57 - 98.56 - 6.34 fF to VSS; a pair gains half of that in series plus the coupling, and a
    # node's differential share counts the coupling twice
    assert wiring.hold == pytest.approx(9.67e-15, rel=1e-9)
    assert wiring.pair == pytest.approx(9.67e-15 / 2 + 6.34e-15, rel=1e-9)
    assert wiring.node == pytest.approx(9.67e-15 + 2 * 6.34e-15, rel=1e-9)


def fake_derivation():
    """R_L 400 ohm, C_int 100 fF, C_h 97.3 fF, G_m,RF 30 mS, and a pair of 73 fF and 22 kohm."""
    unit = sizing.Unit(0.25e-3, 0.9, 0.82, 7.5e-3, 0.0, 180e9)
    passives = sizing.Passives(400.0, 100e-15, 2e-12, 3.6, 97.3e-15)
    stage = sizing.Stage2(0.95, -2.26e-3, 73e-15, 22e3, 0.5)
    return sizing.Derivation(sizing.corner("tt"), passives, None, unit, unit, {}, [], stage)


def test_extracted_stage_1():
    before = fake_derivation()
    after = sizing.extracted(before, WIRING)
    print(f"R_L {after.passives.load:.1f} ohm, gain {after.gain:.4f}, tau1 {after.passives.time_constant * 1e12:.2f} ps")

    # 400 + 38 ohm in series
    assert after.passives.load == pytest.approx(438.0, rel=1e-9)

    # (2/pi) 30 mS 438 ohm
    assert after.gain == pytest.approx(8.3652, rel=1e-4)

    # 2 x 438 ohm x 100 fF, C_int unchanged
    assert after.passives.time_constant == pytest.approx(87.6e-12, rel=1e-9)
    assert before.passives.time_constant == pytest.approx(80e-12, rel=1e-9)


def test_extracted_stage_2():
    from designs.correlator.benches import sequence

    before = fake_derivation()
    after = sizing.extracted(before, WIRING)
    settle = sequence.WINDOW_TRAIL + sequence.PULSE_LENGTH / 2
    print(f"pair {after.stage2.capacitance * 1e15:.3f} fF, leak {after.stage2.leak_time * 1e9:.4f} ns, "
          f"held {after.pulse_hold * 1e3:.3f} mV, shared {after.shared * 1e3:.3f} mV")

    # 73 fF + 9.67 / 2 + 6.34 fF across the pair, 22 kohm x 84.175 fF
    assert after.stage2.capacitance == pytest.approx(84.175e-15, rel=1e-9)
    assert after.stage2.leak_time == pytest.approx(1.85185e-9, rel=1e-5)

    # 438 ohm x Q x 2.26 mS / 84.175 fF, less the leak over the settling time
    assert after.charge == before.charge
    held = 438 * after.charge * 2.26e-3 / 84.175e-15 * math.exp(-settle / 1.85185e-9)
    assert after.pulse_hold == pytest.approx(held, rel=1e-5)

    # each node 97.3 + 9.67 + 2 x 6.34 = 119.65 fF, shared with the 50 fF pin load
    assert after.passives.hold == pytest.approx(119.65e-15, rel=1e-9)
    assert after.shared == pytest.approx(after.pulse_hold * 2 * 119.65 / (2 * 119.65 + 50), rel=1e-9)


@functools.cache
def primitive_cells():
    return sizing.extraction(prefix=PREFIX)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="about 103 ps: the 38 ohm of wiring on each load (Design review, DR29) lengthen tau1 "
                          "past the limit at slow, and the correlator's layout must take them from the loads")
def test_time_constant_at_slow_after_extraction():
    after = sizing.extracted(derivation("slow"), primitive_cells().wiring)
    print(f"tau1 at slow after extraction: {after.passives.time_constant * 1e12:.1f} ps, "
          f"from {primitive_cells().run}")
    assert after.passives.time_constant <= sizing.TAU1_LIMIT
