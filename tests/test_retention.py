import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "retention"))
import grid  # noqa: E402

CASES = ROOT / "tests" / "cases" / "retention"
DECK = ROOT / "benches" / "retention" / "ring.sp"
STUBS = CASES / "ring_stubs.spice"
KEPT = (CASES / "kept.txt").read_text()
LOST = (CASES / "lost.txt").read_text()
TYP = "typ_1p20V_25C"


def changed(text, name, value):
    changed_text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert count == 1
    return changed_text


def run(corner, level, stop_us, kept):
    return grid.Run(corner, level, stop_us, kept, 1.0, 1.0, 50.0)


# ONE RUN'S LOG

def test_kept_run():
    found = grid.judge(grid.figures(KEPT), TYP, 1.2)
    assert found == grid.Run(TYP, 0, 10, 1, 0.301473, 0.309716, 62.2991)


def test_lost_run():
    found = grid.judge(grid.figures(LOST), TYP, 1.2)
    assert (found.level, found.stop_us, found.kept, found.held_pct) == (1, 10000, 0, 3.16458)


def test_missing_figure_fails():
    with pytest.raises(grid.RetentionError, match="lacks vst_stop_ua"):
        grid.figures((CASES / "missing.txt").read_text())


def test_garbled_figure_fails():
    with pytest.raises(grid.RetentionError, match="vst_stop_ua = .* is not a number"):
        grid.figures((CASES / "garbled.txt").read_text())


@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_figure_that_is_no_finite_number_fails(value):
    with pytest.raises(grid.RetentionError, match="held_pct"):
        grid.figures(changed(KEPT, "held_pct", value))


def test_figure_printed_twice_fails():
    with pytest.raises(grid.RetentionError, match="kept is printed twice"):
        grid.figures(KEPT + "kept = 1\n")


def test_empty_log_fails():
    with pytest.raises(grid.RetentionError, match="lacks stop_level"):
        grid.figures("")


@pytest.mark.parametrize("name, value, reason", [
    ("finished", 0, "ended before the last cycle"),
    ("loaded", 0, "did not show the loaded state"),
    ("kept", 0.5, "kept = 0.5"),
    ("stop_level", 2, "stop_level = 2"),
])
def test_run_that_says_nothing_of_retention_fails(name, value, reason):
    with pytest.raises(grid.RetentionError, match=reason):
        grid.judge(grid.figures(changed(KEPT, name, value)), TYP, 1.2)


def test_run_at_another_corner_fails():
    with pytest.raises(grid.RetentionError, match="not the 1.08 V of slow"):
        grid.judge(grid.figures(KEPT), "slow", 1.08)


@pytest.mark.parametrize("step_ps, passes", [(25.00002, True), (25.00003, False)])
def test_run_step_just_either_side_of_its_limit(step_ps, passes):
    found = grid.figures(changed(KEPT, "run_step_max_ps", step_ps))
    if passes:
        grid.judge(found, TYP, 1.2)
    else:
        with pytest.raises(grid.RetentionError, match="a step of 25.00003 ps"):
            grid.judge(found, TYP, 1.2)


@pytest.mark.parametrize("gap_fs, passes", [(0.99, True), (1.01, False)])
def test_stop_end_just_either_side_of_its_window(gap_fs, passes):
    found = grid.figures(changed(KEPT, "stop_end_gap_fs", gap_fs))
    if passes:
        grid.judge(found, TYP, 1.2)
    else:
        with pytest.raises(grid.RetentionError, match="no time point within 1 fs"):
            grid.judge(found, TYP, 1.2)


# THE STUDY CONFIGURATION

def test_grid_of_the_study():
    config = tomllib.loads((ROOT / grid.CONFIG).read_text())
    corners, levels, times = grid.grid(config)
    assert corners == {TYP: 1.2, "slow_1p08V_125C": 1.08, "fast_1p32V_m40C": 1.32}
    assert levels == [0, 1]
    assert times == [10, 30, 100, 300, 1000, 3000, 10000]


