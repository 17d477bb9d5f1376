import re
import subprocess

import pytest

from conftest import ROOT

CORE = ROOT / "benches" / "prelayout" / "chain_core.inc"
STAGES = ("bufp1", "bufn1", "bufp2", "bufn2")

# Ideal latches stand in for the cells: each stage's evaluated nodes sit at a fixed share of the PC peak.
STUB = """
.subckt stub_{stage} A A_N PC PC_N VST Y Y_N VDD VSS
S1 A h {control} 0 latch
S2 A_N h_n {control} 0 latch
C1 h 0 10f
C2 h_n 0 10f
E1 Y 0 {output} 0 1
E2 Y_N 0 {output_n} 0 1
Veval eval 0 {{{level}*vpk/100}}
Veval_n eval_n 0 {{{level}*vpk/100}}
.ends
"""


def run_chain(tmp_path, levels, inverted=()):
    core = CORE.read_text()
    for stage in STAGES:
        core, found = re.subn(rf"^(X{stage} .*) flq_buf[np]_1$", rf"\1 stub_{stage}", core, flags=re.M)
        assert found == 1, f"the chain has no instance X{stage}"
    (tmp_path / "chain_core.inc").write_text(core)
    stubs = "".join(STUB.format(stage=stage, control="PC" if "bufn" in stage else "PC_N", level=levels[stage],
                                output="h_n" if stage in inverted else "h", output_n="h" if stage in inverted else "h_n")
                    for stage in STAGES)
    (tmp_path / "deck.sp").write_text("chain with ideal latches\n.param vpk=1.2 tq=2.5n pcn_delay=0\n"
                                      ".model latch sw vt={vpk/2} vh=0.01 ron=10 roff=1e12\n" + stubs + ".include chain_core.inc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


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
