import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "prelayout"))
import run_prelayout  # noqa: E402

CORE = ROOT / "benches" / "prelayout" / "chain_core.inc"
STAGES = ("bufp1", "bufn1", "bufp2", "bufn2")

# Ideal latches stand in for the cells: each stage's evaluated nodes sit at a fixed share of the PC peak, and its
# outputs and held nodes at fixed high and low levels, whatever the levels of its inputs.
STUB = """
.subckt stub_{stage} Y Y_N A A_N PC PC_N VST VDD VSS
S1 A h {control} 0 latch
S2 A_N h_n {control} 0 latch
C1 h 0 10f
C2 h_n 0 10f
B1 Y 0 V={{vpk}}/100*({low} + ({high} - {low})*logic(v({output})))
B2 Y_N 0 V={{vpk}}/100*({low} + ({high} - {low})*logic(v({output_n})))
Bheld held 0 V={{vpk}}/100*({held_low} + ({held_high} - {held_low})*logic(v({output})))
Bheld_n held_n 0 V={{vpk}}/100*({held_low} + ({held_high} - {held_low})*logic(v({output_n})))
Veval eval 0 {{{level}*vpk/100}}
Veval_n eval_n 0 {{{level}*vpk/100}}
.ends
"""


def figure(value):
    return int(value[2:], 2) if value.startswith("0b") else float(value)


def run_chain(tmp_path, levels, inverted=(), outputs=None, held=None, without=None):
    outputs = {stage: (100, 0) for stage in STAGES} | (outputs or {})
    held = {stage: (100, 0) for stage in STAGES} | (held or {})
    core = CORE.read_text()
    for stage in STAGES:
        core, found = re.subn(rf"^(X{stage} .*) flq_buf[np]_1$", rf"\1 stub_{stage}", core, flags=re.M)
        assert found == 1, f"the chain has no instance X{stage}"
    (tmp_path / "chain_core.inc").write_text(core)
    stubs = "".join(STUB.format(stage=stage, control="PC" if "bufn" in stage else "PC_N", level=levels[stage],
                                output="h_n" if stage in inverted else "h", output_n="h" if stage in inverted else "h_n",
                                high=outputs[stage][0], low=outputs[stage][1],
                                held_high=held[stage][0], held_low=held[stage][1])
                    for stage in STAGES)
    if without:
        stubs = "".join(line + "\n" for line in stubs.splitlines() if not line.startswith(without + " "))
    (tmp_path / "deck.sp").write_text("chain with ideal latches\n.param vpk=1.2 tq=2.5n pcn_delay=0\n"
                                      ".func logic(x) {0.5*(1 + tanh((x - vpk/2)/0.02))}\n"
                                      ".model latch sw vt={vpk/2} vh=0.01 ron=10 roff=1e12\n" + stubs + ".include chain_core.inc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if without:
        return result
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: figure(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("first, second", [(95, 92), (92, 95)])
def test_worst_n_stage_is_the_lower(tmp_path, first, second):
    figures = run_chain(tmp_path, {"bufp1": 3, "bufn1": first, "bufp2": 3, "bufn2": second})
    assert figures["swing_bufn_pct"] == pytest.approx(92)
    assert figures["word_errors"] == 0


@pytest.mark.parametrize("first, second", [(3, 7), (7, 3)])
def test_worst_p_stage_is_the_higher(tmp_path, first, second):
    figures = run_chain(tmp_path, {"bufp1": first, "bufn1": 95, "bufp2": second, "bufn2": 95})
    assert figures["swing_bufp_pct"] == pytest.approx(7)


def test_a_wrong_stage_counts_errors(tmp_path):
    figures = run_chain(tmp_path, {"bufp1": 3, "bufn1": 95, "bufp2": 3, "bufn2": 95}, inverted=("bufn2",))
    assert figures["word_errors"] > 0


def test_words_are_printed_exactly(tmp_path):
    figures = run_chain(tmp_path, {"bufp1": 3, "bufn1": 95, "bufp2": 3, "bufn2": 95})
    assert figures["word_in"] == 214257
    assert all(figures[f"word_out_{stage}"] == 214257 for stage in STAGES)


@pytest.mark.parametrize("first, second", [(97, 89), (89, 97)])
def test_worst_held_levels_over_the_stages(tmp_path, first, second):
    figures = run_chain(tmp_path, {"bufp1": 3, "bufn1": 95, "bufp2": 3, "bufn2": 95},
                        outputs={"bufn1": (first, 100 - first), "bufp2": (second, 100 - second)})
    assert figures["out_high_min_pct"] == pytest.approx(89, abs=0.01)
    assert figures["out_low_max_pct"] == pytest.approx(11, abs=0.01)
    assert figures["out_high_min_bufn1_pct"] == pytest.approx(first, abs=0.01)
    assert figures["word_errors"] == 0


def test_held_nodes_stay_at_the_rails_through_every_hold(tmp_path):
    figures = run_chain(tmp_path, {"bufp1": 3, "bufn1": 95, "bufp2": 3, "bufn2": 95})
    assert figures["held_high_min_pct"] == pytest.approx(100, abs=0.01)
    assert figures["held_low_max_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("first, second", [(97, 61), (61, 97)])
def test_worst_held_nodes_over_the_stages(tmp_path, first, second):
    figures = run_chain(tmp_path, {"bufp1": 3, "bufn1": 95, "bufp2": 3, "bufn2": 95},
                        held={"bufn1": (first, 100 - first), "bufp2": (second, 100 - second)})
    assert figures["held_high_min_pct"] == pytest.approx(61, abs=0.01)
    assert figures["held_low_max_pct"] == pytest.approx(39, abs=0.01)
    assert figures["held_high_min_bufn1_pct"] == pytest.approx(first, abs=0.01)
    assert figures["held_low_max_bufp2_pct"] == pytest.approx(100 - second, abs=0.01)
    assert figures["out_high_min_pct"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("line", ["Bheld", "Bheld_n"])
def test_a_stage_without_a_held_node_fails(tmp_path, line):
    result = run_chain(tmp_path, {"bufp1": 3, "bufn1": 95, "bufp2": 3, "bufn2": 95}, without=line)
    _, failed = run_prelayout.judge(result.stdout, result.stderr, result.returncode, run_prelayout.CHAIN_LIMITS)
    assert "ngspice error, see ngspice.log" in failed