@pytest.mark.parametrize("word, microseconds", [("10u", 10), ("1m", 1000), ("300n", 0.3), ("0.01", 1e4)])
def test_stop_times(word, microseconds):
    assert grid.stop_microseconds(word) == pytest.approx(microseconds)


@pytest.mark.parametrize("at, reason", [
    ({"stop_level": [0, 0], "stop_time": ["10u"]}, "stop_level takes 0 and 1"),
    ({"stop_level": [0], "stop_time": ["10u", "10u"]}, "repeats"),
    ({"stop_level": [0], "stop_time": ["10x"]}, "'10x' is not a number"),
    ({"stop_time": ["10u"]}, "must sweep stop_level and stop_time"),
])
def test_garbled_grid_fails(at, reason):
    config = {"corner": [{"name": TYP, "vdd": 1.2}], "spec": [{"name": grid.ROW, "at": at}]}
    with pytest.raises(grid.RetentionError, match=reason):
        grid.grid(config)


def test_corner_without_vdd_fails():
    config = {"corner": [{"name": TYP}], "spec": [{"name": grid.ROW, "at": {"stop_level": [0], "stop_time": ["1u"]}}]}
    with pytest.raises(grid.RetentionError, match="no name or VDD"):
        grid.grid(config)


# A CORNER'S SIM FOLDER

def sim_folder(tmp_path, logs):
    for name, text in logs.items():
        (tmp_path / "spec" / grid.BENCH / name).mkdir(parents=True)
        (tmp_path / "spec" / grid.BENCH / name / "run.log").write_text(text)
    return tmp_path


def collect(folder, corner, vdd, levels, times):
    runs, errors, stalled = grid.collect(folder, corner, vdd)
    assert stalled == []
    return runs, errors + grid.complete(runs, corner, levels, times)


def test_every_point_once(tmp_path):
    folder = sim_folder(tmp_path, {"a": KEPT, "b": changed(KEPT, "stop_level", 1)})
    runs, errors = collect(folder, TYP, 1.2, [0, 1], [10])
    assert errors == []
    assert sorted(run.level for run in runs) == [0, 1]


def test_missing_point_fails(tmp_path):
    runs, errors = collect(sim_folder(tmp_path, {"a": KEPT}), TYP, 1.2, [0, 1], [10])
    assert errors == [f"{TYP}: 0 runs with PC stopped high for 10 us, where one was expected"]


def test_point_twice_fails(tmp_path):
    runs, errors = collect(sim_folder(tmp_path, {"a": KEPT, "b": KEPT}), TYP, 1.2, [0], [10])
    assert f"{TYP}: 2 runs with PC stopped low for 10 us, where one was expected" in errors


def test_broken_run_is_named_and_not_counted(tmp_path):
    folder = sim_folder(tmp_path, {"a": (CASES / "garbled.txt").read_text()})
    runs, errors = collect(folder, TYP, 1.2, [0], [10])
    assert runs == []
    assert errors[0].startswith(str(folder / "spec" / grid.BENCH / "a" / "run.log")) and "is not a number" in errors[0]
    assert errors[1].endswith("0 runs with PC stopped low for 10 us, where one was expected")


def test_empty_folder_fails(tmp_path):
    runs, errors = collect(tmp_path, TYP, 1.2, [0], [10])
    assert runs == [] and len(errors) == 1


def test_stalled_run_is_listed_for_gear_and_not_counted(tmp_path):
    stalled = "ngspice\ndoAnalyses: TRAN:  Timestep too small; time = 4.1e-05, timestep = 7.5e-18: trouble with node \"y4\"\n"
    folder = sim_folder(tmp_path, {"typ_1p20V_25C_stop_level_0_stop_time_300u": stalled})
    runs, errors, points = grid.collect(folder, TYP, 1.2)
    assert (runs, errors, points) == ([], [], [(0, "300u")])
    assert grid.complete(runs, TYP, [0], [300]) == [f"{TYP}: 0 runs with PC stopped low for 300 us, where one was expected"]


