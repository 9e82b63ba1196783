"""PSRR attribution: groups, patched draws, results and shares"""

import math
import os

import pytest

from tools import load_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


attribution = load_script("designs/correlator/study/psrr_attribution.py", "psrr_attribution")
Error = attribution.AttributionError

GOOD_AC = " frequency         ix_re             ix_im            \n" \
          " 1.0000000000e+08 -1.0583549738e-05  6.2435865402e-06 \n"

KIT_LINES = """            Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
              + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
              + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
"""


def ac_file(tmp_path, text):
    path = tmp_path / "psrr_ac.txt"
    path.write_text(text)
    return str(path)


# Group map
def test_every_correlator_instance_falls_in_one_group():
    circuit = attribution.correlator_circuit.correlator()
    drawn = attribution.drawn_instances(circuit)
    members = attribution.assign(drawn)
    placed = [name for names in members.values() for name in names]
    assert sorted(placed) == sorted(drawn)
    assert all(members.values())
    assert "QS2P_1" in members["stage 2 pair"] and "AQ1_1" in members["stage 1 HBTs"]
    assert "PGATE_D1" in members["reference"] and "MTAIL_40" in members["reference"]


def test_an_instance_in_no_group_fails():
    with pytest.raises(Error, match="MAZP, QNEW"):
        attribution.assign(["QS2P", "MAZP", "QNEW"])


def test_an_instance_in_two_groups_fails():
    groups = [("pair", [r"QS2[PN]"]), ("every HBT", [r"Q\w+"])]
    with pytest.raises(Error, match="QS2P falls in 2 groups: pair, every HBT"):
        attribution.assign(["QS2P"], groups)
    assert attribution.assign(["QB2"], groups) == {"pair": [], "every HBT": ["QB2"]}


@pytest.mark.parametrize("name", ["MSHH3P", "MDH3N", "CH3P", "MINTD", "MRXP", "MB2EQP"])
def test_new_switches_fall_in_switches_and_logic(name):
    assert attribution.group_of(name) == "switches and logic"


# Patched kit draws
def test_the_patch_always_draws_and_drops_the_value_when_mm_ok_is_zero():
    patched, count = attribution.patch_text(KIT_LINES)
    assert count == 3
    assert "w='(agauss(w, sg13g2_lv_nmos_dw_mm, 1)*(mm_ok != 1 ? 0 : 1) + (w)*(mm_ok != 1 ? 1 : 0))'" in patched
    assert "(agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)*(mm_ok != 1 ? 0 : 1)" in patched
    assert "nsmm_rsh='(gauss(1, 1, 1)*(mm_ok != 1 ? 0 : 1) + (1)*(mm_ok != 1 ? 1 : 0))'" in patched


def test_a_draw_in_an_unknown_form_fails():
    with pytest.raises(Error, match="does not know"):
        attribution.patch_text("+ w='agauss(max(w, 1e-6), 1e-9, (mm_ok != 1 ? 0 : 1))'\n")


def test_the_netlist_zeroes_only_instances_outside_the_group():
    circuit = attribution.correlator_circuit.correlator()
    lines = attribution.netlist(circuit, {"QS2P_1"}).split("\n")
    assert next(line for line in lines if line.startswith("XQS2P_1 ")).endswith("Nx=1")
    assert next(line for line in lines if line.startswith("XQS2P_2 ")).endswith("Nx=1 mm_ok=0")
    assert "mm_ok" not in attribution.netlist(circuit, None)


def test_the_draws_are_printed_before_endc():
    before, after = attribution.bench_body("* title\nV1 a 0 1\n.control\nac lin 1 1 1\n.endc\n.end\n")
    keys = [("QS2P", "q.xdut.xqs2p.qnpn13g2[area]", "area")]
    text = attribution.deck("t", "/models", 3, 2.5, 27, (before, after), keys)
    assert text.index("print @q.xdut.xqs2p.qnpn13g2[area]") < text.index(".endc")
    assert ".option seed=3" in text and text.endswith(".endc\n.end\n")
    with pytest.raises(Error, match="exactly one .endc"):
        attribution.bench_body("* title\n.control\n.endc\n.control\n.endc\n")


