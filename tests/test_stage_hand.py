import math
import re
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "stage"))
import hand  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stage"
CELL = CASES / "hand_cell.spice"
PC_CELL = CASES / "hand_pc_cell.spice"
VDD = 1.2
RAILS = {"vss": 0.0, "vdd": VDD, "vst": VDD}


def header(folder, section="mos_tt"):
    path = folder / "header.spice"
    path.write_text(f"* stand-in corner\n.lib {CASES / 'kit' / 'corner.lib'} {section}\n.temp 25\n.param vdd={VDD}\n")
    return path


def netlist(folder, text=None):
    if text is None:
        return hand.read_netlist(CELL, "flq_bufn_1")
    path = folder / "cell.spice"
    path.write_text(text)
    return hand.read_netlist(path, "flq_bufn_1")


def edited(old, new, cell=CELL):
    text = cell.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.fixture
def kit(tmp_path):
    return hand.Kit(header(tmp_path))


# NUMBERS AND EXPRESSIONS

@pytest.mark.parametrize("text, value", [("57f", 57e-15), ("0.102p", 0.102e-12), ("1.63e-18", 1.63e-18),
                                         ("0.3u", 0.3e-6), ("1meg", 1e6), ("2", 2.0), ("-1.5m", -1.5e-3)])
def test_spice_numbers(text, value):
    assert hand.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "two", "nan", "1e999"])
def test_garbled_number_fails(text):
    with pytest.raises(hand.HandError):
        hand.spice_number(text)


def test_expressions_see_the_names_they_are_given():
    names = {"pre_layout": 0.0, "ng": 2.0}
    assert hand.evaluate("'2.5254e-08 -((1-pre_layout)*8.85e-09 ) '", names.get) == \
        pytest.approx(1.6404e-8, rel=1e-12, abs=0)
    assert hand.evaluate("'1e-16 / ng'", names.get) == pytest.approx(5e-17, rel=1e-12, abs=0)
    assert hand.evaluate("{0.35u*2}", names.get) == pytest.approx(0.7e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["'ng<3 ? 4e-08 : 0'", "'__import__(1)'", "'1/(ng-2)'"])
def test_expression_that_cannot_be_evaluated_fails(text):
    with pytest.raises(hand.HandError):
        hand.evaluate(text, {"ng": 2.0}.get)


# PC_N ESTIMATE

def test_known_pcn_estimate(kit):
    terms, gates = hand.pcn_estimate(netlist(None), kit, VDD)
    assert gates == 1
    # XT1: 10 fF of oxide, conducting in half the cycles
    assert terms["oxide"] == pytest.approx(10e-15 * 0.5 * VDD, rel=1e-9, abs=0)
    # 0.1 fF overlap and 0.05 fF fringe a side, eval follows PC (1.5 swings), held stands still
    assert terms["overlap"] == pytest.approx(0.15e-15 * (1.5 + 1.0) * VDD + 0.02e-15 * VDD, rel=1e-9, abs=0)
    assert terms["wiring_pc"] == pytest.approx(1e-15 * 2 * VDD, rel=1e-9, abs=0)
    assert terms["wiring"] == pytest.approx((2e-15 + 1.5e-15 + 1e-15) * VDD, rel=1e-9, abs=0)
    assert sum(terms.values()) == pytest.approx(14.274e-15, rel=1e-9, abs=0)


def test_coupling_to_pc_counts_with_its_swing(tmp_path, kit):
    before, _ = hand.pcn_estimate(netlist(None), kit, VDD)
    after, _ = hand.pcn_estimate(netlist(tmp_path, edited("Cw0 PC_N PC 1f", "Cw0 PC_N PC 3f")), kit, VDD)
    assert after["wiring_pc"] - before["wiring_pc"] == pytest.approx(2e-15 * 2 * VDD, rel=1e-9, abs=0)
    assert after["wiring"] == before["wiring"]


def test_coupling_to_a_pc_follower_counts_one_and_a_half_swings(tmp_path, kit):
    before, _ = hand.pcn_estimate(netlist(None), kit, VDD)
    after, _ = hand.pcn_estimate(netlist(tmp_path, edited("Cw2 PC_N eval 1f", "Cw2 PC_N held 1f")), kit, VDD)
    assert before["wiring"] - after["wiring"] == pytest.approx(1e-15 * 0.5 * VDD, rel=1e-9, abs=0)


def test_oxide_follows_the_corner_section(tmp_path):
    typical, _ = hand.pcn_estimate(netlist(None), hand.Kit(header(tmp_path)), VDD)
    slow, _ = hand.pcn_estimate(netlist(None), hand.Kit(header(tmp_path, "mos_ss")), VDD)
    assert slow["oxide"] == pytest.approx(typical["oxide"] / 2, rel=1e-9, abs=0)


def test_a_gate_with_its_channel_on_a_static_rail(tmp_path, kit):
    held_on_vss = edited("XT1 held PC_N eval VDD", "XT1 VSS PC_N eval VDD")
    terms, _ = hand.pcn_estimate(netlist(tmp_path, held_on_vss), kit, VDD)
    assert terms["oxide"] == pytest.approx(10e-15 * 0.5 * VDD, rel=1e-9, abs=0)
    on_vst = edited("XT1 held PC_N eval VDD", "XT1 VST PC_N VSS VDD")
    terms, _ = hand.pcn_estimate(netlist(tmp_path, on_vst), kit, VDD)
    assert terms["oxide"] == pytest.approx(10e-15 * VDD, rel=1e-9, abs=0)
    on_vss = edited("XT1 held PC_N eval VDD", "XT1 VSS PC_N VSS VDD")
    terms, _ = hand.pcn_estimate(netlist(tmp_path, on_vss), kit, VDD)
    assert terms["oxide"] == 0


def test_no_gate_on_pc_n_leaves_the_wiring(tmp_path, kit):
    terms, gates = hand.pcn_estimate(netlist(tmp_path, edited("XT1 held PC_N eval", "XT1 held PC eval")), kit, VDD)
    assert gates == 0
    assert terms["oxide"] == terms["overlap"] == 0
    assert terms["wiring_pc"] + terms["wiring"] == pytest.approx((2 + 2 + 1.5 + 1) * 1e-15 * VDD, rel=1e-9, abs=0)


def test_pc_n_on_nothing_fails(tmp_path, kit):
    text = edited("XT1 held PC_N eval", "XT1 held PC eval")
    text = "\n".join(line for line in text.splitlines() if "PC_N " not in line or line.startswith(".subckt"))
    with pytest.raises(hand.HandError, match="PC_N is on no device"):
        hand.pcn_estimate(netlist(tmp_path, text), kit, VDD)


def test_a_net_charged_from_pc_n_fails(tmp_path, kit):
    text = edited("Cw5 Y_N VSS 0.5f", "Cw5 Y_N VSS 0.5f\nXK1 PC_N held keep VDD tst_pmos w=1u l=1u")
    with pytest.raises(hand.HandError, match="charged through a channel"):
        hand.pcn_estimate(netlist(tmp_path, text), kit, VDD)


# OUTPUT ESTIMATE

def test_known_output_capacitance(kit):
    # JUNCAP2 with P = 0.5 and VBIR = 1 V: charge 2 * C0 * (sqrt(1 + V) - 1) over a reverse bias of V
    junction = (1.0 + 3 * 0.1 + 1 * 0.2) * 1e-15 * 2 * (math.sqrt(1 + VDD) - 1) / VDD
    expected = 1e-15 + 2 * (junction + 0.15e-15)
    assert hand.output_capacitance(netlist(None), kit, "y", VDD, RAILS) == pytest.approx(expected, rel=1e-9, abs=0)
    assert hand.output_capacitance(netlist(None), kit, "y_n", VDD, RAILS) == pytest.approx(expected - 0.5e-15,
                                                                                         rel=1e-9, abs=0)


def test_output_with_no_device_fails(tmp_path, kit):
    text = "\n".join(line for line in CELL.read_text().splitlines() if not line.startswith(("XO1", "XO2")))
    with pytest.raises(hand.HandError, match="output Y is on no device"):
        hand.output_capacitance(netlist(tmp_path, text), kit, "y", VDD, RAILS)


