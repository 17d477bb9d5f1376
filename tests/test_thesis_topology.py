import importlib.util
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))

from topology import NetlistError, Subcircuit, TopologyMismatch, compare, load_subcircuit  # noqa: E402

REPOSITORY = TESTS.parent
FIXTURES = TESTS / "fixtures"
CASES = TESTS / "cases"
EXTRACTOR = FIXTURES / "extract_thesis_subckts.py"

# PORT AND MODEL MAPS
PORT_MAP = {
    "pc": "PC",
    "pbar": "PC_N",
    "ina": "A",
    "inab": "A_N",
    "inb": "B",
    "inbb": "B_N",
    "static": "VST",
    "outa": "Y",
    "outbara": "Y_N",
    "vdd": "VDD",  # global in the thesis
    "gnd": "VSS",  # global in the thesis
}
THESIS_GLOBALS = ("vdd", "gnd")
MODEL_MAP = {"nt_svt": "sg13_lv_nmos", "pt_svt": "sg13_lv_pmos"}

CELLS = {
    "flq_bufn_1": "QAPGBUFn",
    "flq_bufp_1": "QAPGBUFp",
    "flq_xor2n_1": "QAPGXOR2n",
    "flq_and2n_1": "QAPGAND2n",
}
DEVICE_COUNTS = {"flq_bufn_1": 14, "flq_bufp_1": 14, "flq_xor2n_1": 18, "flq_and2n_1": 18}
HALF_LATCH_PAIRS = {"flq_bufn_1": 12, "flq_bufp_1": 12, "flq_xor2n_1": 16, "flq_and2n_1": 16}
DRAFTS = {
    "flq_bufn_1": "draft_bufn.spice",
    "flq_bufp_1": "draft_bufp.spice",
    "flq_xor2n_1": "draft_xor2n.cdl",
    "flq_and2n_1": "draft_and2n.cdl",
}
VIEWS = {"cdl": "M", "spice": "X"}  # folder and suffix, device letter

# INTERNAL NETS, thesis name to ours
FRAME_NETS = {"B1": "boot1", "B2": "boot2", "out": "eval", "outbar": "eval_n", "outt": "held", "outbart": "held_n"}
INTERNAL_NETS = {
    "QAPGBUFn": FRAME_NETS,
    "QAPGBUFp": FRAME_NETS,
    "QAPGXOR2n": dict(FRAME_NETS, ab="tree", a="tree_n"),
    "QAPGAND2n": {"B3": "boot1", "B4": "boot2", "out1": "eval", "outbar1": "eval_n", "outt": "held",
                  "outbart": "held_n", "cb": "tree", "c": "tree_n"},
}


# EXPECTED DIFFERENCES
@dataclass(frozen=True)
class ExpectedBulk:
    thesis_subckt: str
    thesis_devices: tuple
    thesis_bulk: str
    our_bulk: str
    reason: str


CROSS_COUPLED_PMOS = (
    "flqgen architecture, Deviations from the thesis: every pmos bulk is tied to VDD as in "
    "sg13g2_stdcell. An N-well at PC potential would need 1.8 um of PWell to the next well "
    "(NW.b1) and double the cell width."
)
HOLDING_PMOS = (
    "flqgen architecture, Deviations from the thesis: every pmos bulk is tied to VDD as in "
    "sg13g2_stdcell. The source of each holding pmos stays on the static supply VST, "
    "only the bulk moves to VDD."
)

EXPECTED_BULK_DIFFERENCES = (
    ExpectedBulk("QAPGBUFn", ("xMP1", "xMP2"), "pc", "VDD", CROSS_COUPLED_PMOS),
    ExpectedBulk("QAPGBUFn", ("xMPO1", "xMPO2"), "static", "VDD", HOLDING_PMOS),
    ExpectedBulk("QAPGBUFp", ("xMPO1", "xMPO2"), "static", "VDD", HOLDING_PMOS),
    ExpectedBulk("QAPGXOR2n", ("xMP1", "xMP2"), "pc", "VDD", CROSS_COUPLED_PMOS),
    ExpectedBulk("QAPGXOR2n", ("xMPO1", "xMPO2"), "static", "VDD", HOLDING_PMOS),
    ExpectedBulk("QAPGAND2n", ("xMP3", "xMP4"), "pc", "VDD", CROSS_COUPLED_PMOS),
    ExpectedBulk("QAPGAND2n", ("xMPO1", "xMPO2"), "static", "VDD", HOLDING_PMOS),
)