# Drawn values
KEYS = [("QS2P", "q.xdut.xqs2p.qnpn13g2[area]", "area"), ("QS2N", "q.xdut.xqs2n.qnpn13g2[area]", "area")]
FULL = {"q.xdut.xqs2p.qnpn13g2[area]": "1.1668412900e+00", "q.xdut.xqs2n.qnpn13g2[area]": "1.0994156207e+00"}
NOMINAL = {"q.xdut.xqs2p.qnpn13g2[area]": "1.0000000000e+00", "q.xdut.xqs2n.qnpn13g2[area]": "1.0000000000e+00"}


def test_a_group_run_keeps_its_draws_and_nominal_values_elsewhere():
    run = {"q.xdut.xqs2p.qnpn13g2[area]": "1.1668412900e+00", "q.xdut.xqs2n.qnpn13g2[area]": "1.0000000000e+00"}
    attribution.check_draws(KEYS, FULL, NOMINAL, run, {"QS2P"}, "pair")
    with pytest.raises(Error, match="QS2N area is 1.0000000000e\\+00, not its all-on draw"):
        attribution.check_draws(KEYS, FULL, NOMINAL, run, {"QS2P", "QS2N"}, "pair")
    with pytest.raises(Error, match="QS2P area is 1.1668412900e\\+00, not its nominal value"):
        attribution.check_draws(KEYS, FULL, NOMINAL, run, set(), "none")


def test_printed_draws_are_read_and_a_missing_or_garbled_one_fails():
    log = "@q.xdut.xqs2p.qnpn13g2[area] = 1.1668412900e+00\n@q.xdut.xqs2n.qnpn13g2[area] = 1.0994156207e+00\n"
    assert attribution.read_draws(log, KEYS, "run") == FULL
    with pytest.raises(Error, match="printed no q.xdut.xqs2n"):
        attribution.read_draws(log.split("\n")[0], KEYS, "run")
    with pytest.raises(Error, match="not a number"):
        attribution.read_draws(log.replace("1.0994156207e+00", "1.09941x"), KEYS, "run")
    with pytest.raises(Error, match="twice"):
        attribution.read_draws(log + log, KEYS, "run")


# AC result
def test_the_ac_result_is_read(tmp_path):
    assert attribution.read_current(ac_file(tmp_path, GOOD_AC)) == complex(-1.0583549738e-05, 6.2435865402e-06)
    assert attribution.read_current(ac_file(tmp_path, GOOD_AC.replace("1.0000000000e+08", "1.0090000000e+08")))


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns"),
    (GOOD_AC.replace("ix_im", "ix_imag"), "does not start with the columns"),
    (GOOD_AC.split("\n")[0] + "\n", "exactly one row"),
    (GOOD_AC + GOOD_AC.split("\n")[1] + "\n", "exactly one row"),
    (GOOD_AC.replace(" 6.2435865402e-06", ""), "exactly one row"),
    (GOOD_AC.replace("6.2435865402e-06", "6.24358x"), "not a number"),
    (GOOD_AC.replace("6.2435865402e-06", "nan"), "not finite"),
    (GOOD_AC.replace("1.0000000000e+08", "1.0110000000e+08"), "not 1e\\+08 Hz"),
])
def test_a_garbled_ac_result_fails(tmp_path, text, message):
    with pytest.raises(Error, match=message):
        attribution.read_current(ac_file(tmp_path, text))


def test_a_missing_ac_result_fails(tmp_path):
    with pytest.raises(Error, match="is missing"):
        attribution.read_current(str(tmp_path / "psrr_ac.txt"))


# Share table
def samples(big, small):
    """Two samples of 1 uA and 3 uA (sample 1) and 2 uA and 6 uA (sample 2), in the phase of all-on."""
    return {1: {"all on": 4e-6, "none": 0j, big: 3e-6, small: 1e-6},
            2: {"all on": 8e-6, "none": 0j, big: 6e-6, small: 2e-6}}


