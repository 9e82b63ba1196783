"""Maximum step check"""

import math
import os
import shutil
import tomllib

import pytest

from tools import load_script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "step_check")
step_check = load_script("scripts/step_check.py", "step_check")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def verdict(name, fine, coarse):
    (row,) = step_check.compare({name: fine}, {name: coarse})
    return row[-1]


def in_both_orders(name, first, second):
    """The verdict of a pair, which must not depend on which value is the 0.5 ps one."""
    forward, backward = verdict(name, first, second), verdict(name, second, first)
    assert forward == backward
    return forward


def bench_runs(fine, coarse, faults=()):
    return {step_check.FINE: {"tt": fine}, step_check.COARSE: {"tt": coarse}, "faults": list(faults)}


# Held values
def test_held_value_just_inside_agrees_and_just_past_differs():
    assert in_both_orders("pulse_mv", 10.0, 10.049) == "yes"
    assert in_both_orders("pulse_mv", 10.0, 10.051) == "no"


def test_held_value_is_compared_signed():
    assert in_both_orders("self_mv", -0.02, 0.02) == "yes"
    assert in_both_orders("self_mv", -0.03, 0.03) == "no"


# Other kinds
@pytest.mark.parametrize("name, fine, inside, past", [
    ("gain_25g_db", 20.0, 20.099, 20.101),
    ("carry_over_pct", 5.0, 5.099, 5.101),
    ("hold_ratio", 1.0, 1.0099, 1.0101),
    ("idd_ma", 4.0, 4.0396, 4.0404),
    ("ripple_current_ua", 2.0, 2.0198, 2.0202),
    ("vce_max_v", 1.2, 1.2118, 1.2122),
])
def test_each_kind_just_inside_and_just_past(name, fine, inside, past):
    assert in_both_orders(name, fine, inside) == "yes"
    assert in_both_orders(name, fine, past) == "no"


def test_relative_tolerance_follows_the_smaller_magnitude():
    # 1 % of 1.0101 would admit this pair; 1 % of 1.0 does not
    assert in_both_orders("hold_ratio", 1.0, 1.0101) == "no"
    assert in_both_orders("hold_ratio", -1.0, 1.0) == "no"


# Failures
@pytest.mark.parametrize("fine, coarse", [({"idd_ma": 4.0, "vce_max_v": 1.2}, {"idd_ma": 4.0}),
                                          ({"idd_ma": 4.0}, {"idd_ma": 4.0, "vce_max_v": 1.2})])
def test_figure_missing_at_one_step_fails(fine, coarse):
    rows = step_check.compare(fine, coarse)
    assert [row[-1] for row in rows] == ["yes", "fail"]
    _, line, failed = step_check.judge("current", bench_runs(fine, coarse))
    assert failed and line.startswith("current: failed (vce_max_v: missing at")


def test_unknown_kind_fails():
    assert verdict("spur_count", 3.0, 3.0) == "fail"
    _, line, failed = step_check.judge("two_tone", bench_runs({"spur_count": 3.0}, {"spur_count": 3.0}))
    assert failed and "spur_count" in line


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_value_fails(value):
    assert in_both_orders("idd_ma", 4.0, value) == "fail"


def test_failed_run_fails_the_bench():
    runs = bench_runs({"held_mv": 1.0}, {"held_mv": 1.0}, ["hold tt at 1p: ngspice"])
    _, line, failed = step_check.judge("hold", runs)
    assert failed and line == "hold: failed (hold tt at 1p: ngspice)"


def test_point_at_one_step_only_fails():
    runs = bench_runs({"held_mv": 1.0}, {"held_mv": 1.0})
    runs[step_check.COARSE]["slow"] = {"held_mv": 1.0}
    _, line, failed = step_check.judge("hold", runs)
    assert failed and line == "hold: failed (slow ran at one step only)"


def test_bench_lines():
    fine, coarse = {"pulse_mv": 10.0, "self_mv": 0.0}, {"pulse_mv": 10.2, "self_mv": 0.1}
    assert step_check.judge("pulse", bench_runs(fine, fine))[1:] == ("pulse: agrees", False)
    assert step_check.judge("pulse", bench_runs(fine, coarse))[1:] == ("pulse: differs (2 figures)", False)
    assert step_check.judge("pulse", bench_runs(coarse, fine))[1:] == ("pulse: differs (2 figures)", False)


# Printed figures
def test_post_output_reads():
    assert step_check.read_figures(case("post.txt"), "post.txt")["lv_vmax_v"] == 1.26163


