import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "stage" / "pc_stopped.sp"
STUBS = ROOT / "tests" / "cases" / "stage" / "stopped_stubs.spice"
FIGURES = ("op_bufn_vst_ua", "op_bufp_vst_ua", "op_vst_ua", "tran_bufn_vst_ua", "tran_bufp_vst_ua", "tran_vst_ua",
           "op_ratio", "seeded_bufn_vst_ua", "seeded_bufp_vst_ua", "seeded_vst_ua", "seeded_ratio")


def run_deck(folder, stubs=None, **parameters):
    """pc_stopped.sp on the stand-in cells, with its printed lines and ngspice's output."""
    deck = DECK.read_text().splitlines()
    if stubs is not None:
        (folder / "stubs.spice").write_text(stubs)
    overrides = " ".join(f"{name}={value}" for name, value in parameters.items())
    include = folder / "stubs.spice" if stubs is not None else STUBS
    lines = [deck[0], f".include {include}", f".param {overrides}" if overrides else ""] + deck[1:]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    printed = {match[1]: match[2] for match in re.finditer(r"^(\w+) = (.*)$", log, re.M)}
    return printed, log, result.returncode


def figures(folder, **parameters):
    printed, log, returncode = run_deck(folder, **parameters)
    assert returncode == 0 and not re.search(r"^\s*error|failed", log, re.I | re.M), log
    return {name: float(printed[name]) for name in FIGURES}


def row(name):
    configuration = tomllib.loads((ROOT / "signoff" / "first.toml").read_text())
    return next(row for row in configuration["spec"] if row["name"] == name)


def test_rows_read_the_stopped_transient():
    assert row("pc_stopped_vst")["figure"] == "pc_stopped.tran_vst_ua"
    assert row("hand_stopped_ratio")["figure"] == "pc_stopped.seeded_ratio"


@pytest.mark.parametrize("bufn, bufp", [(3, 1), (1, 3)])
def test_mean_a_gate_and_ratio(tmp_path, bufn, bufp):
    found = figures(tmp_path, bufn_ua=bufn, bufp_ua=bufp)
    for analysis in ("op", "tran", "seeded"):
        assert found[f"{analysis}_bufn_vst_ua"] == pytest.approx(bufn)
        assert found[f"{analysis}_bufp_vst_ua"] == pytest.approx(bufp)
        assert found[f"{analysis}_vst_ua"] == pytest.approx(2)
    assert found["op_ratio"] == pytest.approx(1)
    assert found["seeded_ratio"] == pytest.approx(1)


@pytest.mark.parametrize("cell", ["bufn", "bufp"])
def test_seeded_op_finds_the_state_that_the_clock_left(tmp_path, cell):
    # held rests at either rail; the unseeded op takes 0 V, the clock leaves VDD
    found = figures(tmp_path, bufn_ua=1, bufp_ua=1, **{f"{cell}_kept_ua": 2})
    assert found["op_vst_ua"] == pytest.approx(1)
    assert found["tran_vst_ua"] == pytest.approx(2, rel=1e-4)
    assert found["seeded_vst_ua"] == pytest.approx(2, rel=1e-4)
    assert found["seeded_ratio"] == pytest.approx(1, rel=1e-4)
    assert found["op_ratio"] == pytest.approx(2, rel=1e-4)


@pytest.mark.parametrize("cell", ["bufn", "bufp"])
def test_unsettled_transient_stands_apart_from_the_seeded_op(tmp_path, cell):
    # a node that only PC high writes and that leaks away over 1000 s has no operating point at its level
    found = figures(tmp_path, bufn_ua=1, bufp_ua=1, **{f"{cell}_up_ua": 1})
    assert found["seeded_vst_ua"] == pytest.approx(1)
    assert found["tran_vst_ua"] == pytest.approx(1.5, rel=1e-4)
    assert found["seeded_ratio"] == pytest.approx(1.5, rel=1e-4)


def test_window_has_pc_stopped_low(tmp_path):
    found = figures(tmp_path, bufn_ua=1, bufp_ua=1, bufn_pc_ua=5, bufp_pc_ua=5)
    assert found["tran_vst_ua"] == pytest.approx(1)
    assert found["seeded_ratio"] == pytest.approx(1)


@pytest.mark.parametrize("leak, ratio", [(1e9, 1.0), (1e15, 1.5)])
def test_window_comes_after_a_millisecond_decay(tmp_path, leak, ratio):
    # with 1 pF, a leak of 1 Gohm lets the written node decay in 1 ms, 1e15 ohms in 1000 s
    found = figures(tmp_path, bufn_ua=1, bufp_ua=1, bufn_up_ua=1, leak=leak)
    assert found["seeded_ratio"] == pytest.approx(ratio, rel=1e-4)


@pytest.mark.parametrize("ratio, inside", [(0.708, False), (0.712, True), (1.408, True), (1.412, False)])
def test_ratio_just_past_each_limit(tmp_path, ratio, inside):
    # both cells draw 1 uA at rest; a share that the clock writes away or in moves the transient below or above
    share = {"bufn_down_ua": 2 / ratio - 2} if ratio < 1 else {"bufn_up_ua": 2 * ratio - 2}
    found = figures(tmp_path, bufn_ua=1, bufp_ua=1, **share)
    least, greatest = row("hand_stopped_ratio")["min"], row("hand_stopped_ratio")["max"]
    assert found["seeded_ratio"] == pytest.approx(ratio, abs=2e-4)
    assert (least <= found["seeded_ratio"] <= greatest) == inside


def test_no_current_at_the_seeded_operating_point_fails(tmp_path):
    printed, log, _ = run_deck(tmp_path)
    assert re.search(r"^\s*error", log, re.I | re.M)
    with pytest.raises(ValueError):
        float(printed.get("seeded_ratio", ""))


def test_a_floating_node_missing_from_a_cell_fails(tmp_path):
    stubs = STUBS.read_text()
    assert stubs.count("Rboot2 boot2 VSS 1meg\n") == 2
    printed, log, _ = run_deck(tmp_path, stubs=stubs.replace("Rboot2 boot2 VSS 1meg\n", "", 1), bufn_ua=1,
                               bufp_ua=1)
    assert re.search(r"^\s*error", log, re.I | re.M)


def test_the_seed_stays_out_of_the_first_op(tmp_path):
    # With its rails taken from VDD the source has no slope at the all-zero first Newton step, and the unseeded op
    # lands on held at VDD. A .nodeset at its default of 0 V would pull it to 0 V.
    stubs = STUBS.read_text()
    assert stubs.count("(v(held)-{vdd/2})*(v(held)-{vdd})") == 2
    stubs = stubs.replace("(v(held)-{vdd/2})*(v(held)-{vdd})", "(v(held)-v(VDD)/2)*(v(held)-v(VDD))")
    printed, log, returncode = run_deck(tmp_path, stubs=stubs, bufn_ua=1, bufp_ua=1, bufn_kept_ua=2)
    assert returncode == 0 and not re.search(r"^\s*error|failed", log, re.I | re.M), log
    assert float(printed["op_bufn_held_v"]) == pytest.approx(1.2)
    assert float(printed["op_bufn_vst_ua"]) == pytest.approx(3)