@dataclass(frozen=True)
class FrameChange:
    thesis_subckt: str
    removed: tuple    # thesis devices without a counterpart
    added: tuple      # our devices without a counterpart, as "NAME DRAIN GATE SOURCE BULK MODEL"
    reason: str


HALF_LATCH = (
    "flqgen architecture, Deviations from the thesis: the half latch replaces the transmission-gate devices on "
    "PC_N, because the held nodes drooped 36 to 41% of VST from their rails and drew a steady VST current. The "
    "device on PC writes the held nodes and a cross-coupled keeper pair restores the rail that it passes poorly."
)
N_KEEPERS = ("MK1 held held_n VST VDD sg13_lv_pmos", "MK2 held_n held VST VDD sg13_lv_pmos")
P_KEEPERS = ("MK1 held held_n VSS VSS sg13_lv_nmos", "MK2 held_n held VSS VSS sg13_lv_nmos")

FRAME_CHANGES = (
    FrameChange("QAPGBUFn", ("xMNTb", "xMNbtb"), N_KEEPERS, HALF_LATCH),
    FrameChange("QAPGBUFp", ("xMNTb", "xMNbtb"), P_KEEPERS, HALF_LATCH),
    FrameChange("QAPGXOR2n", ("xMNtb", "xMNbtb"), N_KEEPERS, HALF_LATCH),
    FrameChange("QAPGAND2n", ("xMN1tb", "xMN1btb"), N_KEEPERS, HALF_LATCH),
)


# HELPERS
def without(subcircuit, names):
    return Subcircuit(subcircuit.name, subcircuit.ports, [d for d in subcircuit.devices if d.name not in names],
                      subcircuit.origin)


def apply_changes(reference, candidate, changes):
    """Take the listed devices out of both netlists; a listed device that is not there is a problem."""
    problems, removed, added = [], set(), {}
    for change in changes:
        if change.thesis_subckt != reference.name:
            continue
        removed |= set(change.removed)
        for text in change.added:
            added[text.split()[0]] = text
    thesis_names = {device.name for device in reference.devices}
    for name in sorted(removed - thesis_names):
        problems.append(f"listed removal names {name}, which {reference.name} does not have")
    # the letter of a device (M in CDL, X in SPICE) is left out of the match
    ours = {device.name[1:]: device for device in candidate.devices}
    for name, text in sorted(added.items()):
        device = ours.get(name[1:])
        if device is None:
            problems.append(f"listed addition {name} is not in our netlist")
        elif device.text().split()[1:] != text.split()[1:]:
            problems.append(f"listed addition {name} reads {device.text()!r}, not {text!r}")
    taken = {ours[name[1:]].name for name in added if name[1:] in ours}
    return without(reference, removed), without(candidate, taken), problems


def thesis_subckt(name):
    return load_subcircuit(FIXTURES / f"{name}.sp", name, set(MODEL_MAP), numeric_parameters=False,
                           device_letters="x")


def our_cell(path, cell, device_letters="M"):
    return load_subcircuit(path, cell, set(MODEL_MAP.values()), numeric_parameters=True,
                           device_letters=device_letters)


def port_map_for(reference):
    return {net: ours for net, ours in PORT_MAP.items() if net in reference.ports or net in THESIS_GLOBALS}


def check_against_thesis(path, cell, device_letters="M", listed=EXPECTED_BULK_DIFFERENCES, changes=()):
    reference = thesis_subckt(CELLS[cell])
    reference, candidate, listed_problems = apply_changes(reference, our_cell(path, cell, device_letters), changes)
    assert not listed_problems, f"{cell} against {reference.name}:\n" + "\n".join(listed_problems)
    comparison = compare(reference, candidate, port_map_for(reference), MODEL_MAP)

    found = {
        (difference.reference_device, difference.reference_bulk, difference.candidate_bulk): difference
        for difference in comparison.bulk_differences
    }
    expected = {
        (device, entry.thesis_bulk, entry.our_bulk): entry
        for entry in listed
        if entry.thesis_subckt == reference.name
        for device in entry.thesis_devices
    }

    problems = []
    for key in sorted(found.keys() - expected.keys()):
        difference = found[key]
        problems.append(
            f"unexpected bulk: {difference.candidate_device} has {difference.candidate_bulk}, "
            f"thesis {difference.reference_device} has {difference.reference_bulk} "
            f"(expected {difference.expected_bulk} in our names)")
    for key in sorted(expected.keys() - found.keys()):
        device, thesis_bulk, our_bulk = key
        if device not in comparison.pairs:
            problems.append(f"listed deviation names {device}, which {reference.name} does not have")
            continue
        ours = comparison.pairs[device]
        problems.append(
            f"listed deviation absent: thesis {device} bulk {thesis_bulk} should be {our_bulk} "
            f"in ours, but {ours} does not show it")
    assert not problems, f"{cell} against {reference.name}:\n" + "\n".join(problems)
    return comparison