def test_junction_without_area_fails(tmp_path, kit):
    text = edited("XO1 Y held VST VDD tst_pmos w=1u l=1u ad=1p pd=4u", "XO1 Y held VST VDD tst_pmos w=1u l=1u")
    with pytest.raises(hand.HandError, match="ad and pd must be given"):
        hand.output_capacitance(netlist(tmp_path, text), kit, "y", VDD, RAILS)


# PC GROSS ESTIMATE
# Stand-in kit at w = l = 1 um: oxide 10 fF, overlap and fringe 0.15 fF a side, gate-bulk overlap 0.02 fF, and a
# junction of ad = 1p, pd = 4u that takes 1.5 fF * 2 * (sqrt(1 + V) - 1) over a reverse bias of 0 to V.

OXIDE, SIDE, GATE_BULK = 10e-15, 0.15e-15, 0.02e-15
JUNCTION = 1.5e-15 * 2 * (math.sqrt(1 + VDD) - 1)


def pc_netlist(folder, old=None, new=None):
    if old is None:
        return hand.read_netlist(PC_CELL, "flq_bufn_1")
    return netlist(folder, edited(old, new, PC_CELL))


def test_known_pc_gross_estimate(kit):
    terms = hand.pc_gross_estimate(pc_netlist(None), kit, VDD)
    # XI1 and XI2: the one whose evaluated node stays low conducts (oxide), three gate edges see a net that stands
    # still, and both gate-bulk overlaps
    assert terms["gates"] == pytest.approx((OXIDE + 3 * SIDE + 2 * GATE_BULK) * VDD, rel=1e-9, abs=0)
    # Cw1 2f in both edges, and Cw4 0.5f in the edge that writes eval_n, while eval stands low
    assert terms["wiring"] == pytest.approx((2e-15 + 0.5e-15 / 2) * VDD, rel=1e-9, abs=0)
    assert terms["wiring_pc_n"] == pytest.approx(1e-15 * 2 * VDD, rel=1e-9, abs=0)
    # sources of XC1 and XC2, pmos on VDD, reverse bias from VDD to 0
    assert terms["junction"] == pytest.approx(2 * JUNCTION, rel=1e-9, abs=0)
    # eval written: XC1 channel and overlaps, XC2 gate edge and gate-bulk, XO2 oxide, overlaps and gate-bulk,
    # junctions of XC1 and XI1 on eval, Cw2 3f, Cw5 0.25f at twice VDD, Cw6 0.5f
    eval_written = (OXIDE + 2 * SIDE + SIDE + GATE_BULK + OXIDE + 2 * SIDE + GATE_BULK + 3.5e-15 + 0.25e-15 * 2) * VDD
    # eval_n written: the same devices mirrored, Cw3 1f and Cw6 0.5f
    eval_n_written = (OXIDE + 2 * SIDE + SIDE + GATE_BULK + OXIDE + 2 * SIDE + GATE_BULK + 1.5e-15) * VDD
    assert terms["group"] == pytest.approx((eval_written + eval_n_written) / 2 + 2 * JUNCTION, rel=1e-9, abs=0)
    assert sum(terms.values()) == pytest.approx(51.7349e-15, rel=1e-5, abs=0)


def test_each_group_is_written_in_turn(tmp_path, kit):
    assert sorted(map(sorted, hand.pc_groups(pc_netlist(None), kit))) == [["eval"], ["eval_n"]]
    before = hand.pc_gross_estimate(pc_netlist(None), kit, VDD)
    after = hand.pc_gross_estimate(pc_netlist(tmp_path, "Cw2 eval VSS", "Cw2 eval_n VSS"), kit, VDD)
    assert after["group"] == pytest.approx(before["group"], rel=1e-12, abs=0)


def written(cell, kit, net):
    """The frame of cell and the index of the group that holds net."""
    frame = hand.pc_frame(cell, kit)
    return frame, next(index for index, group in enumerate(frame.groups) if net in group)


def test_edge_that_writes_eval_against_the_one_that_writes_eval_n(kit):
    cell = pc_netlist(None)
    frame, group = written(cell, kit, "eval")
    eval_written = hand.pc_edge_charge(cell, kit, VDD, frame, group)
    eval_n_written = hand.pc_edge_charge(cell, kit, VDD, frame, 1 - group)
    # Cw2 3f and Cw5 0.25f at twice VDD against Cw3 1f
    difference = (3e-15 + 0.5e-15 - 1e-15) * VDD
    assert eval_written["group"] - eval_n_written["group"] == pytest.approx(difference, rel=1e-9, abs=0)
    assert eval_written["gates"] == pytest.approx(eval_n_written["gates"], rel=1e-12, abs=0)


def test_coupling_to_pc_n_counts_at_twice_vdd(tmp_path, kit):
    before = hand.pc_gross_estimate(pc_netlist(None), kit, VDD)
    after = hand.pc_gross_estimate(pc_netlist(tmp_path, "Cw0 PC PC_N 1f", "Cw0 PC PC_N 3f"), kit, VDD)
    assert after["wiring_pc_n"] - before["wiring_pc_n"] == pytest.approx(2e-15 * 2 * VDD, rel=1e-9, abs=0)


def test_coupling_between_pc_and_a_group_counts_only_in_the_edge_that_leaves_it_low(tmp_path, kit):
    cell = pc_netlist(None)
    wider = pc_netlist(tmp_path, "Cw4 eval PC 0.5f", "Cw4 eval PC 5f")
    frame, group = written(cell, kit, "eval")

    # eval follows PC in the edge that writes it, so Cw4 takes nothing there
    before = hand.pc_edge_charge(cell, kit, VDD, frame, group)
    after = hand.pc_edge_charge(wider, kit, VDD, frame, group)
    assert after == pytest.approx(before, rel=1e-12, abs=0)

    # eval stands low in the edge that writes eval_n, so Cw4 takes its value times VDD from PC
    before = hand.pc_edge_charge(cell, kit, VDD, frame, 1 - group)
    after = hand.pc_edge_charge(wider, kit, VDD, frame, 1 - group)
    assert after["wiring"] - before["wiring"] == pytest.approx(4.5e-15 * VDD, rel=1e-9, abs=0)
    assert {term: after[term] for term in after if term != "wiring"} == \
        pytest.approx({term: before[term] for term in before if term != "wiring"}, rel=1e-12, abs=0)

    # the mean of the two edges
    before = hand.pc_gross_estimate(cell, kit, VDD)
    after = hand.pc_gross_estimate(wider, kit, VDD)
    assert after["wiring"] - before["wiring"] == pytest.approx(4.5e-15 * VDD / 2, rel=1e-9, abs=0)


def test_device_names_do_not_matter(tmp_path, kit):
    text = PC_CELL.read_text()
    for old, new in (("XC1 ", "X7 "), ("XC2 ", "X3 "), ("XI1 ", "X0 "), ("XI2 ", "X12 "), ("XO1 ", "X5 "),
                     ("XO2 ", "X9 ")):
        text = text.replace(old, new)
    renamed = hand.pc_gross_estimate(netlist(tmp_path, text), kit, VDD)
    assert renamed == pytest.approx(hand.pc_gross_estimate(pc_netlist(None), kit, VDD), rel=1e-12, abs=0)