def test_run_that_stalls_with_gear_too_fails(tmp_path):
    stalled = "doAnalyses: TRAN:  Timestep too small\n"
    folder = sim_folder(tmp_path, {"typ_1p20V_25C_stop_level_0_stop_time_300u": stalled})
    runs, errors, points = grid.collect(folder, TYP, 1.2, gear=True)
    assert runs == [] and points == [] and "the log lacks" in errors[0]


def test_gear_run_is_marked_in_the_table(tmp_path):
    folder = sim_folder(tmp_path, {"a": KEPT})
    runs, errors, points = grid.collect(folder, TYP, 1.2, gear=True)
    assert errors == [] and runs[0].gear
    assert "| yes (gear) |" in grid.table(runs, {TYP: 1.2})


# LONGEST STOP KEPT

@pytest.mark.parametrize("reverse", [False, True])
def test_longest_kept_and_shortest_lost_in_either_order(reverse):
    runs = [run(TYP, 0, 10, 1), run(TYP, 0, 30, 1), run(TYP, 0, 100, 0), run(TYP, 0, 300, 0)]
    assert grid.span(sorted(runs, key=lambda one: one.stop_us, reverse=reverse)) == (30, 100, False)


@pytest.mark.parametrize("reverse", [False, True])
def test_stop_kept_again_after_a_loss(reverse):
    runs = [run(TYP, 0, 10, 1), run(TYP, 0, 30, 0), run(TYP, 0, 100, 1)]
    assert grid.span(sorted(runs, key=lambda one: one.stop_us, reverse=reverse)) == (10, 30, True)


def test_every_stop_kept_and_every_stop_lost():
    assert grid.span([run(TYP, 0, 10, 1), run(TYP, 0, 30, 1)]) == (30, None, False)
    assert grid.span([run(TYP, 0, 30, 0), run(TYP, 0, 10, 0)]) == (None, 10, False)


# TABLE

def test_table_in_the_order_of_the_corners():
    corners = {TYP: 1.2, "slow": 1.08}
    runs = [run("slow", 1, 30, 0), run(TYP, 1, 10, 1), run("slow", 0, 10, 1), run(TYP, 0, 1000, 0),
            run(TYP, 0, 10, 1)]
    rows = [line for line in grid.table(runs, corners).splitlines() if line.startswith("| ") and "---" not in line]
    assert rows[1:6] == [
        f"| {TYP} | low | 10 us | yes | 1 | 1 | 50.0 |",
        f"| {TYP} | low | 1 ms | no | 1 | 1 | 50.0 |",
        f"| {TYP} | high | 10 us | yes | 1 | 1 | 50.0 |",
        "| slow | low | 10 us | yes | 1 | 1 | 50.0 |",
        "| slow | high | 30 us | no | 1 | 1 | 50.0 |",
    ]
    assert rows[7:] == [f"| {TYP} | low | 10 us | 1 ms |", f"| {TYP} | high | 10 us | - |",
                        "| slow | low | 10 us | - |", "| slow | high | - | 30 us |"]


def test_read_mode_exits_nonzero_on_a_missing_run(tmp_path, capsys):
    tree = tmp_path / "tree"
    (tree / "signoff" / "studies").mkdir(parents=True)
    (tree / grid.CONFIG).write_text(f'[[corner]]\nname = "{TYP}"\nvdd = 1.2\n[[spec]]\nname = "{grid.ROW}"\n'
                                    'at = {stop_level = [0, 1], stop_time = ["10u"]}\n')
    sim_folder(tree / "build" / "retention" / TYP, {"a": KEPT})
    assert grid.main([str(tree), "--read"]) == 1
    assert f"| {TYP} | low | 10 us | yes |" in capsys.readouterr().out
    sim_folder(tree / "build" / "retention" / TYP, {"b": changed(KEPT, "stop_level", 1)})
    assert grid.main([str(tree), "--read"]) == 0