def load_extractor():
    spec = importlib.util.spec_from_file_location("extract_thesis_subckts", EXTRACTOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_extractor(*arguments):
    return subprocess.run(
        [sys.executable, str(EXTRACTOR), *map(str, arguments)],
        capture_output=True, text=True, check=False)


def unmatched(report):
    thesis, ours, section = [], [], None
    for line in report.splitlines():
        if line.startswith("thesis devices without a counterpart"):
            section = thesis
        elif line.startswith("our devices without a counterpart"):
            section = ours
        elif line.startswith("  ") and section is not None:
            section.append(line.split()[0].rstrip(":"))
    return thesis, ours


def planted(tmp_path, cell, replacements):
    text = (CASES / DRAFTS[cell]).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / f"{cell}{Path(DRAFTS[cell]).suffix}"
    path.write_text(text)
    return path


# GENERATED SCHEMATICS
@pytest.mark.parametrize("view", sorted(VIEWS))
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_generated_schematic_matches_thesis(cell, view):
    path = REPOSITORY / view / f"{cell}.{view}"
    if not path.is_file():
        pytest.fail(f"{view}/{cell}.{view} is missing, so there is no schematic to compare with "
                    f"{CELLS[cell]} of the thesis. The generator writes it.")
    comparison = check_against_thesis(path, cell, VIEWS[view], changes=FRAME_CHANGES)

    assert len(comparison.pairs) == HALF_LATCH_PAIRS[cell]
    assert comparison.net_map == INTERNAL_NETS[CELLS[cell]]


def half_latch_draft(tmp_path, cell, replacements=()):
    """The draft of a cell with the PC_N devices replaced by the keepers of its gate type."""
    text = (CASES / DRAFTS[cell]).read_text()
    keepers = P_KEEPERS if cell == "flq_bufp_1" else N_KEEPERS
    lines = [line for line in text.splitlines() if not line.startswith("MTB")]
    ends = lines.index(".ENDS")
    lines[ends:ends] = [f"{keeper} w=0.30u l=0.13u ng=1 m=1" for keeper in keepers]
    text = "\n".join(lines) + "\n"
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / f"{cell}{Path(DRAFTS[cell]).suffix}"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_half_latch_draft_matches_thesis_with_the_listed_changes(tmp_path, cell):
    comparison = check_against_thesis(half_latch_draft(tmp_path, cell), cell, changes=FRAME_CHANGES)

    assert len(comparison.pairs) == HALF_LATCH_PAIRS[cell]


@pytest.mark.parametrize("old, new, complaint", [
    ("MK1 held held_n VST", "MK1 held held VST", "listed addition MK1 reads"),
    ("MK2 held_n held VST VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1\n", "", "listed addition MK2 is not in our netlist"),
    ("MK2 held_n held VST VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1\n",
     "MK2 held_n held VST VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1\nMK3 held held_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n",
     "without a counterpart"),
    ("MT1 eval PC held", "MT1 eval PC_N held", "without a counterpart"),
], ids=["keeper_gate_on_its_own_node", "keeper_dropped", "unlisted_keeper", "writer_on_pc_n"])
def test_other_half_latch_change_fails(tmp_path, old, new, complaint):
    path = half_latch_draft(tmp_path, "flq_bufn_1", [(old, new)])

    with pytest.raises(AssertionError, match=complaint):
        check_against_thesis(path, "flq_bufn_1", changes=FRAME_CHANGES)


def test_thesis_frame_against_the_half_latch_changes_fails():
    with pytest.raises(AssertionError, match="listed addition MK1 is not in our netlist"):
        check_against_thesis(CASES / DRAFTS["flq_bufn_1"], "flq_bufn_1", changes=FRAME_CHANGES)


def test_listed_removal_of_a_device_the_thesis_lacks_fails(tmp_path):
    changes = FRAME_CHANGES + (FrameChange("QAPGBUFn", ("xMNX",), (), HALF_LATCH),)

    with pytest.raises(AssertionError, match="listed removal names xMNX, which QAPGBUFn does not have"):
        check_against_thesis(half_latch_draft(tmp_path, "flq_bufn_1"), "flq_bufn_1", changes=changes)


@pytest.mark.parametrize("view, old, new, complaint", [
    ("cdl", "MB1 boot1", "XB1 boot1", "device XB1 in a netlist of M lines"),
    ("spice", "XB1 boot1", "MB1 boot1", "device MB1 in a netlist of X lines"),
])
def test_view_with_the_other_device_letter_is_rejected(tmp_path, view, old, new, complaint):
    text = (REPOSITORY / view / f"flq_xor2n_1.{view}").read_text()
    assert old in text
    path = tmp_path / f"flq_xor2n_1.{view}"
    path.write_text(text.replace(old, new))

    with pytest.raises(NetlistError, match=complaint):
        check_against_thesis(path, "flq_xor2n_1", VIEWS[view])


def test_buffer_against_a_two_input_gate_reports_the_b_ports():
    reference = thesis_subckt("QAPGXOR2n")
    with pytest.raises(TopologyMismatch, match="missing B, B_N, extra none"):
        compare(reference, our_cell(CASES / DRAFTS["flq_bufn_1"], "flq_bufn_1"), port_map_for(reference), MODEL_MAP)


# DRAFTS AND PLANTED CHANGES
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_draft_matches_thesis(cell):
    comparison = check_against_thesis(CASES / DRAFTS[cell], cell)
    assert len(comparison.pairs) == DEVICE_COUNTS[cell]
    assert comparison.net_map == INTERNAL_NETS[CELLS[cell]]


def test_transmission_gate_on_pc_is_reported():
    with pytest.raises(TopologyMismatch) as failure:
        check_against_thesis(CASES / "bufn_tgate_on_pc.spice", "flq_bufn_1")

    report = str(failure.value)
    assert "xMNTb" in report
    assert "MTB1 eval PC held VDD sg13_lv_pmos" in report


@pytest.mark.parametrize("old, new, missing", [
    ("MN1 eval_n PC A_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\nMN2 eval PC A VSS",
     "MN1 eval_n PC A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\nMN2 eval PC A_N VSS", "xMN1"),
    ("MNO2 Y_N held VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n", "", "xMNO2"),
    ("MB1 boot1 PC eval", "MB1 boot1 PC eval_n", "xMBN"),
], ids=["inputs_swapped", "device_dropped", "boot_on_wrong_node"])
def test_other_topology_change_is_reported(tmp_path, old, new, missing):
    text = (CASES / "draft_bufn.spice").read_text()
    assert old in text
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text(text.replace(old, new))

    with pytest.raises(TopologyMismatch, match=f"without a counterpart[^\n]*\n  {missing}"):
        check_against_thesis(path, "flq_bufn_1")


def test_drain_and_source_are_interchangeable(tmp_path):
    text = (CASES / "draft_bufn.spice").read_text()
    for old, new in [("MT1 eval PC held", "MT1 held PC eval"), ("MPO2 Y_N held VST", "MPO2 VST held Y_N"),
                     ("MP1 eval_n boot1 PC", "MP1 PC boot1 eval_n")]:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text(text)

    check_against_thesis(path, "flq_bufn_1")


@pytest.mark.parametrize("old, new, complaint", [
    ("MNO1 Y held_n VSS VSS", "MNO1 Y held_n VSS VST", "unexpected bulk: MNO1 has VST"),
    ("MP1 eval_n boot1 PC VDD", "MP1 eval_n boot1 PC PC", "listed deviation absent: thesis xMP1"),
], ids=["nmos_bulk_on_vst", "cross_coupled_bulk_as_thesis"])
def test_other_bulk_difference_fails(tmp_path, old, new, complaint):
    text = (CASES / "draft_bufn.spice").read_text()
    assert old in text
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text(text.replace(old, new))

    with pytest.raises(AssertionError, match=complaint):
        check_against_thesis(path, "flq_bufn_1")


def test_listed_deviation_on_a_device_the_thesis_lacks_fails():
    listed = EXPECTED_BULK_DIFFERENCES + (
        ExpectedBulk("QAPGAND2n", ("xMP1",), "pc", "VDD", CROSS_COUPLED_PMOS),)

    with pytest.raises(AssertionError, match="listed deviation names xMP1, which QAPGAND2n does not have"):
        check_against_thesis(CASES / DRAFTS["flq_and2n_1"], "flq_and2n_1", listed=listed)


def test_parameters_in_any_order(tmp_path):
    text = (CASES / "draft_bufn.spice").read_text()
    text = text.replace("w=0.30u l=0.13u ng=1 m=1", "m=1 ng = 1 l=0.13u\n+ w=0.30u")
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text(text)

    check_against_thesis(path, "flq_bufn_1")


# Each XNOR variant is the thesis tree hung under the other evaluated node, so
# the largest partial match leaves out the isolation devices, not the tree.
@pytest.mark.parametrize("replacements", [
    [("MN3 tree B_N A", "MN3 tree B A"), ("MN4 tree B A_N", "MN4 tree B_N A_N"),
     ("MN5 tree_n B A", "MN5 tree_n B_N A"), ("MN6 tree_n B_N A_N", "MN6 tree_n B A_N")],
    [("MN3 tree B_N A ", "MN3 tree B_N A_N "), ("MN4 tree B A_N", "MN4 tree B A"),
     ("MN5 tree_n B A ", "MN5 tree_n B A_N "), ("MN6 tree_n B_N A_N", "MN6 tree_n B_N A")],
    [("MN1 eval_n PC tree_n", "MN1 eval_n PC tree"), ("MN2 eval PC tree", "MN2 eval PC tree_n")],
], ids=["b_and_b_n_swapped", "a_and_a_n_swapped", "isolation_swapped"])
def test_xnor_in_the_xor_cell_is_reported(tmp_path, replacements):
    path = planted(tmp_path, "flq_xor2n_1", replacements)

    with pytest.raises(TopologyMismatch) as failure:
        check_against_thesis(path, "flq_xor2n_1")

    assert unmatched(str(failure.value)) == (["xMN1", "xMN2"], ["MN1", "MN2"])


@pytest.mark.parametrize("cell, replacements, thesis, ours", [
    ("flq_xor2n_1", [("MN5 tree_n B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n", "")], ["xMN17"], []),
    ("flq_and2n_1", [("MN3 tree B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n", "")], ["xMN18"], []),
    ("flq_and2n_1", [("MN6 tree_n B_N B_N", "MN6 tree_n B_N A_N")], ["xMN16"], ["MN6"]),
    ("flq_and2n_1", [("MN3 tree B A", "MN3 tree B B"), ("MN4 tree B_N B", "MN4 tree B_N A"),
                     ("MN5 tree_n B A_N", "MN5 tree_n B B_N"), ("MN6 tree_n B_N B_N", "MN6 tree_n B_N A_N")],
     ["xMN15", "xMN16", "xMN17", "xMN18"], ["MN3", "MN4", "MN5", "MN6"]),
], ids=["xor_tree_device_dropped", "and_tree_device_dropped", "and_mn6_from_a_n", "or_tree_in_and"])
def test_tree_change_is_reported(tmp_path, cell, replacements, thesis, ours):
    path = planted(tmp_path, cell, replacements)

    with pytest.raises(TopologyMismatch) as failure:
        check_against_thesis(path, cell)

    assert unmatched(str(failure.value)) == (thesis, ours)


def test_tree_nets_renamed_and_devices_reordered(tmp_path):
    text = (CASES / DRAFTS["flq_xor2n_1"]).read_text()
    text = text.replace(" tree_n ", " left ").replace(" tree ", " right ")
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("M")]
    others = [line for line in lines if not line.startswith("M")]
    path = tmp_path / "flq_xor2n_1.cdl"
    path.write_text("\n".join([*others[:-1], *reversed(devices), others[-1]]) + "\n")

    comparison = check_against_thesis(path, "flq_xor2n_1")

    assert comparison.net_map["ab"] == "right"
    assert comparison.net_map["a"] == "left"