def test_a_cell_without_pc_n(tmp_path, kit):
    text = PC_CELL.read_text().replace(" PC_N VST", " VST")
    text = "\n".join(line for line in text.splitlines() if "PC_N" not in line)
    terms = hand.pc_gross_estimate(netlist(tmp_path, text), kit, VDD)
    assert terms["wiring_pc_n"] == 0
    assert terms["group"] == pytest.approx(hand.pc_gross_estimate(pc_netlist(None), kit, VDD)["group"]
                                           - 0.25e-15 * 2 * VDD / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("Y_N A A_N PC PC_N", "Y_N A A_N PC_N", "no port PC"),
    ("XC1 eval eval_n PC VDD", "XC1 eval eval_n VDD VDD", "and finds 1"),
    ("Cw6 eval eval_n 0.5f", "XC3 spare eval PC VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u", "and finds 3"),
    ("Cw6 eval eval_n 0.5f", "XK1 eval eval_n VST VDD tst_pmos w=1u l=1u", "VST reaches eval through a channel"),
    ("Cw6 eval eval_n 0.5f", "XK1 eval_n eval VSS VSS tst_nmos w=1u l=1u", "VSS reaches eval_n through a channel"),
    ("Cw6 eval eval_n 0.5f", "XK1 eval eval_n PC_N VDD tst_pmos w=1u l=1u", "PC_N reaches eval through"),
    ("XI2 eval_n PC A_N VSS", "XI2 eval_n PC A VSS", "both groups reach A"),
    ("Cw6 eval eval_n 0.5f", "XC3 Y eval_n PC VDD tst_pmos w=1u l=1u", "PC reaches port Y"),
    ("Cw6 eval eval_n 0.5f", "XC3 eval PC Y VSS tst_nmos w=1u l=1u", "Y is driven from a rail and reaches eval"),
    ("XI1 eval PC A VSS tst_nmos", "XI1 eval PC A VDD tst_pmos", "P-type cell"),
    ("XC1 eval eval_n PC VDD", "XC1 eval eval_n PC PC", "bulk PC is not a static rail"),
    ("XO2 Y_N eval VSS VSS", "XO2 Y_N eval Y VSS", "level of Y_N is not known"),
    ("Cw6 eval eval_n 0.5f", "XS1 eval VDD A VSS tst_nmos w=1u l=1u ad=1p pd=4u", "would split between"),
    ("XI1 eval PC A VSS tst_nmos w=1u l=1u ad=1p pd=4u", "XI1 eval PC A VSS tst_nmos w=1u l=1u", "ad and pd must"),
    ("XC2 eval_n eval PC VDD tst_pmos", "XC2 eval_n eval PC VDD tst_pfet", "no subcircuit tst_pfet"),
])
def test_what_the_pc_gross_estimate_does_not_cover_fails(tmp_path, kit, old, new, message):
    with pytest.raises(hand.HandError, match=message):
        hand.pc_gross_estimate(pc_netlist(tmp_path, old, new), kit, VDD)


@pytest.mark.parametrize("text, message", [
    (".subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS\nCw0 PC VSS 1f\nXO1 Y A VSS VSS tst_nmos w=1u l=1u\n"
     ".ends flq_bufn_1\n", "PC is on no device"),
    (".subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS\nXO1 Y PC VSS VSS tst_nmos w=1u l=1u\n.ends flq_bufn_1\n",
     "PC charges no net through a channel"),
])
def test_pc_on_nothing_it_can_charge_fails(tmp_path, kit, text, message):
    with pytest.raises(hand.HandError, match=message):
        hand.pc_gross_estimate(netlist(tmp_path, text), kit, VDD)


def test_missing_model_parameter_fails_the_pc_gross_estimate(tmp_path):
    kit_folder = tmp_path / "kit"
    kit_folder.mkdir()
    for name in ("corner.lib", "tst_mod.lib"):
        (kit_folder / name).write_text((CASES / "kit" / name).read_text())
    parameters = (CASES / "kit" / "tst_parm.lib").read_text()
    (kit_folder / "tst_parm.lib").write_text(parameters.replace("cgbovl = 0.02e-15", "cgbov = 0.02e-15"))
    (tmp_path / "header.spice").write_text(f".lib {kit_folder / 'corner.lib'} mos_tt\n")
    with pytest.raises(hand.HandError, match="has no parameter cgbovl"):
        hand.pc_gross_estimate(pc_netlist(None), hand.Kit(tmp_path / "header.spice"), VDD)


# HALF LATCH
# The stand-in adds to the two evaluated nodes a held node each, written through an nmos on PC, a cross-coupled
# pair of pmos keepers from VST and an inverter on each held node. Levels of the edge that writes eval: held and
# eval rise with PC, held_n falls from VST, and Y rises and Y_N falls with them.

LATCH_CELL = CASES / "hand_latch_cell.spice"


def latch_netlist(folder, old=None, new=None):
    if old is None:
        return hand.read_netlist(LATCH_CELL, "flq_bufn_1")
    return netlist(folder, edited(old, new, LATCH_CELL))


def test_the_keepers_are_found_by_connection(tmp_path, kit):
    frame = hand.pc_frame(latch_netlist(None), kit)
    assert sorted(map(sorted, frame.groups)) == [["eval", "held"], ["eval_n", "held_n"]]
    assert sorted((keeper.device.name, keeper.rail, keeper.net) for keeper in frame.keepers) == \
        [("XK1", "vst", "held"), ("XK2", "vst", "held_n")]
    text = LATCH_CELL.read_text()
    for old, new in (("XK1 ", "X4 "), ("XK2 ", "X0 "), ("XW1 ", "XK2a "), ("XW2 ", "XK1a ")):
        text = text.replace(old, new)
    renamed = netlist(tmp_path, text)
    assert hand.keep_estimate(renamed, kit, VDD) == \
        pytest.approx(hand.keep_estimate(latch_netlist(None), kit, VDD), rel=1e-12, abs=0)
    assert hand.pc_gross_estimate(renamed, kit, VDD) == \
        pytest.approx(hand.pc_gross_estimate(latch_netlist(None), kit, VDD), rel=1e-12, abs=0)


def test_known_keep_estimate(kit):
    terms = hand.keep_estimate(latch_netlist(None), kit, VDD)
    # Edge writing held: Cw1 2f at VDD, Cw2 0.5f and Cw5 0.5f at twice VDD, as held_n and Y_N fall. Edge writing
    # held_n: Cw2 at twice VDD. Cw3 and Cw4 join nets that rise together.
    assert terms["wiring"] == close((2e-15 + 2 * 0.5e-15 + 2 * 0.5e-15 + 2 * 0.5e-15) * VDD / 2)
    # In each edge: the keeper that turns on (oxide from VST, gate edge on the kept net across the falling gate),
    # the keeper that turns off and the inverter (oxide, both gate edges, one of them across the falling output,
    # gate-bulk overlap)
    keeper_on = OXIDE + 2 * SIDE
    keeper_off = OXIDE + 2 * SIDE + SIDE + GATE_BULK
    inverter = 2 * (OXIDE + 2 * SIDE + SIDE + GATE_BULK)
    assert terms["devices"] == close((keeper_on + keeper_off + inverter) * VDD)
    # drains of the writer and the keeper on the kept net
    assert terms["junction"] == close(2 * JUNCTION)


def test_known_pc_gross_estimate_of_the_half_latch(kit):
    terms = hand.pc_gross_estimate(latch_netlist(None), kit, VDD)
    # In the edge that writes eval: XI1 one gate edge, XI2 two and its oxide, XW1 none, because held rises with
    # PC, XW2 one at VDD and one at twice VDD and its oxide, and all four gate-bulk overlaps. The other edge mirrors.
    assert terms["gates"] == close((6 * SIDE + 4 * GATE_BULK + 2 * OXIDE) * VDD)
    # Cw4 at twice VDD in the edge that writes eval, while held_n falls, and nothing in the other
    assert terms["wiring"] == close(0.25e-15 * 2 * VDD / 2)
    assert terms["wiring_pc_n"] == close(1e-15 * 2 * VDD)
    assert terms["junction"] == close(2 * JUNCTION)
    # XC1 channel and both gate edges, XC2 gate edge and gate-bulk, junctions of XC1, XI1 and XW1 on eval. held and
    # Cw3 are the keepers'.
    assert terms["group"] == close((OXIDE + 3 * SIDE + GATE_BULK) * VDD + 3 * JUNCTION)


def test_kept_net_capacitance_goes_to_the_keepers(tmp_path, kit):
    wider = latch_netlist(tmp_path, "Cw1 held VSS 2f", "Cw1 held VSS 3f")
    assert hand.pc_gross_estimate(wider, kit, VDD) == \
        pytest.approx(hand.pc_gross_estimate(latch_netlist(None), kit, VDD), rel=1e-12, abs=0)
    difference = hand.keep_estimate(wider, kit, VDD)["wiring"] - hand.keep_estimate(latch_netlist(None), kit,
                                                                                     VDD)["wiring"]
    assert difference == close(1e-15 * VDD / 2)


