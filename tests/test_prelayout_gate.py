import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "prelayout"))
import run_prelayout  # noqa: E402

CORE = ROOT / "benches" / "prelayout" / "gate_core.inc"
P_STAGES = ("bufpa", "bufpb", "bufpy")
COMBINATIONS = ("a0b0", "a1b0", "a0b1", "a1b1")
WORD_A, WORD_B, BITS = 7554289, 6589975, 24
TRUTH = {"xor": 6, "and": 8}
FUNCTION = {"xor": "v(la) + v(lb) - 2*v(la)*v(lb)", "and": "v(la)*v(lb)"}

# Ideal latches stand in for the cells. Each P stage has fixed evaluated-node and output levels, and the gate's
# levels are set for each (A, B) combination and blended between them by the latched inputs. Every stub reads
# its latched inputs through logic(), so that a degraded level upstream does not move the levels downstream.
P_STUB = """
.subckt stub_{stage} Y Y_N A A_N PC PC_N VST VDD VSS
S1 A h PC_N 0 latch
S2 A_N h_n PC_N 0 latch
C1 h 0 10f
C2 h_n 0 10f
B1 Y 0 V={{vpk}}/100*({low} + ({high} - {low})*logic(v(h)))
B2 Y_N 0 V={{vpk}}/100*({low} + ({high} - {low})*logic(v(h_n)))
Bheld held 0 V={{vpk}}/100*({held_low} + ({held_high} - {held_low})*logic(v(h)))
Bheld_n held_n 0 V={{vpk}}/100*({held_low} + ({held_high} - {held_low})*logic(v(h_n)))
Veval eval 0 {{{level}*vpk/100}}
Veval_n eval_n 0 {{{level}*vpk/100}}
.ends
"""

GATE_STUB = """
.subckt stub_gate Y Y_N A A_N B B_N PC PC_N VST VDD VSS
S1 A ha PC 0 latch
S2 B hb PC 0 latch
C1 ha 0 10f
C2 hb 0 10f
Bla la 0 V=logic(v(ha))
Blb lb 0 V=logic(v(hb))
Bf f 0 V={function}
Bhigh high 0 V={high}
Blow low 0 V={low}
B1 Y 0 V={{vpk}}/100*(v(low) + (v(high) - v(low))*v(f))
B2 Y_N 0 V={{vpk}}/100*(v(low) + (v(high) - v(low))*(1 - v(f)))
Bheld held 0 V={{vpk}}/100*({held_low} + ({held_high} - {held_low})*v(f))
Bheld_n held_n 0 V={{vpk}}/100*({held_low} + ({held_high} - {held_low})*(1 - v(f)))
Beval eval 0 V={{vpk}}/100*({level})
Beval_n eval_n 0 V={{vpk}}/100*({level})
Btree tree 0 V={{vpk}}/100*({tree})
Btree_n tree_n 0 V={{vpk}}/100*({tree})
.ends
"""


def blend(values):
    """Bilinear blend of four figures, given for a0b0, a1b0, a0b1, a1b1, over the latched inputs la and lb."""
    v00, v10, v01, v11 = (values[name] for name in COMBINATIONS)
    return f"{v00}*(1-v(la))*(1-v(lb)) + {v10}*v(la)*(1-v(lb)) + {v01}*(1-v(la))*v(lb) + {v11}*v(la)*v(lb)"


def each(value):
    return dict.fromkeys(COMBINATIONS, value)