@pytest.mark.parametrize("cell, old, new, complaint", [
    ("flq_xor2n_1", "MP1 eval_n boot1 PC VDD", "MP1 eval_n boot1 PC PC", "listed deviation absent: thesis xMP1"),
    ("flq_and2n_1", "MP2 eval boot2 PC VDD", "MP2 eval boot2 PC PC", "listed deviation absent: thesis xMP4"),
    ("flq_and2n_1", "MPO2 Y_N held VST VDD", "MPO2 Y_N held VST VST", "listed deviation absent: thesis xMPO2"),
    ("flq_xor2n_1", "MN3 tree B_N A VSS", "MN3 tree B_N A VDD", "unexpected bulk: MN3 has VDD"),
    ("flq_and2n_1", "MN6 tree_n B_N B_N VSS", "MN6 tree_n B_N B_N B_N", "unexpected bulk: MN6 has B_N"),
], ids=["xor_cross_coupled_bulk_as_thesis", "and_cross_coupled_bulk_as_thesis", "and_holding_bulk_as_thesis",
        "xor_tree_bulk_on_vdd", "and_tree_bulk_on_b_n"])
def test_gate_bulk_difference_fails(tmp_path, cell, old, new, complaint):
    path = planted(tmp_path, cell, [(old, new)])

    with pytest.raises(AssertionError, match=complaint):
        check_against_thesis(path, cell)


