import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "stage"))
import keeper_sweep as sweep  # noqa: E402

TYP, FAST = sweep.CORNERS[0], sweep.CORNERS[2]
ENERGY = {"energy_fj": 36.0, "idle_energy_fj": 4.0, "energy_50mhz_fj": 44.0, "idle_energy_50mhz_fj": 4.4}


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "WORK", tmp_path)
    return tmp_path


def run_folder(work, point, bench, corner):
    folder = work / point / "tree" / "build" / "signoff" / f"first.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


# POINTS

@pytest.mark.parametrize("point, sizes", [
    ("n300_p130", (300, 130, False)),
    ("n1000_p1200_full", (1000, 1200, True)),
    ("landed", None),
])
def test_point_names(point, sizes):
    assert sweep.lengths(point) == sizes


@pytest.mark.parametrize("point", ["n300", "n300_p130_half", "p130_n300", "n0.3_p0.13", "nokit"])
def test_other_point_names_fail(point):
    with pytest.raises(sweep.SweepError, match="a point reads"):
        sweep.lengths(point)


# FIGURES

def test_figures_of_deck_and_post(work):
    folder = run_folder(work, "n300_p130", "hold_bufn", TYP)
    (folder / "run.log").write_text("Note: no compatibility mode selected\nmeas_bufn_pct = 99.6\n")
    (folder / "post.log").write_text("pct = 99.61\npct_50mhz = 99.8\n")
    assert sweep.collect("n300_p130", "hold_bufn", TYP) == {"meas_bufn_pct": 99.6, "pct": 99.61, "pct_50mhz": 99.8}


def test_garbled_figure_fails(work):
    folder = run_folder(work, "n300_p130", "stage_trap", TYP)
    (folder / "post.log").write_text("energy_fj = 36.4x\n")
    with pytest.raises(sweep.SweepError, match="can't read 'energy_fj = 36.4x'"):
        sweep.collect("n300_p130", "stage_trap", TYP)


def test_run_without_log_fails(work):
    run_folder(work, "n300_p130", "stage_trap", TYP)
    with pytest.raises(sweep.SweepError, match="left no log"):
        sweep.collect("n300_p130", "stage_trap", TYP)


def test_log_without_figure_fails(work):
    folder = run_folder(work, "n300_p130", "stage_trap", TYP)
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(sweep.SweepError, match="printed no figure"):
        sweep.collect("n300_p130", "stage_trap", TYP)


# COUNTER MIX AND TABLE

def test_mix_weighs_one_toggling_stage_in_four():
    assert sweep.mix(36.0, 4.0) == pytest.approx(0.25 * 36.0 + 0.75 * 4.0, abs=0)
    assert sweep.mix(4.0, 36.0) == pytest.approx(0.25 * 4.0 + 0.75 * 36.0, abs=0)


def test_row_of_a_measured_point():
    results = {"figures": {f"stage_trap/{TYP}": ENERGY, f"hold_bufn/{TYP}": {"pct": 99.61}}}
    cells = sweep.row("n300_p130", results, TYP)
    assert cells[0] == "36.00, 4.00, 44.00, 4.40; mix 12.00, 14.30"
    assert cells[1:] == ["not run", "99.61", "not run"]


def test_row_without_an_energy_figure_fails():
    figures = dict(ENERGY)
    del figures["idle_energy_50mhz_fj"]
    with pytest.raises(sweep.SweepError, match="stage_trap at typ_1p20V_25C printed no idle_energy_50mhz_fj"):
        sweep.row("n300_p130", {"figures": {f"stage_trap/{TYP}": figures}}, TYP)


# RACE AND CHAIN

def race_run(verdict, high, low, held_high=99.9, held_low=0.1):
    return {"verdict": verdict, "figures": {"out_high_min_pct": high, "out_low_max_pct": low,
                                            "held_high_min_pct": held_high, "held_low_max_pct": held_low}}


@pytest.mark.parametrize("reverse", [False, True])
def test_race_takes_the_lowest_high_and_the_highest_low_in_either_order(reverse):
    runs = [race_run("PASS", 99.8, 0.1, 99.5, 0.4), race_run("PASS", 97.6, 0.8, 99.7, 0.2),
            race_run("PASS", 99.0, 0.3, 98.1, 0.6)]
    summary = sweep.race_summary(runs[::-1] if reverse else runs)
    assert summary == {"verdict": "PASS", "out_high_min_pct": 97.6, "out_low_max_pct": 0.8,
                       "held_high_min_pct": 98.1, "held_low_max_pct": 0.6}


