import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "mismatch"))
import failing_samples  # noqa: E402

SCRIPT = ROOT / "benches" / "mismatch" / "failing_samples.py"
CASES = ROOT / "tests" / "cases" / "failing_samples"


# The logs are committed as printed.txt, because the project ignores *.log, and become run.log in a copy.
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    shutil.copytree(CASES, folder, dirs_exist_ok=True)
    for printed in folder.rglob("printed.txt"):
        printed.rename(printed.with_name("run.log"))
    return folder
SAMPLE = "spec/chain_ff/fast_1p32V_m40C_sample_{}"


def run(folder, *options):
    return subprocess.run([sys.executable, SCRIPT, folder, *options], capture_output=True, text=True)


def copied(tmp_path, case):
    folder = shutil.copytree(CASES / case, tmp_path / case)
    for printed in folder.rglob("printed.txt"):
        printed.rename(printed.with_name("run.log"))
    return folder


# READABLE RUNS
def test_one_failing_sample_is_listed_with_its_figures(cases):
    done = run(cases / "one_failing", "--samples", "3", "--extra", "worst_stage,worst_bit")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "bench chain_ff, fast_1p32V_m40C: yield 2 of 3 (0.667)"
    assert lines[1].split() == ["seed", "ok", "worst_level_pct", "worst_stage", "worst_bit"]
    assert lines[2].split() == ["2", "0", "74.05", "2", "2"]
    assert lines[3].startswith("  ngspice analysis time: 6.6 s a sample, 19.8 s over 3 samples")
    assert len(lines) == 4


def test_no_failing_sample_gives_the_yield_alone(cases):
    done = run(cases / "none_failing")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "bench chain_ff, fast_1p32V_m40C: yield 2 of 2 (1.000)"
    assert "seed" not in done.stdout


def test_bench_folder_and_run_folder_read_alike(cases):
    text, complete = failing_samples.report(cases / "one_failing" / "spec" / "chain_ff", "worst_level_pct", [])
    assert complete
    assert text == run(cases / "one_failing").stdout.rstrip("\n")


def test_another_analog_figure_can_stand_beside_ok(cases):
    done = run(cases / "one_failing", "--figure", "level_bufn1_pct")
    assert done.stdout.splitlines()[2].split() == ["2", "0", "74.05"]


# RUNS THAT GIVE NO YIELD
def test_sample_with_no_figure_voids_the_run(cases):
    done = run(cases / "no_figure")
    assert done.returncode != 0
    assert "void, 1 of 2 samples gave no figure" in done.stdout
    assert "seed 2: no ok and no worst_level_pct" in done.stdout
    assert "yield" not in done.stdout


def test_sample_with_ngspice_error_voids_the_run(tmp_path):
    case = copied(tmp_path, "none_failing")
    log = case / SAMPLE.format(1) / "run.log"
    log.write_text(log.read_text().replace("No. of Data Rows", "Error: no such vector held\nNo. of Data Rows"))
    done = run(case)
    assert done.returncode != 0
    assert "seed 1: Error: no such vector held" in done.stdout


def test_garbled_log_fails(cases):
    done = run(cases / "garbled")
    assert done.returncode != 0
    assert "ok = 1Warning" in done.stderr
    assert "yield" not in done.stdout


@pytest.mark.parametrize("old, new", [
    ("ok = 0\n", "ok = 0.5\n"),
    ("ok = 0\n", "ok = 0\nok = 1\n"),
    ("worst_level_pct = 74.0501\n", "worst_level_pct = 7\x004.0501\n"),
    ("worst_level_pct = 74.0501\n", "worst_level_pct = nan\n"),
    ("worst_level_pct = 74.0501\n", "worst_level_pct = 74.0501 at=1.5e-07\n"),
])
def test_unreadable_figure_fails(tmp_path, old, new):
    case = copied(tmp_path, "one_failing")
    log = case / SAMPLE.format(2) / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(failing_samples.Unreadable):
        failing_samples.report(case / "spec" / "chain_ff", "worst_level_pct", [])
    assert run(case).returncode != 0


def test_deck_of_another_seed_fails(tmp_path):
    case = copied(tmp_path, "one_failing")
    deck = case / SAMPLE.format(3) / "run.sp"
    deck.write_text(deck.read_text().replace("seed=3", "seed=4"))
    done = run(case)
    assert done.returncode != 0
    assert "deck sets seed 4" in done.stderr


def test_missing_log_and_wrong_count_fail(tmp_path, cases):
    assert run(cases / "one_failing", "--samples", "50").returncode != 0
    case = copied(tmp_path, "one_failing")
    (case / SAMPLE.format(1) / "run.log").unlink()
    assert run(case).returncode != 0
    assert run(tmp_path / "nothing_here").returncode != 0