def test_coupling_between_nets_that_rise_together_counts_nowhere(tmp_path, kit):
    wider = latch_netlist(tmp_path, "Cw3 eval held 1f", "Cw3 eval held 5f")
    for estimate in (hand.pc_gross_estimate, hand.keep_estimate):
        assert estimate(wider, kit, VDD) == pytest.approx(estimate(latch_netlist(None), kit, VDD), rel=1e-12, abs=0)


@pytest.mark.parametrize("net, writes, step", [("held_n", "eval", 2), ("held_n", "eval_n", 0), ("held", "eval_n", 2),
                                               ("held", "eval", 0)])
def test_coupling_from_pc_to_a_kept_net(tmp_path, kit, net, writes, step):
    # the kept net of the group written low falls while PC rises, and that of the group written rises with it
    text = LATCH_CELL.read_text()
    assert "Cw4 PC held_n 0.25f\n" in text
    found = []
    for cell in (text.replace("Cw4 PC held_n 0.25f\n", ""), text.replace("Cw4 PC held_n 0.25f", f"Cw4 PC {net} 1f")):
        frame, group = written(netlist(tmp_path, cell), kit, writes)
        found.append(hand.pc_edge_charge(netlist(tmp_path, cell), kit, VDD, frame, group)["wiring"])
    assert found[1] - found[0] == pytest.approx(1e-15 * step * VDD, rel=1e-9, abs=1e-30)


def test_the_output_of_a_kept_net_moves_against_it(tmp_path, kit):
    # Y_N falls as held rises, but without the nmos of its inverter it is taken to stand still
    text = LATCH_CELL.read_text()
    inverter_nmos = "XO4 Y_N held VSS VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u\n"
    assert inverter_nmos in text and "Cw5 Y_N held 0.5f" in text
    for cell, step in ((text, 2), (text.replace(inverter_nmos, ""), 1)):
        base = hand.keep_estimate(netlist(tmp_path, cell), kit, VDD)
        wider = hand.keep_estimate(netlist(tmp_path, cell.replace("Cw5 Y_N held 0.5f", "Cw5 Y_N held 1.5f")), kit,
                                   VDD)
        assert wider["wiring"] - base["wiring"] == close(1e-15 * step * VDD / 2)


def test_output_levels_follow_the_inverters(kit):
    cell = latch_netlist(None)
    frame, group = written(cell, kit, "held")
    start, end = hand.edge_levels(cell, kit, frame, group, VDD)
    assert (start["held"], start["held_n"], start["y"], start["y_n"]) == (0.0, VDD, 0.0, VDD)
    assert (end["held"], end["held_n"], end["y"], end["y_n"]) == (VDD, 0.0, VDD, 0.0)
    assert (start["eval_n"], end["eval_n"], start["a"], start["a_n"]) == (0.0, 0.0, VDD, 0.0)


def test_a_cell_without_keepers_has_no_keeper_charge(kit):
    assert hand.pc_frame(pc_netlist(None), kit).keepers == []
    assert hand.keep_estimate(pc_netlist(None), kit, VDD) == dict.fromkeys(hand.KEEP_TERMS, 0.0)


def test_pc_n_as_a_strap_alone(tmp_path, kit):
    terms, gates = hand.pcn_estimate(latch_netlist(None), kit, VDD)
    assert gates == 0
    assert terms == {"oxide": 0.0, "overlap": 0.0, "wiring_pc": close(1e-15 * 2 * VDD), "wiring": 0.0}
    # a kept net stands still while PC_N rises, and an evaluated node follows PC down in half of the cycles
    more = latch_netlist(tmp_path, "Cw5 Y_N held 0.5f", "Cw5 Y_N held 0.5f\nCw6 PC_N held 1f\nCw7 PC_N eval 1f")
    terms, _ = hand.pcn_estimate(more, kit, VDD)
    assert terms["wiring"] == close(1e-15 * VDD + 1e-15 * 1.5 * VDD)


KEEPER = "XK1 held held_n VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u"


@pytest.mark.parametrize("old, new, message", [
    (KEEPER, KEEPER.replace("held held_n VST", "held held VST"), "VST reaches eval, held through a channel other "
                                                                "than a pmos keeper"),
    (KEEPER, KEEPER.replace("held held_n VST VDD tst_pmos", "held held_n VST VSS tst_nmos"),
     "VST reaches eval, held through a channel other than a pmos keeper"),
    (KEEPER, KEEPER.replace("held held_n VST", "held A VST"), "other than a pmos keeper gated by the other group"),
    (KEEPER, KEEPER.replace("held held_n VST", "held eval_n VST"), "which no keeper of the other group holds"),
    (KEEPER + "\n", "", "XK2: the keeper of held_n is gated by held, which no keeper of the other group holds"),
    (KEEPER, KEEPER.replace("held held_n VST", "eval held_n VST"), "VST reaches eval through a channel, and so does"),
    ("Cw5 Y_N held 0.5f", "XR1 held A_N VSS VSS tst_nmos w=1u l=1u", "VSS reaches eval, held through a channel"),
    ("Cw5 Y_N held 0.5f", "XR1 held_n VSS PC_N VDD tst_pmos w=1u l=1u", "PC_N reaches eval_n, held_n through"),
    (KEEPER, KEEPER.replace("VST VDD tst_pmos", "VST PC tst_pmos"), "bulk PC is not a static rail"),
    (KEEPER, KEEPER.replace("tst_pmos", "tst_pfet"), "no subcircuit tst_pfet"),
])
def test_what_the_half_latch_estimates_do_not_cover_fails(tmp_path, kit, old, new, message):
    with pytest.raises(hand.HandError, match=message):
        cell = latch_netlist(tmp_path, old, new)
        hand.pc_gross_estimate(cell, kit, VDD)
        hand.keep_estimate(cell, kit, VDD)


# GARBLED AND MISSING INPUTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no such netlist"):
        hand.read_netlist(tmp_path / "absent.spice", "flq_bufn_1")


def test_missing_cell_fails():
    with pytest.raises(hand.HandError, match="no subcircuit flq_bufp_1"):
        hand.read_netlist(CELL, "flq_bufp_1")


@pytest.mark.parametrize("line", ["Cw1 PC_N VSS", "Cw1 PC_N VSS 2x?", "Cw1 PC_N VSS two", "Cw1 PC_N VSS -2f",
                                  "Cw1 PC_N VSS 2f 3f", "Cw1 PC_N VSS 0"])
def test_garbled_capacitor_line_fails(tmp_path, line):
    with pytest.raises(hand.HandError, match="Cw1|capacitor"):
        netlist(tmp_path, edited("Cw1 PC_N VSS 2f", line))


@pytest.mark.parametrize("line", ["R1 PC_N VSS 10", "XT2 held PC_N tst_pmos w=1u", "XT2 a b c d tst_pmos w=fast"])
def test_unread_element_fails(tmp_path, line):
    with pytest.raises(hand.HandError):
        netlist(tmp_path, edited("Cw1 PC_N VSS 2f", line))


def test_a_net_with_no_device_fails(tmp_path):
    with pytest.raises(hand.HandError, match="net floating is on no device"):
        netlist(tmp_path, edited("Cw1 PC_N VSS 2f", "Cw1 PC_N floating 2f"))


def test_unended_subcircuit_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no .ends"):
        netlist(tmp_path, edited(".ends flq_bufn_1", ""))


def test_missing_model_parameter_fails(tmp_path):
    kit_folder = tmp_path / "kit"
    kit_folder.mkdir()
    for name in ("corner.lib", "tst_mod.lib"):
        (kit_folder / name).write_text((CASES / "kit" / name).read_text())
    parameters = (CASES / "kit" / "tst_parm.lib").read_text()
    (kit_folder / "tst_parm.lib").write_text(parameters.replace("epsroxo = 3.9 toxo", "epsroxo = 3.9 tox"))
    (tmp_path / "header.spice").write_text(f".lib {kit_folder / 'corner.lib'} mos_tt\n")
    with pytest.raises(hand.HandError, match="has no parameter toxo"):
        hand.pcn_estimate(netlist(None), hand.Kit(tmp_path / "header.spice"), VDD)