# GARBLED AND MISSING INPUT
@pytest.mark.parametrize("old, new, complaint", [
    ("MB1 boot1 PC eval VSS", "MB1 boot1 PC eval", "must read NAME DRAIN GATE SOURCE BULK MODEL"),
    (".ENDS", "", "has no .ends"),
    ("w=0.30u l=0.13u", "w=0.30u l", "cannot read parameter 'l'"),
    ("w=0.30u", "w=0.30x", "is not a number"),
    ("sg13_lv_nmos", "sg13_hv_nmos", "model 'sg13_hv_nmos'"),
    ("MB2 boot2", "MB1 boot2", "defined twice"),
    ("MNO2 Y_N", "R1 Y Y_N 1k\nMNO2 Y_N", "cannot read 'R1"),
    (".SUBCKT flq_bufn_1", ".SUBCKT flq_buf_1", "no .subckt flq_bufn_1"),
], ids=["missing_terminal", "missing_ends", "bare_parameter", "bad_number", "unknown_model",
        "duplicate_device", "stray_resistor", "wrong_name"])
def test_garbled_netlist_is_rejected(tmp_path, old, new, complaint):
    text = (CASES / "draft_bufn.spice").read_text()
    assert old in text
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(NetlistError, match=complaint):
        our_cell(path, "flq_bufn_1")