def run_gate(tmp_path, truth="xor", function="xor", p_levels=None, p_outputs=None,
             gate_levels=None, trees=None, gate_high=None, gate_low=None, held=None, without=None):
    p_levels = {stage: 3 for stage in P_STAGES} | (p_levels or {})
    p_outputs = {stage: (100, 0) for stage in P_STAGES} | (p_outputs or {})
    held = {stage: (100, 0) for stage in P_STAGES + ("gate",)} | (held or {})
    core = CORE.read_text()
    for stage in P_STAGES:
        core, found = re.subn(rf"^(X{stage} .*) flq_bufp_1$", rf"\1 stub_{stage}", core, flags=re.M)
        assert found == 1, f"the chain has no instance X{stage}"
    (tmp_path / "gate_core.inc").write_text(core)
    stubs = "".join(P_STUB.format(stage=stage, level=p_levels[stage], high=p_outputs[stage][0], low=p_outputs[stage][1],
                                  held_high=held[stage][0], held_low=held[stage][1])
                    for stage in P_STAGES)
    stubs += GATE_STUB.format(function=FUNCTION[function],
                              level=blend(gate_levels or each(95)), tree=blend(trees or each(80)),
                              high=blend(gate_high or each(100)), low=blend(gate_low or each(0)),
                              held_high=held["gate"][0], held_low=held["gate"][1])
    if without:
        stubs = "".join(line + "\n" for line in stubs.splitlines() if not line.startswith(without + " "))
    (tmp_path / "deck.sp").write_text(
        "gate chain with ideal latches\n"
        f".param vpk=1.2 tq=2.5n pcn_delay=0 truth={TRUTH[truth]}\n"
        ".func logic(x) {0.5*(1 + tanh((x - vpk/2)/0.02))}\n"
        # latches of the two types never conduct together, so the stubs do not race
        ".model latch sw vt={0.6*vpk} vh=0.01 ron=10 roff=1e12\n"
        + stubs + ".include gate_core.inc\n"
        "Xgate gate_y gate_y_n bufpa_y bufpa_y_n bufpb_y bufpb_y_n pc pc_n vst vdd 0 stub_gate\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    if without:
        return result
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"\bError\b|PPerror", result.stdout + result.stderr), result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures[name] = int(value[2:], 2) if value.startswith("0b") else float(value)
    return figures


def bits(word):
    return [(word >> k) & 1 for k in range(BITS)]


def test_every_change_of_combination_occurs():
    pairs = list(zip(bits(WORD_A), bits(WORD_B)))
    assert len(set(zip(pairs, pairs[1:]))) == 16


@pytest.mark.parametrize("gate", ["xor", "and"])
def test_a_right_gate_passes_the_word(tmp_path, gate):
    figures = run_gate(tmp_path, truth=gate, function=gate)
    expected = WORD_A ^ WORD_B if gate == "xor" else WORD_A & WORD_B
    assert figures["word_a"] == WORD_A and figures["word_b"] == WORD_B
    assert figures["word_y"] == expected
    assert figures["word_out_gate"] == expected and figures["word_out_bufpy"] == expected
    assert figures["word_out_bufpa"] == WORD_A and figures["word_out_bufpb"] == WORD_B
    assert figures["word_errors"] == 0
    assert figures["swing_gate_pct"] == pytest.approx(95, abs=0.01)


def test_a_wrong_gate_counts_errors_after_the_inputs(tmp_path):
    figures = run_gate(tmp_path, truth="xor", function="and")
    wrong = sum(bits(WORD_A ^ WORD_B ^ (WORD_A & WORD_B)))
    assert figures["word_errors_bufpa"] == 0 and figures["word_errors_bufpb"] == 0
    # a wrong bit counts once on Y and once on Y_N
    assert figures["word_errors_gate"] == 2*wrong
    assert figures["word_errors_bufpy"] == 2*wrong
    assert figures["word_errors"] == 4*wrong


@pytest.mark.parametrize("first, second", [(95, 89.9), (89.9, 95)])
def test_gate_swing_is_the_lowest_combination(tmp_path, first, second):
    levels = each(99) | {"a0b0": first, "a1b1": second}
    figures = run_gate(tmp_path, gate_levels=levels)
    assert figures["swing_gate_pct"] == pytest.approx(89.9, abs=0.01)
    assert figures["swing_gate_a0b0_pct"] == pytest.approx(first, abs=0.01)
    assert figures["swing_gate_a1b1_pct"] == pytest.approx(second, abs=0.01)
    assert figures["swing_gate_a1b0_pct"] == pytest.approx(99, abs=0.01)