def test_missing_corner_parameter_fails(tmp_path):
    kit_folder = tmp_path / "kit"
    kit_folder.mkdir()
    for name in ("tst_mod.lib", "tst_parm.lib"):
        (kit_folder / name).write_text((CASES / "kit" / name).read_text())
    (kit_folder / "corner.lib").write_text(".LIB mos_tt\n.include tst_mod.lib\n.ENDL mos_tt\n")
    (tmp_path / "header.spice").write_text(f".lib {kit_folder / 'corner.lib'} mos_tt\n")
    with pytest.raises(hand.HandError, match="no parameter tst_toxo"):
        hand.pcn_estimate(netlist(None), hand.Kit(tmp_path / "header.spice"), VDD)


@pytest.mark.parametrize("text, message", [
    (".lib {kit} mos_xx\n", "no section mos_xx"),
    (".lib {folder}/absent.lib mos_tt\n", "no such model file"),
])
def test_missing_corner_fails(tmp_path, text, message):
    (tmp_path / "header.spice").write_text(text.format(kit=CASES / "kit" / "corner.lib", folder=tmp_path))
    with pytest.raises(hand.HandError, match=message):
        hand.Kit(tmp_path / "header.spice")


def test_device_of_an_unknown_model_fails(tmp_path, kit):
    text = edited("XT1 held PC_N eval VDD tst_pmos", "XT1 held PC_N eval VDD tst_pfet")
    with pytest.raises(hand.HandError, match="no subcircuit tst_pfet"):
        hand.pcn_estimate(netlist(tmp_path, text), kit, VDD)


# MEASUREMENT