def test_empty_netlist_is_rejected(tmp_path):
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text("* nothing but a comment\n")

    with pytest.raises(NetlistError, match="no .subckt found"):
        our_cell(path, "flq_bufn_1")


def test_missing_netlist_is_rejected(tmp_path):
    with pytest.raises(NetlistError, match="netlist not found"):
        our_cell(tmp_path / "flq_bufn_1.spice", "flq_bufn_1")


# FIXTURE EXTRACTOR
def thesis_text(title, blocks):
    return "\n".join([
        "",
        title.upper(),
        "",
        "Appendix B: QAPG 8-bit Kogge-Stone Adder Netlist.....\t\t79",
        "Appendix C: Sample Skill Code for a QAPG N-type XOR gate.....\t\t86",
        "",
        "Appendix B: QAPG 8-bit Kogge-Stone Adder Netlist",
        *blocks,
        "Appendix C: Sample Skill Code for a QAPG N-type XOR gate",
        "",
    ])


# The thesis text breaks QAPGAND2n after xMBN3 with this page break.
THESIS_ORDER = ("QAPGXOR2n", "QAPGAND2n", "QAPGBUFp", "QAPGBUFn")
PAGE_BREAK = ["```", "", "```", ""]
THESIS_PAGE_BREAKS = {("QAPGAND2n", "xMBN3"): PAGE_BREAK}


def fixture_lines(name):
    return [line for line in (FIXTURES / f"{name}.sp").read_text().splitlines() if not line.startswith("*")]


def fixture_blocks(page_breaks=None):
    page_breaks = THESIS_PAGE_BREAKS if page_breaks is None else page_breaks
    blocks = []
    for name in THESIS_ORDER:
        for line in fixture_lines(name):
            blocks.append(line)
            blocks.extend(page_breaks.get((name, line.split()[0]), []))
    return blocks


def written_fixtures(folder):
    return sorted(path.name for path in folder.glob("*.sp"))