@pytest.mark.parametrize("first, second", [(70, 55), (55, 70)])
def test_tree_level_is_kept_for_each_combination(tmp_path, first, second):
    figures = run_gate(tmp_path, trees=each(80) | {"a1b0": first, "a0b1": second})
    assert figures["tree_high_a1b0_pct"] == pytest.approx(first, abs=0.01)
    assert figures["tree_high_a0b1_pct"] == pytest.approx(second, abs=0.01)
    assert figures["tree_high_a0b0_pct"] == pytest.approx(80, abs=0.01)


@pytest.mark.parametrize("first, second", [(97, 93), (93, 97)])
def test_gate_held_high_is_the_lowest_combination(tmp_path, first, second):
    figures = run_gate(tmp_path, gate_high=each(99) | {"a0b0": first, "a1b1": second})
    assert figures["out_high_min_gate_a0b0_pct"] == pytest.approx(first, abs=0.01)
    assert figures["out_high_min_gate_a1b1_pct"] == pytest.approx(second, abs=0.01)
    assert figures["out_high_min_gate_pct"] == pytest.approx(93, abs=0.01)
    assert figures["out_high_min_pct"] == pytest.approx(93, abs=0.01)


@pytest.mark.parametrize("first, second", [(4, 6), (6, 4)])
def test_gate_held_low_is_the_highest_combination(tmp_path, first, second):
    figures = run_gate(tmp_path, gate_low=each(1) | {"a1b0": first, "a0b1": second})
    assert figures["out_low_max_gate_a1b0_pct"] == pytest.approx(first, abs=0.01)
    assert figures["out_low_max_gate_a0b1_pct"] == pytest.approx(second, abs=0.01)
    assert figures["out_low_max_gate_pct"] == pytest.approx(6, abs=0.01)
    assert figures["out_low_max_pct"] == pytest.approx(6, abs=0.01)


@pytest.mark.parametrize("first, second", [(3, 10.1), (10.1, 3)])
def test_worst_p_stage_is_the_higher(tmp_path, first, second):
    figures = run_gate(tmp_path, p_levels={"bufpa": first, "bufpy": second})
    assert figures["swing_bufp_pct"] == pytest.approx(10.1, abs=0.01)
    assert figures["swing_bufpa_pct"] == pytest.approx(first, abs=0.01)
    assert figures["swing_bufpy_pct"] == pytest.approx(second, abs=0.01)


@pytest.mark.parametrize("first, second", [(98, 91), (91, 98)])
def test_worst_held_level_over_the_stages(tmp_path, first, second):
    figures = run_gate(tmp_path, p_outputs={"bufpb": (first, 100 - first), "bufpy": (second, 100 - second)})
    assert figures["out_high_min_pct"] == pytest.approx(91, abs=0.01)
    assert figures["out_low_max_pct"] == pytest.approx(9, abs=0.01)
    assert figures["out_high_min_bufpy_pct"] == pytest.approx(second, abs=0.01)
    assert figures["word_errors"] == 0


def test_held_nodes_stay_at_the_rails_through_every_hold(tmp_path):
    figures = run_gate(tmp_path)
    assert figures["held_high_min_pct"] == pytest.approx(100, abs=0.01)
    assert figures["held_low_max_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("first, second", [(96, 58), (58, 96)])
def test_worst_held_nodes_over_the_stages(tmp_path, first, second):
    figures = run_gate(tmp_path, held={"gate": (first, 100 - first), "bufpy": (second, 100 - second)})
    assert figures["held_high_min_pct"] == pytest.approx(58, abs=0.01)
    assert figures["held_low_max_pct"] == pytest.approx(42, abs=0.01)
    assert figures["held_high_min_gate_pct"] == pytest.approx(first, abs=0.01)
    assert figures["held_low_max_bufpy_pct"] == pytest.approx(100 - second, abs=0.01)
    assert figures["word_errors"] == 0


@pytest.mark.parametrize("line", ["Btree_n", "Beval", "Bheld", "Bheld_n"])
def test_a_gate_without_a_probed_node_fails(tmp_path, line):
    result = run_gate(tmp_path, without=line)
    _, failed = run_prelayout.judge(result.stdout, result.stderr, result.returncode, run_prelayout.GATE_LIMITS)
    assert "ngspice error, see ngspice.log" in failed