def write_run(folder, data, pcn_amps, vst_amps, stop=hand.CYCLES * 4 * hand.QUARTER, pc_farads=0.0, samples=10,
              columns="time v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1)"):
    """One run of samples points a quarter. PC drives pc_farads to ground, so it delivers the charge while it rises
    and takes it back while it falls. A negative pc_farads swaps the two edges."""
    quarter = hand.QUARTER
    lines = [columns]
    steps = round(stop / (quarter / samples))
    for step in range(steps + 1):
        time = step * quarter / samples
        phase = (step % (4 * samples)) / samples
        clock = VDD * min(phase, 1.0) if phase < 2 else VDD * max(3.0 - phase, 0.0)
        rising = 2 <= phase < 3
        slope = VDD / quarter if phase < 1 else -VDD / quarter if rising else 0.0
        values = {"time": time, "v(pc1)": clock, "v(pcn1)": VDD - clock, "v(vst1)": VDD,
                  "i(vpc1)": -pc_farads * slope, "i(vpcn1)": -pcn_amps if rising else 0.0, "i(vvst1)": -vst_amps}
        lines.append(" ".join(f"{values[name]:.9e}" for name in columns.split()))
    (folder / f"hand_{hand.FREQUENCY_MHZ}mhz_{data}.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("samples", [10, 40])
def test_measurement_counts_pc_n_while_it_rises_and_vst_whole_cycles(tmp_path, samples):
    write_run(tmp_path, "toggle", 2e-6, 1e-6, samples=samples)
    figures = hand.measure(tmp_path, "toggle", VDD)
    assert figures["cycles"] == hand.CYCLES - hand.WARMUP
    # The PC_N current stops at the end of the rise quarter, and the trapezoidal sum takes that step as a ramp
    # over the last sample interval. With n samples a quarter it counts n - 1/2 of the n intervals, which is 5%
    # short at 10 samples and 1.25% at 40.
    rising = 2e-6 * hand.QUARTER * (samples - 0.5) / samples
    assert figures["pcn_charge"] == pytest.approx(rising, rel=1e-6, abs=0)
    assert figures["vst_energy"] == pytest.approx(VDD * 1e-6 * 4 * hand.QUARTER, rel=1e-6, abs=0)


@pytest.mark.parametrize("samples", [40, 400])
def test_measurement_of_pc_gross_by_quarter(tmp_path, samples):
    # The current steps at the corners of the trapezoid, and the trapezoidal sum takes each step as a ramp over
    # one sample interval. With n samples a quarter the charge loses half an interval's worth (1 - 1/2n), and the
    # energy, whose power also ramps with PC, loses 1/n.
    write_run(tmp_path, "toggle", 0.0, 0.0, pc_farads=10e-15, samples=samples)
    figures = hand.measure(tmp_path, "toggle", VDD)
    assert figures["pc_gross"]["rise"] == pytest.approx(10e-15 * VDD ** 2 / 2 * (1 - 1 / samples), rel=1e-6, abs=0)
    for quarter in ("high", "fall", "low"):
        assert figures["pc_gross"][quarter] == pytest.approx(0, abs=1e-30)
    assert figures["pc_rise_charge"] == pytest.approx(10e-15 * VDD * (1 - 1 / (2 * samples)), rel=1e-6, abs=0)
    assert figures["pc_kept"] == pytest.approx(0, abs=1e-3 * 10e-15 * VDD)


def test_a_run_without_pc_current_fails(tmp_path):
    write_run(tmp_path, "toggle", 2e-6, 1e-6, columns="time v(pc1) v(pcn1) v(vst1) i(vpcn1) i(vvst1)")
    with pytest.raises(hand.HandError, match="no PC current"):
        hand.measure(tmp_path, "toggle", VDD)


# PC GROSS BAND
# A capacitor on PC, measured as the bench measures, against the estimate Q V / 2 that stands for it.

def pc_gross_band():
    configuration = tomllib.loads((ROOT / "signoff" / "first.toml").read_text())
    rows = [row for row in configuration["spec"] if row["name"] == "hand_pc_gross_ratio"]
    goals = [goal for goal in configuration["goal"] if goal["figure"] == "spec.hand_pc_gross_ratio"]
    assert len(rows) == len(goals) == 1
    assert rows[0]["figure"] == "stage_hand.pc_gross_ratio"
    assert (rows[0]["min"], rows[0]["max"]) == (goals[0]["min"], goals[0]["max"])
    return rows[0]["min"], rows[0]["max"]


def inside(ratio):
    low, high = pc_gross_band()
    return low <= ratio <= high


@pytest.mark.parametrize("ratio, expected", [(0.70, False), (0.72, True), (1.40, True), (1.42, False)])
def test_pc_gross_band(ratio, expected):
    assert inside(ratio) == expected


def test_band_catches_a_factor_of_two_and_a_swapped_edge(tmp_path):
    farads = 10e-15
    estimate = farads * VDD * VDD / 2
    write_run(tmp_path, "toggle", 0.0, 0.0, pc_farads=farads, samples=400)
    gross = hand.measure(tmp_path, "toggle", VDD)["pc_gross"]
    assert inside(gross["rise"] / estimate)
    assert not inside(gross["rise"] / (2 * estimate))     # Q V in place of Q V / 2
    assert not inside(gross["rise"] / (estimate / 2))
    assert not inside(gross["fall"] / estimate)           # the falling edge
    assert not inside((gross["rise"] + gross["high"] + gross["fall"] + gross["low"]) / (4 * estimate))

    # a current of the wrong sign puts the delivered energy on the falling edge
    write_run(tmp_path, "toggle", 0.0, 0.0, pc_farads=-farads, samples=400)
    assert not inside(hand.measure(tmp_path, "toggle", VDD)["pc_gross"]["rise"] / estimate)

    # the same capacitance on PC_N, counted as the PC_N line counts it, charge while it rises times VDD
    write_run(tmp_path, "toggle", farads * VDD / hand.QUARTER, 0.0, samples=400)
    assert not inside(hand.measure(tmp_path, "toggle", VDD)["pcn_charge"] * VDD / estimate)


def test_a_run_that_stops_early_fails(tmp_path):
    write_run(tmp_path, "toggle", 2e-6, 1e-6, stop=(hand.CYCLES - 1) * 4 * hand.QUARTER)
    with pytest.raises(hand.HandError, match="short of"):
        hand.measure(tmp_path, "toggle", VDD)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(hand.energy.MeasureError):
        hand.measure(tmp_path, "idle", VDD)


# PATHS FROM PC

def path_netlist(text=None, kept=frozenset()):
    return hand.pc_path_netlist(PC_CELL.read_text() if text is None else text, "flq_bufn_1", kept)


def test_each_channel_on_pc_gets_a_source_in_series():
    original = PC_CELL.read_text().splitlines()
    text, sources, keepers, writers = path_netlist()
    lines = text.splitlines()
    assert sources == {"vpath0": "eval", "vpath1": "eval_n"}
    assert keepers == writers == {}
    assert "XC1 eval eval_n pc_path0 VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in lines
    assert "XC2 eval_n eval pc_path1 VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in lines
    assert lines[-4:] == ["* 0 V sources in series with the channels on PC, the keepers and the writers",
                          "Vpath0 PC pc_path0 0", "Vpath1 PC pc_path1 0", ".ends flq_bufn_1"]

    # gates on PC, the port list and every other line stay as they were
    assert "XI1 eval PC A VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in lines
    assert [line for line in original if not line.startswith(("XC1", "XC2"))] == \
        [line for line in lines[:-4] + lines[-1:] if not line.startswith(("XC1", "XC2"))]


def test_a_drain_on_pc_gets_the_source():
    text, sources, _, _ = path_netlist(edited("XC1 eval eval_n PC VDD", "XC1 PC eval_n eval VDD", PC_CELL))
    assert sources["vpath0"] == "eval"
    assert "XC1 pc_path0 eval_n eval VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in text.splitlines()


def test_a_continued_device_line_is_joined():
    text, _, _, _ = path_netlist(edited("XC1 eval eval_n PC VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u",
                                  "XC1 eval eval_n\n+ PC VDD tst_pmos w=1u l=1u\n+ ad=1p pd=4u as=1p ps=4u", PC_CELL))
    assert "XC1 eval eval_n pc_path0 VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in text.splitlines()
    assert not any(line.startswith("+") for line in text.splitlines())


def test_a_taken_net_name_is_skipped():
    text, sources, _, _ = path_netlist(edited("XO1 Y eval_n VSS VSS", "XO1 Y eval_n pc_path0 VSS", PC_CELL))
    assert sorted(sources) == ["vpath1", "vpath2"]
    assert "Vpath1 PC pc_path1 0" in text.splitlines()


def test_other_subcircuits_stay_as_they_were():
    other = ".subckt flq_bufp_1 Y PC VDD\nXP1 Y VDD PC VDD tst_pmos w=1u l=1u\n.ends flq_bufp_1\n"
    text, sources, _, _ = path_netlist(other + PC_CELL.read_text())
    assert text.startswith(other)
    assert len(sources) == 2


def test_the_paths_fall_into_the_groups(kit):
    currents, voltages, keeps, writes = hand.path_vectors(pc_netlist(None), kit, path_netlist()[1])
    groups = hand.pc_groups(pc_netlist(None), kit)
    assert currents == {"i(v.x1.vpath0)": groups.index({"eval"}), "i(v.x1.vpath1)": groups.index({"eval_n"})}
    assert voltages == {"v(x1.eval)": groups.index({"eval"}), "v(x1.eval_n)": groups.index({"eval_n"})}
    assert keeps == writes == {}


def test_pc_on_no_channel_fails():
    text = edited("XC1 eval eval_n PC VDD", "XC1 eval eval_n VDD VDD", PC_CELL)
    text = text.replace("XC2 eval_n eval PC VDD", "XC2 eval_n eval VDD VDD")
    with pytest.raises(hand.HandError, match="PC is on no channel"):
        path_netlist(text)


@pytest.mark.parametrize("new, message", [
    ("XC1 PC eval_n PC VDD", "both ends of its channel are on PC"),
    ("XC1 eval eval_n PC m=1 VDD", "a parameter stands among its nets"),
    ("XC1 eval eval_n PC", "not a four-terminal device"),
])
def test_a_netlist_the_rewrite_does_not_cover_fails(new, message):
    with pytest.raises(hand.HandError, match=message):
        path_netlist(edited("XC1 eval eval_n PC VDD", new, PC_CELL))


def test_keepers_and_writers_get_sources_in_series(kit):
    original = LATCH_CELL.read_text().splitlines()
    frame = hand.pc_frame(latch_netlist(None), kit)
    text, sources, keepers, writers = hand.pc_path_netlist(LATCH_CELL.read_text(), "flq_bufn_1",
                                                           frame.kept(0) | frame.kept(1))
    lines = text.splitlines()
    assert sources == {"vpath0": "eval", "vpath1": "eval_n"}
    assert writers == {"vwrite2": "held", "vwrite3": "held_n"}
    assert keepers == {"vkeep4": "held", "vkeep5": "held_n"}
    assert "XW1 eval PC write_path2 VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in lines
    assert "XK2 held_n held keep_path5 VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u" in lines
    # each source's positive terminal faces the net that delivers the current
    assert lines[-8:] == ["* 0 V sources in series with the channels on PC, the keepers and the writers",
                          "Vpath0 PC pc_path0 0", "Vpath1 PC pc_path1 0", "Vwrite2 write_path2 held 0",
                          "Vwrite3 write_path3 held_n 0", "Vkeep4 VST keep_path4 0", "Vkeep5 VST keep_path5 0",
                          ".ends flq_bufn_1"]
    # the inverters on the kept nets stay as they were
    changed = ("XC1", "XC2", "XW1", "XW2", "XK1", "XK2")
    assert [line for line in original if not line.startswith(changed)] == \
        [line for line in lines[:-8] + lines[-1:] if not line.startswith(changed)]

    currents, voltages, keeps, writes = hand.path_vectors(latch_netlist(None), kit, sources, keepers, writers)
    groups = frame.groups
    held, held_n = (next(index for index, group in enumerate(groups) if net in group) for net in ("held", "held_n"))
    assert keeps == {"i(v.x1.vkeep4)": held, "i(v.x1.vkeep5)": held_n}
    assert writes == {"i(v.x1.vwrite2)": held, "i(v.x1.vwrite3)": held_n}
    assert voltages == {"v(x1.eval)": held, "v(x1.eval_n)": held_n}


def test_without_kept_nets_no_keeper_gets_a_source():
    _, sources, keepers, writers = hand.pc_path_netlist(LATCH_CELL.read_text(), "flq_bufn_1")
    assert len(sources) == 2 and keepers == writers == {}


# SPLIT OF THE RISE QUARTER
# Path p into group p carries WRITTEN[p] in a cycle that writes group p and OTHER[p] in one that does not, PC
# delivers those and REST. The currents change in the middle of the low quarter, so each rise quarter sees a
# constant current against a linear ramp, which the trapezoidal sum takes exactly.

WRITTEN, OTHER, REST = (3e-6, 5e-6), (1e-6, 2e-6), 4e-6
CURRENTS = {"i(v.x1.vpath0)": 0, "i(v.x1.vpath1)": 1}
VOLTAGES = {"v(x1.eval)": 0, "v(x1.eval_n)": 1}


def close(value):
    # pytest.approx keeps its absolute tolerance of 1e-12 beside rel, which would pass any figure in fJ or fC
    return pytest.approx(value, rel=1e-9, abs=0)


def split_columns(order, swing=1.0, samples=10):
    """Columns of a toggling run whose cycle k writes group int(order[k]); the written node follows PC times
    swing."""
    quarter = hand.QUARTER
    columns = {name: [] for name in ("time", "v(pc1)", "i(vpc1)", *CURRENTS, *VOLTAGES)}
    for step in range(hand.CYCLES * 4 * samples + 1):
        phase = (step % (4 * samples)) / samples
        clock = VDD * min(phase, 1.0) if phase < 2 else VDD * max(3.0 - phase, 0.0)
        cycle = min(step // (4 * samples), hand.CYCLES - 1)
        ahead = min((step + samples // 2) // (4 * samples), hand.CYCLES - 1)
        amps = [WRITTEN[group] if int(order[ahead]) == group else OTHER[group] for group in (0, 1)]
        columns["time"].append(step * quarter / samples)
        columns["v(pc1)"].append(clock)
        columns["i(vpc1)"].append(-(sum(amps) + REST))
        for name, group in CURRENTS.items():
            columns[name].append(amps[group])
        for name, group in VOLTAGES.items():
            columns[name].append(swing * clock if int(order[cycle]) == group else 0.0)
    return columns


def write_columns(folder, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][index]:.12e}" for name in names)
                                 for index in range(len(columns["time"]))]
    (folder / f"hand_{hand.FREQUENCY_MHZ}mhz_toggle.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", ["010101", "101010", "000110", "111001"])
def test_rise_split_follows_the_written_group(order):
    split = hand.rise_split(split_columns(order), VDD, CURRENTS, VOLTAGES)
    ramp = VDD * hand.QUARTER / 2
    assert split["write"] == close((sum(WRITTEN) / 2 * ramp, sum(WRITTEN) / 2 * hand.QUARTER))
    assert split["other"] == close((sum(OTHER) / 2 * ramp, sum(OTHER) / 2 * hand.QUARTER))
    assert split["rest"] == close((REST * ramp, REST * hand.QUARTER))


def test_rise_split_takes_the_path_into_the_written_group():
    # a path into group 0 twice as strong, with either group written first
    for first in (0, 1):
        columns = split_columns(f"{first}{first}{first}{1 - first}{first}{1 - first}")
        columns["i(v.x1.vpath0)"] = [amps * 2 for amps in columns["i(v.x1.vpath0)"]]
        columns["i(vpc1)"] = [total - path / 2 for total, path in zip(columns["i(vpc1)"], columns["i(v.x1.vpath0)"])]
        split = hand.rise_split(columns, VDD, CURRENTS, VOLTAGES)
        write = (2 * WRITTEN[0] + WRITTEN[1]) / 2 * hand.QUARTER
        other = (2 * OTHER[0] + OTHER[1]) / 2 * hand.QUARTER
        assert split["write"][1] == close(write)
        assert split["other"][1] == close(other)
        assert split["rest"][1] == close(REST * hand.QUARTER)


def test_a_group_is_written_past_half_of_vdd():
    assert hand.rise_split(split_columns("010101", swing=0.51), VDD, CURRENTS, VOLTAGES)
    with pytest.raises(hand.HandError, match="no group rises"):
        hand.rise_split(split_columns("010101", swing=0.49), VDD, CURRENTS, VOLTAGES)


def test_both_groups_rising_fails():
    columns = split_columns("010101")
    columns["v(x1.eval_n)"] = list(columns["v(pc1)"])
    with pytest.raises(hand.HandError, match="each group rises"):
        hand.rise_split(columns, VDD, CURRENTS, VOLTAGES)


def test_nets_of_one_group_that_disagree_fail():
    columns = split_columns("010101")
    columns["v(x1.boot1)"] = [0.0] * len(columns["time"])
    with pytest.raises(hand.HandError, match="disagree"):
        hand.rise_split(columns, VDD, CURRENTS, VOLTAGES | {"v(x1.boot1)": 0})


def test_one_group_written_more_often_fails():
    with pytest.raises(hand.HandError, match="writes one group in 3 of 4 cycles"):
        hand.rise_split(split_columns("000100"), VDD, CURRENTS, VOLTAGES)


@pytest.mark.parametrize("name, message", [("i(v.x1.vpath1)", r"holds no i\(v.x1.vpath1\)"),
                                           ("v(x1.eval)", r"holds no v\(x1.eval\)"), ("i(vpc1)", "no PC current")])
def test_a_missing_column_fails_the_split(tmp_path, name, message):
    columns = split_columns("010101")
    del columns[name]
    write_columns(tmp_path, columns)
    with pytest.raises(hand.HandError, match=message):
        hand.measure(tmp_path, "toggle", VDD, CURRENTS, VOLTAGES)
    with pytest.raises(hand.HandError, match=f"holds no {re.escape(name)}"):
        hand.rise_split(columns, VDD, CURRENTS, VOLTAGES)


def test_split_through_the_run_file(tmp_path):
    write_columns(tmp_path, split_columns("101010"))
    figures = hand.measure(tmp_path, "toggle", VDD, CURRENTS, VOLTAGES)
    total = sum(WRITTEN) / 2 + sum(OTHER) / 2 + REST
    assert sum(charge for _, charge in figures["split"].values()) == close(figures["pc_rise_charge"])
    assert figures["pc_rise_charge"] == close(total * hand.QUARTER)
    assert sum(joules for joules, _ in figures["split"].values()) == close(figures["pc_net_rise"])


def test_a_garbled_run_file_fails_the_split(tmp_path):
    write_columns(tmp_path, split_columns("101010"))
    run = tmp_path / f"hand_{hand.FREQUENCY_MHZ}mhz_toggle.dat"
    lines = run.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 1.0e-3x"
    run.write_text("\n".join(lines) + "\n")
    with pytest.raises(hand.energy.MeasureError, match="is not a number"):
        hand.measure(tmp_path, "toggle", VDD, CURRENTS, VOLTAGES)


# SPLIT OF THE KEEPERS
# The keeper of group p carries KEEP_WRITTEN[p] in a cycle that writes group p and KEEP_OTHER[p] in one that does
# not, and its writer passes WRITER[p] or WRITER_OTHER[p] into its kept net. They change in the middle of the low
# quarter with the currents on PC, so a whole cycle holds three and a half quarters of its own current and half a
# quarter of the next cycle's. The trapezoidal sum takes that step as a ramp over one sample interval, which moves
# half an interval from the one to the other.

KEEP_WRITTEN, KEEP_OTHER = (2e-6, 7e-6), (3e-6, 11e-6)
WRITER, WRITER_OTHER = (1e-6, 4e-6), (-5e-6, -6e-6)
KEEPS = {"i(v.x1.vkeep4)": 0, "i(v.x1.vkeep5)": 1}
WRITES = {"i(v.x1.vwrite2)": 0, "i(v.x1.vwrite3)": 1}


def keep_columns(order, samples=10):
    columns = split_columns(order, samples=samples)
    steps = len(columns["time"])
    columns["v(vst1)"] = [VDD] * steps
    for name in (*KEEPS, *WRITES):
        columns[name] = []
    for step in range(steps):
        ahead = min((step + samples // 2) // (4 * samples), hand.CYCLES - 1)
        for name, group in KEEPS.items():
            columns[name].append((KEEP_WRITTEN if int(order[ahead]) == group else KEEP_OTHER)[group])
        for name, group in WRITES.items():
            columns[name].append((WRITER if int(order[ahead]) == group else WRITER_OTHER)[group])
    return columns


def expected_keep(order, samples=10):
    cycles = range(hand.WARMUP, hand.CYCLES)
    quarter = hand.QUARTER
    interval = quarter / samples
    totals = dict.fromkeys(("write_rise", "other_rise", "write", "other"), 0.0)
    writer = 0.0
    for cycle in cycles:
        group = int(order[cycle])
        following = int(order[min(cycle + 1, hand.CYCLES - 1)])
        for kept in (0, 1):
            account = "write" if kept == group else "other"
            own = (KEEP_WRITTEN if kept == group else KEEP_OTHER)[kept]
            later = (KEEP_WRITTEN if kept == following else KEEP_OTHER)[kept]
            totals[account + "_rise"] += own * quarter
            totals[account] += own * (3.5 * quarter - interval / 2) + later * (0.5 * quarter + interval / 2)
        writer += WRITER[group] * quarter
    return {account: coulombs / len(cycles) for account, coulombs in totals.items()}, writer / len(cycles)


@pytest.mark.parametrize("order", ["010101", "101010", "000110", "111001"])
def test_keep_split_follows_the_written_group(order):
    accounts, writer = hand.keep_split(keep_columns(order), VDD, KEEPS, WRITES, VOLTAGES)
    expected, expected_writer = expected_keep(order)
    for account, coulombs in expected.items():
        assert accounts[account] == close((coulombs * VDD, coulombs))
    assert writer == close(expected_writer)


@pytest.mark.parametrize("first", [0, 1])
def test_keep_split_takes_the_keeper_of_the_written_group(first):
    # one group's keeper carries more in either role, and either group is written first
    order = f"{first}{first}{first}{1 - first}{first}{1 - first}"
    accounts, writer = hand.keep_split(keep_columns(order), VDD, KEEPS, WRITES, VOLTAGES)
    assert accounts["write_rise"][1] == close(sum(KEEP_WRITTEN) / 2 * hand.QUARTER)
    assert accounts["other_rise"][1] == close(sum(KEEP_OTHER) / 2 * hand.QUARTER)
    assert writer == close(sum(WRITER) / 2 * hand.QUARTER)


@pytest.mark.parametrize("name", ["i(v.x1.vkeep5)", "i(v.x1.vwrite2)", "v(vst1)", "v(x1.eval_n)"])
def test_a_missing_column_fails_the_keep_split(tmp_path, name):
    columns = keep_columns("010101")
    del columns[name]
    with pytest.raises(hand.HandError, match=f"holds no {re.escape(name)}"):
        hand.keep_split(columns, VDD, KEEPS, WRITES, VOLTAGES)
    write_columns(tmp_path, columns)
    with pytest.raises(hand.HandError, match=f"holds no {re.escape(name)}"):
        hand.measure(tmp_path, "toggle", VDD, CURRENTS, VOLTAGES, KEEPS, WRITES)


@pytest.mark.parametrize("keeps, writes", [({"i(v.x1.vkeep4)": 0}, WRITES), (KEEPS, {"i(v.x1.vwrite3)": 1}),
                                           ({"i(v.x1.vkeep4)": 0, "i(v.x1.vkeep5)": 0}, WRITES)])
def test_a_keeper_or_writer_in_one_group_only_fails(keeps, writes):
    with pytest.raises(hand.HandError, match="a keeper and a writer in each of the two groups"):
        hand.keep_split(keep_columns("010101"), VDD, keeps, writes, VOLTAGES)


def test_keep_split_through_the_run_file(tmp_path):
    write_columns(tmp_path, keep_columns("101010"))
    figures = hand.measure(tmp_path, "toggle", VDD, CURRENTS, VOLTAGES, KEEPS, WRITES)
    expected, expected_writer = expected_keep("101010")
    assert figures["keep"]["other"] == close((expected["other"] * VDD, expected["other"]))
    assert figures["writer"] == close(expected_writer)


def test_a_garbled_run_file_fails_the_keep_split(tmp_path):
    write_columns(tmp_path, keep_columns("101010"))
    run = tmp_path / f"hand_{hand.FREQUENCY_MHZ}mhz_toggle.dat"
    lines = run.read_text().splitlines()
    lines[7] = lines[7].rsplit(" ", 1)[0] + " nan?"
    run.write_text("\n".join(lines) + "\n")
    with pytest.raises(hand.energy.MeasureError):
        hand.measure(tmp_path, "toggle", VDD, CURRENTS, VOLTAGES, KEEPS, WRITES)


# RATIOS
# Every row of a second calculation bounds its ratio to the same band, so a ratio just inside and just outside each
# end must land on its side of it.

RATIO_ROWS = {"hand_pcn_ratio": ("pcn_charge_fc", "pcn_estimate_fc", "pcn_ratio"),
              "hand_vst_ratio": ("vst_edge_fj", "vst_estimate_fj", "vst_ratio"),
              "hand_pc_gross_ratio": ("pc_gross_rise_fj", "pc_gross_estimate_fj", "pc_gross_ratio")}


def band(name):
    configuration = tomllib.loads((ROOT / "signoff" / "first.toml").read_text())
    row = next(row for row in configuration["spec"] if row["name"] == name)
    goal = next(goal for goal in configuration["goal"] if goal["figure"] == f"spec.{name}")
    assert row["figure"] == f"stage_hand.{RATIO_ROWS[name][2]}"
    assert (row["min"], row["max"]) == (goal["min"], goal["max"])
    return row["min"], row["max"]


@pytest.mark.parametrize("name", sorted(RATIO_ROWS))
@pytest.mark.parametrize("ratio, inside", [(0.709, False), (0.711, True), (1.409, True), (1.411, False)])
def test_each_ratio_just_past_each_limit(name, ratio, inside):
    results = {"pcn_charge_fc": 2.0, "pcn_estimate_fc": 2.0, "vst_edge_fj": 25.0, "vst_estimate_fj": 25.0,
               "pc_gross_rise_fj": 12.0, "pc_gross_estimate_fj": 12.0, "pc_rise_other_fj": 3.0}
    figure, estimate, printed = RATIO_ROWS[name]
    results[figure] = results[estimate] * ratio
    found = hand.ratios(results)
    least, greatest = band(name)
    assert found[printed] == close(ratio)
    assert (least <= found[printed] <= greatest) == inside


def test_ratios_without_the_group_written_low():
    results = {"pcn_charge_fc": 2.0, "pcn_estimate_fc": 2.0, "vst_edge_fj": 30.0, "vst_estimate_fj": 25.0,
               "pc_gross_rise_fj": 12.0, "pc_gross_estimate_fj": 8.0, "pc_rise_other_fj": 3.0}
    assert "vst_ratio_without_other" not in hand.ratios(results)
    found = hand.ratios(results | {"vst_keep_other_fj": 5.0})
    assert found["vst_ratio_without_other"] == close(1.0)
    assert found["pc_gross_ratio_without_other"] == close(9.0 / 8.0)


# COMMAND

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in hand.OSDI:
        (osdi / name).write_text("")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PC_CELL))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def stand_in_ngspice(folder, text):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: no such vector'\n",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'\n", "exit 0\n"])
def test_failed_simulation_exits_non_zero(signoff_environment, script, capsys):
    assert hand.main(["--ngspice", stand_in_ngspice(signoff_environment, script)]) == 1
    assert capsys.readouterr().err.startswith("hand: ")


def test_deck_holds_the_header_netlist_and_loads(signoff_environment):
    hand.main(["--ngspice", stand_in_ngspice(signoff_environment, "exit 0\n"), "--load-ff", "7"])
    run = signoff_environment / "run"
    deck = (run / "hand.sp").read_text()
    assert f".include {signoff_environment / 'header.spice'}" in deck
    assert f".include {run / 'cell_paths.spice'}" in deck
    assert (run / "cell_paths.spice").read_text() == path_netlist()[0]
    paths = "i(v.x1.vpath0) i(v.x1.vpath1) v(x1.eval) v(x1.eval_n)"
    assert f"save v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1) {paths}" in deck
    assert deck.count(f"wrdata hand_100mhz_toggle.dat v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1) {paths}") == 1
    assert deck.count("wrdata hand_100mhz_idle.dat v(pc1) v(pcn1) v(vst1) i(vpc1) ") == 1
    assert "X1 y y_n a a_n pc1 pcn1 vst1 vdd1 0 flq_bufn_1" in deck
    assert "cload=7e-15" in deck
    assert "num_threads=1" in (signoff_environment / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_missing_signoff_variable_fails(signoff_environment, monkeypatch, name):
    monkeypatch.delenv(name)
    assert hand.main(["--ngspice", stand_in_ngspice(signoff_environment, "exit 0\n")]) == 1


def test_deck_holds_the_keepers_and_writers(signoff_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(LATCH_CELL))
    hand.main(["--ngspice", stand_in_ngspice(signoff_environment, "exit 0\n")])
    run = signoff_environment / "run"
    deck = (run / "hand.sp").read_text()
    paths = ("i(v.x1.vpath0) i(v.x1.vpath1) v(x1.eval) v(x1.eval_n) i(v.x1.vkeep4) i(v.x1.vkeep5) i(v.x1.vwrite2) "
             "i(v.x1.vwrite3)")
    assert f"save v(pc1) v(pcn1) v(vst1) i(vpc1) i(vpcn1) i(vvst1) {paths}" in deck
    assert "Vkeep4 VST keep_path4 0" in (run / "cell_paths.spice").read_text()