@pytest.mark.parametrize("labels", [["big", "small"], ["small", "big"]])
def test_the_larger_group_is_reported_larger_in_either_order(labels):
    rows, errors, notes = attribution.attribute(samples("big", "small"), labels)
    groups = {row["group"]: row for row in rows}
    assert [row["group"] for row in rows[2:4]] == ["big", "small"]
    assert groups["big"]["median_share"] == pytest.approx(0.75)
    assert groups["small"]["median_share"] == pytest.approx(0.25)
    assert groups["big"]["worst_ua"] == pytest.approx(6) and groups["big"]["worst_seed"] == 2
    assert groups["sum of group changes"]["median_share"] == pytest.approx(1)
    assert max(errors.values()) == pytest.approx(0, abs=1e-12) and not notes


def test_shares_are_taken_from_the_change_over_the_run_without_mismatch():
    currents = {1: {"all on": 5e-6, "none": 1e-6, "a": 4e-6, "b": 2e-6}}
    rows, errors, _ = attribution.attribute(currents, ["b", "a"])
    groups = {row["group"]: row for row in rows}
    assert groups["a"]["median_share"] == pytest.approx(0.75) and groups["a"]["median_ua"] == pytest.approx(4)
    assert groups["b"]["median_share"] == pytest.approx(0.25)
    assert math.isnan(groups["none"]["median_share"]) and errors[1] == pytest.approx(0, abs=1e-12)


def test_the_worst_sample_is_found_in_either_sample_order():
    currents = samples("big", "small")
    swapped = {1: currents[2], 2: currents[1]}
    rows, _, _ = attribution.attribute(swapped, ["big", "small"])
    assert next(row for row in rows if row["group"] == "big")["worst_seed"] == 1


def test_the_phasor_sum_shows_groups_that_do_not_add():
    currents = {1: {"all on": 4e-6, "none": 0j, "a": 3e-6, "b": 1j * 1e-6}}
    rows, errors, _ = attribution.attribute(currents, ["a", "b"])
    assert errors[1] == pytest.approx(abs(3e-6 + 1j * 1e-6 - 4e-6) / 4e-6)
    assert next(row for row in rows if row["group"] == "sum of group changes")["median_share"] == pytest.approx(1)


def test_a_sample_with_no_current_reports_no_share():
    currents = samples("big", "small")
    currents[3] = {"all on": 0j, "none": 0j, "big": 0j, "small": 0j}
    rows, errors, notes = attribution.attribute(currents, ["big", "small"])
    assert notes == ["sample 3: all-on change 0 uA per volt, so it has no share"]
    assert 3 not in errors
    assert next(row for row in rows if row["group"] == "big")["median_share"] == pytest.approx(0.75)

    # every sample without a share
    rows, errors, notes = attribution.attribute({3: currents[3]}, ["big", "small"])
    assert len(notes) == 1 and not errors
    assert all(math.isnan(row["median_share"]) for row in rows)
    line = next(line for line in attribution.table(rows).split("\n") if line.startswith("| big"))
    assert [cell.strip() for cell in line.split("|")[5:7]] == ["-", "-"]


@pytest.mark.parametrize("total, shared", [(0.9e-15, False), (1.1e-15, True)])
def test_the_zero_current_floor(total, shared):
    currents = {1: {"all on": total, "none": 0j, "a": total}}
    _, errors, notes = attribution.attribute(currents, ["a"])
    assert (1 in errors) == shared and bool(notes) != shared


def test_a_missing_run_fails():
    currents = samples("big", "small")
    del currents[2]["small"]
    with pytest.raises(Error, match="sample 2 has no run small"):
        attribution.attribute(currents, ["big", "small"])


def test_the_psrr_deck_writes_both_ac_results():
    with open(attribution.DECK) as handle:
        before, _ = attribution.bench_body(handle.read())
    written = [line.split()[1] for line in before if line.startswith("wrdata")]
    assert written == [name for name, _ in attribution.ANALYSES]