@pytest.mark.parametrize("text", ["", "\n  \n", "idd_ma = 4.4\nidd_ma = abc\n", "idd_ma 4.4\n",
                                  "idd_ma = 4.4\nTraceback (most recent call last):\n", "idd_ma = nan\n",
                                  "idd_ma = 4.4\nidd_ma = 4.5\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(step_check.StepError):
        step_check.read_figures(text, "post.log")


def test_summary_names_and_failed_summary():
    names, cut = step_check.summary_names(case("sim_output.txt"), "current tt")
    assert names == {"idd_op_ma", "idd_avg_ma", "idd_ma", "vce_max_v", "lv_vmax_v"} and not cut
    for text in ["current tt: ngspice: singular matrix; see run.log\n", "current tt: idd_ma=none\n",
                 "current tt: no line 'name = number' was printed\n", "current slow: idd_ma=4\n"]:
        with pytest.raises(step_check.StepError):
            step_check.summary_names(text, "current tt")


def test_summary_of_samples_reads():
    text = "mismatch tt mismatch: hold_ratio=0.91..0.97(sigma 0.03), pulse_mv=1.5..2.5(sigma 0.5), self_mv=0\n"
    assert step_check.summary_names(text, "mismatch tt mismatch") == ({"hold_ratio", "pulse_mv", "self_mv"}, False)
    with pytest.raises(step_check.StepError):
        step_check.summary_names("mismatch tt mismatch: 1 of 3 runs failed: ngspice: timestep too small\n",
                                 "mismatch tt mismatch")


def run_folder(tmp_path, output):
    job = step_check.Job("current", step_check.FINE, "signoff/correlator.toml", "tt", 0)
    job.out = str(tmp_path / "run")
    folder = tmp_path / "run" / "spec" / "current" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "post.txt"), folder / "post.log")
    job.output = output
    return job


def test_run_folder_matches_the_summary(tmp_path):
    job = run_folder(tmp_path, case("sim_output.txt"))
    assert job.read()["tt"]["idd_ma"] == 4.4149


def test_figure_printed_by_the_deck_alone_fails(tmp_path):
    job = run_folder(tmp_path, case("sim_output.txt").replace("lv_vmax_v=1.2616", "lv_vmax_v=1.2616, i_peak_ma=9"))
    with pytest.raises(step_check.StepError, match="i_peak_ma"):
        job.read()


def test_sample_folders_read(tmp_path):
    job = step_check.Job("current", step_check.COARSE, "build/step_check/correlator.toml", "tt", 3)
    job.out = str(tmp_path / "run")
    for index in range(1, 4):
        folder = tmp_path / "run" / "spec" / "current" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"idd_ma = {4 + index / 10}\n")
    job.output = "current tt mismatch: idd_ma=4.1..4.3(sigma 0.1)\n"
    assert {point: figures["idd_ma"] for point, figures in job.read().items()} == {
        "tt_sample_1": 4.1, "tt_sample_2": 4.2, "tt_sample_3": 4.3}


def test_missing_sample_folder_fails(tmp_path):
    job = run_folder(tmp_path, case("sim_output.txt"))
    job.samples = 3
    with pytest.raises(step_check.StepError, match="tt_sample_1"):
        job.read()


# Decks
def test_tran_lines_are_rewritten():
    text = step_check.coarse_deck(case("two_runs.sp"), "two_runs.sp")
    lines = text.splitlines()
    assert lines[0] == "* Step check case, two transients"
    assert lines[1].startswith("* Copied by scripts/step_check.py")
    assert "  tran 1p 5n 0 1p" in lines
    assert ".TRAN 1p 5.4000n 0 1p uic" in lines
    assert "0.5p" not in text.lower()


def test_deck_without_tran_line_is_left_out():
    assert step_check.coarse_deck(case("ac_only.sp"), "ac_only.sp") is None


@pytest.mark.parametrize("line", ["tran 0.5p 5n", "tran 1p 5n 0 1p", "tran 0.5p 5n 0 0.5p ; late",
                                  "tran 0.5p five 0 0.5p"])
def test_unreadable_tran_line_fails(line):
    with pytest.raises(step_check.StepError, match="does not read as"):
        step_check.coarse_deck(f"* title\n{line}\n.end\n", "deck.sp")


def test_short_tran_case_fails_the_copy(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'[[bench]]\nname = "short"\ndeck = "{os.path.join(CASES, "short_tran.sp")}"\n')
    with pytest.raises(step_check.StepError, match="line 7"):
        step_check.transient_benches(str(config), str(tmp_path))


# Scratch configuration
def test_scratch_configuration_changes_the_decks_only():
    config = step_check.read_toml(step_check.CONFIG)
    decks = {entry["name"]: f"build/step_check/{entry['name']}.sp" for entry in config["bench"]}
    text = step_check.scratch_config(step_check.CONFIG, decks, ["# scratch"])
    copied = tomllib.loads(text)
    assert [entry["deck"] for entry in copied["bench"]] == list(decks.values())
    for entry in copied["bench"]:
        entry["deck"] = next(other["deck"] for other in config["bench"] if other["name"] == entry["name"])
    assert copied == config


def test_scratch_configuration_keeps_awkward_values():
    table = {"include": ["a.toml"], "name": "x", "vars": {"quote": 'say "hi"\\', "tab": "a\tb"},
             "spec": [{"name": "r", "min": 0.1, "at": {"temp": [-40, 125]}, "stretch": True}]}
    assert tomllib.loads(step_check.toml_text(table, ["# scratch"])) == table


def test_sampled_benches_come_from_the_rows(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "p"\nfigure = "psrr.psrr_db"\nsamples = 30\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "h"\nfigure = "hold.hold_ratio"\nsamples = 30\n'
                                          '[[spec]]\nname = "c"\nfigure = "carry.carry_over_pct"\n')
    assert step_check.sampled_benches(str(tmp_path / "config.toml")) == {"hold", "psrr"}