def test_race_with_one_failing_deck_fails():
    assert sweep.race_summary([race_run("PASS", 99.8, 0.1), race_run("FAIL", 70.0, 0.1),
                               race_run("PASS", 99.8, 0.1)])["verdict"] == "FAIL"


def test_race_with_a_deck_missing_or_a_figure_missing_fails():
    with pytest.raises(sweep.SweepError, match="2 race runs for 3 decks"):
        sweep.race_summary([race_run("PASS", 99.8, 0.1)] * 2)
    with pytest.raises(sweep.SweepError, match="lacks 'out_low_max_pct'"):
        sweep.race_summary([race_run("PASS", 99.8, 0.1)] * 2 + [{"verdict": "PASS", "figures": {"out_high_min_pct": 99.0}}])
    with pytest.raises(sweep.SweepError, match="lacks 'held_high_min_pct'"):
        sweep.race_summary([race_run("PASS", 99.8, 0.1)] * 2 + [
            {"verdict": "PASS", "figures": {"out_high_min_pct": 99.0, "out_low_max_pct": 0.1}}])


@pytest.mark.parametrize("listing, yields", [
    ("bench chain_ff, fast_1p32V_m40C: yield 50 of 50 (1.000)\n", (50, 50)),
    ("bench chain_ff, fast_1p32V_m40C: yield 37 of 50 (0.740)\n  seed  ok\n", (37, 50)),
    ("bench chain_ff, fast_1p32V_m40C_cwire_2f: yield 42 of 50 (0.840)\n", (42, 50)),
])
def test_chain_yield(listing, yields):
    assert sweep.chain_yield(listing) == yields


@pytest.mark.parametrize("listing", [
    "bench chain_ff, fast_1p32V_m40C: yield 49 of 49 (1.000)\n",
    "bench chain_ff, fast_1p32V_m40C: yield 51 of 50 (1.020)\n",
    "bench chain_ff, typ_1p20V_25C: yield 50 of 50 (1.000)\n",
    "bench chain_ff, fast_1p32V_m40C_cwire: yield 50 of 50 (1.000)\n",
    "",
])
def test_chain_yield_of_another_run_or_garbled_fails(listing):
    with pytest.raises(sweep.SweepError):
        sweep.chain_yield(listing)


# DRAWN CHECKS

def signoff_printing(text):
    def run(tree, arguments, log):
        log.parent.mkdir(parents=True, exist_ok=True)
        return sweep.subprocess.CompletedProcess(arguments, 0, text, "")
    return run


def test_drawn_reads_every_verdict(work, monkeypatch):
    monkeypatch.setattr(sweep, "run_signoff", signoff_printing(
        "PASS  lef          15 of 15 items passed, 0 s\nPASS  lvs          10 of 10 items passed, 2 s\n"
        "FAIL  drc          4 of 5 items passed, 15 s\nPASS  abutment     1 of 1 items passed, 28 s\n"))
    assert sweep.drawn("n300_p130") == {"lef": "PASS", "lvs": "PASS", "drc": "FAIL", "abutment": "PASS"}


def test_drawn_with_a_verdict_missing_fails(work, monkeypatch):
    monkeypatch.setattr(sweep, "run_signoff", signoff_printing("PASS  lef          15 of 15 items passed, 0 s\n"))
    with pytest.raises(sweep.SweepError, match=r"printed verdicts for \['lef'\] only"):
        sweep.drawn("n300_p130")


def test_chain_saves_the_yield_under_its_load(work, monkeypatch):
    monkeypatch.setattr(sweep, "run_signoff", signoff_printing(""))
    listing = "bench chain_ff, fast_1p32V_m40C_cwire_2f: yield 42 of 50 (0.840)\n"
    monkeypatch.setattr(sweep.subprocess, "run",
                        lambda arguments, **options: sweep.subprocess.CompletedProcess(arguments, 0, listing, ""))
    (work / "n300_p130" / "tree").mkdir(parents=True)
    assert sweep.chain("n300_p130", "2f")["passed"] == 42
    assert sweep.load("n300_p130")["chain"]["2f"]["samples"] == 50