def test_extractor_reproduces_fixtures(tmp_path):
    thesis = tmp_path / "thesis.txt"
    thesis.write_text(thesis_text(load_extractor().TITLE, fixture_blocks()))

    result = run_extractor(thesis, tmp_path)

    assert result.returncode == 0, result.stderr
    assert written_fixtures(tmp_path) == sorted(f"{name}.sp" for name in CELLS.values())
    for name in CELLS.values():
        assert (tmp_path / f"{name}.sp").read_text() == (FIXTURES / f"{name}.sp").read_text()


def test_fixture_header_names_the_dropped_page_break():
    header = load_extractor().HEADER
    for name in CELLS.values():
        comments = [line for line in (FIXTURES / f"{name}.sp").read_text().splitlines() if line.startswith("*")]
        assert comments[0] == header
        if name == "QAPGAND2n":
            assert comments[1:] == [
                "* The page break after xMBN3 in the thesis text is dropped from this copy. It was left by the "
                "conversion to text, which closed and reopened the code block at the end of a page."]
        else:
            assert comments[1:] == []


def test_extractor_copies_and_block_without_page_break(tmp_path):
    thesis = tmp_path / "thesis.txt"
    thesis.write_text(thesis_text(load_extractor().TITLE, fixture_blocks(page_breaks={})))

    result = run_extractor(thesis, tmp_path)

    assert result.returncode == 0, result.stderr
    copy = (tmp_path / "QAPGAND2n.sp").read_text().splitlines()
    assert copy[0] == load_extractor().HEADER
    assert copy[1:] == fixture_lines("QAPGAND2n")


@pytest.mark.parametrize("change, complaint", [
    ("drop_ends", ".subckt QAPGBUFn has no .ends before the end of appendix B"),
    ("page_break", "is not a device line"),
    ("no_title", "not the thesis text"),
    ("missing", "thesis text not found"),
])
def test_extractor_rejects_garbled_thesis(tmp_path, change, complaint):
    title = load_extractor().TITLE
    blocks = fixture_blocks()
    if change == "drop_ends":
        blocks = blocks[:-1]
    if change == "page_break":
        blocks = blocks[:-4] + ["```", "", "```"] + blocks[-4:]
    if change == "no_title":
        title = "Some other document"

    thesis = tmp_path / "thesis.txt"
    if change != "missing":
        thesis.write_text(thesis_text(title, blocks))

    result = run_extractor(thesis, tmp_path)

    assert result.returncode != 0
    assert complaint in result.stderr
    assert not (tmp_path / "QAPGBUFn.sp").exists()
    assert written_fixtures(tmp_path) == []


# fence: which code fence of the block is refused, counting from 0
@pytest.mark.parametrize("name, page_breaks, fence", [
    ("QAPGAND2n", {("QAPGAND2n", "xMBN4"): PAGE_BREAK}, 0),
    ("QAPGAND2n", {("QAPGAND2n", "xMBN3"): PAGE_BREAK, ("QAPGAND2n", "xMP3"): PAGE_BREAK}, 2),
    ("QAPGAND2n", {("QAPGAND2n", "xMBN3"): PAGE_BREAK + PAGE_BREAK}, 2),
    ("QAPGAND2n", {("QAPGAND2n", "xMBN3"): ["```", "", "```"]}, 0),
    ("QAPGAND2n", {("QAPGAND2n", "xMBN3"): ["```", "80", "```", ""]}, 0),
    ("QAPGXOR2n", {("QAPGAND2n", "xMBN3"): PAGE_BREAK, ("QAPGXOR2n", "xMBN1"): PAGE_BREAK}, 0),
    ("QAPGBUFp", {("QAPGAND2n", "xMBN3"): PAGE_BREAK, ("QAPGBUFp", "xMBP1"): PAGE_BREAK}, 0),
], ids=["and_one_line_later", "and_second_break", "and_break_twice", "and_without_last_blank",
        "and_with_page_number", "xor", "bufp"])
def test_extractor_refuses_other_page_breaks(tmp_path, name, page_breaks, fence):
    lines = thesis_text(load_extractor().TITLE, fixture_blocks(page_breaks)).splitlines()
    opening = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    refused = [index for index in range(opening, len(lines)) if lines[index] == "```"][fence] + 1
    thesis = tmp_path / "thesis.txt"
    thesis.write_text("\n".join(lines) + "\n")

    result = run_extractor(thesis, tmp_path)

    assert result.returncode != 0
    assert f"line {refused} inside .subckt {name} is not a device line" in result.stderr
    assert written_fixtures(tmp_path) == []