def test_unknown_corner_fails(capsys):
    assert grid.main([str(ROOT), "--read", "--corners", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# THE DECK ON STAND-IN CELLS

def deck_figures(folder, **parameters):
    """ring.sp on the stand-in cells, with the parameters set last, as signoff sets a row's conditions."""
    lines = DECK.read_text().splitlines()
    assert lines[-1] == ".end"
    overrides = " ".join(f"{name}={value}" for name, value in parameters.items())
    text = "\n".join([lines[0], f".include {STUBS}", *lines[1:-1], f".param {overrides}", ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error|failed|too small", log, re.I | re.M), log
    return grid.figures(log)


def test_deck_keeps_a_ring_that_does_not_leak(tmp_path):
    found = deck_figures(tmp_path, stop_level=0, stop_time="10u", bufn_ua=1, bufp_ua=3)
    assert grid.judge(found, "stub", 1.2).kept == 1
    assert found["held_pct"] == pytest.approx(100, abs=1e-6)
    assert found["vst_stop_ua"] == pytest.approx(2)
    assert found["run_step_max_ps"] == pytest.approx(25)


@pytest.mark.parametrize("cell, level, kept", [("bufn", 0, 0), ("bufn", 1, 1), ("bufp", 0, 1), ("bufp", 1, 0)])
def test_deck_loses_the_state_only_where_cells_hold(tmp_path, cell, level, kept):
    # both held nodes of one cell type fall towards VSS in 1 us, so that type shows no bit after 10 us of hold
    leaks = {f"{cell}_leak": 1e6, f"{cell}_leak_n": 1e6}
    found = deck_figures(tmp_path, stop_level=level, stop_time="10u", toward=0, toward_n=0, **leaks)
    assert grid.judge(found, "stub", 1.2).kept == kept


@pytest.mark.parametrize("leak, kept", [(1.48e7, 1), (1.40e7, 0)])
def test_deck_reads_a_bit_just_either_side_of_half_vst(tmp_path, leak, kept):
    # held of x1 stores 1 and falls towards VSS on 1 pF, to 0.610 V (1.48e7 ohm) or 0.589 V (1.40e7 ohm) after
    # 10 us, and the stand-in's Y_N crosses half of VST where held does
    found = deck_figures(tmp_path, stop_level=0, stop_time="10u", bufn_leak=leak, toward=0)
    assert grid.judge(found, "stub", 1.2).kept == kept


@pytest.mark.parametrize("leak, leak_n", [(1e7, 2e7), (2e7, 1e7)])
def test_deck_takes_the_worst_held_node_of_either_side(tmp_path, leak, leak_n):
    # a node on 1 pF that leaks to mid-rail keeps 0.5 + 0.5 exp(-t / RC) of its swing after t
    found = deck_figures(tmp_path, stop_level=0, stop_time="10u", bufn_leak=leak, bufn_leak_n=leak_n)
    worst = 50 + 50 * math.exp(-10e-6 / (min(leak, leak_n) * 1e-12))
    assert found["held_pct"] == pytest.approx(worst, rel=1e-3)
    assert grid.judge(found, "stub", 1.2).kept == 1


@pytest.mark.parametrize("level, current_ua", [(0, 1), (1, 1.5)])
def test_deck_window_holds_only_the_stop(tmp_path, level, current_ua):
    # each cell draws 1 uA and 0.5 uA more at PC high, so the mean shows the level at which PC rests
    found = deck_figures(tmp_path, stop_level=level, stop_time="30u", bufn_ua=1, bufp_ua=1, clocked_ua=0.5)
    assert found["vst_stop_ua"] == pytest.approx(current_ua, rel=1e-6)
    assert found["vst_end_ua"] == pytest.approx(current_ua, rel=1e-6)


def test_deck_fails_a_ring_that_is_not_loaded(tmp_path):
    found = deck_figures(tmp_path, stop_level=0, stop_time="10u", gload=0)
    with pytest.raises(grid.RetentionError, match="loaded state"):
        grid.judge(found, "stub", 1.2)
