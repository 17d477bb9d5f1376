import importlib.util
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))

from topology import NetlistError, TopologyMismatch, compare, load_subcircuit  # noqa: E402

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
    "static": "VST",
    "outa": "Y",
    "outbara": "Y_N",
    "vdd": "VDD",  # global in the thesis
    "gnd": "VSS",  # global in the thesis
}
MODEL_MAP = {"nt_svt": "sg13_lv_nmos", "pt_svt": "sg13_lv_pmos"}

CELLS = {"flq_bufn_1": "QAPGBUFn", "flq_bufp_1": "QAPGBUFp"}
DRAFTS = {"flq_bufn_1": "draft_bufn.spice", "flq_bufp_1": "draft_bufp.spice"}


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
)


# HELPERS
def thesis_subckt(name):
    return load_subcircuit(FIXTURES / f"{name}.sp", name, set(MODEL_MAP), numeric_parameters=False)


def our_cell(path, cell):
    return load_subcircuit(path, cell, set(MODEL_MAP.values()), numeric_parameters=True)


def check_against_thesis(path, cell):
    reference = thesis_subckt(CELLS[cell])
    comparison = compare(reference, our_cell(path, cell), PORT_MAP, MODEL_MAP)

    found = {
        (difference.reference_device, difference.reference_bulk, difference.candidate_bulk): difference
        for difference in comparison.bulk_differences
    }
    expected = {
        (device, entry.thesis_bulk, entry.our_bulk): entry
        for entry in EXPECTED_BULK_DIFFERENCES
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


# GENERATED SCHEMATICS
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_generated_schematic_matches_thesis(cell):
    path = REPOSITORY / "spice" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"spice/{cell}.spice is missing, so there is no schematic to compare with "
                    f"{CELLS[cell]} of the thesis. The generator writes it.")
    check_against_thesis(path, cell)


# DRAFTS AND PLANTED CHANGES
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_draft_matches_thesis(cell):
    comparison = check_against_thesis(CASES / DRAFTS[cell], cell)
    assert len(comparison.pairs) == 14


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


def test_parameters_in_any_order(tmp_path):
    text = (CASES / "draft_bufn.spice").read_text()
    text = text.replace("w=0.30u l=0.13u ng=1 m=1", "m=1 ng = 1 l=0.13u\n+ w=0.30u")
    path = tmp_path / "flq_bufn_1.spice"
    path.write_text(text)

    check_against_thesis(path, "flq_bufn_1")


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


def fixture_blocks():
    return [
        line
        for name in ("QAPGBUFp", "QAPGBUFn")
        for line in (FIXTURES / f"{name}.sp").read_text().splitlines()[1:]
    ]


def test_extractor_reproduces_fixtures(tmp_path):
    thesis = tmp_path / "thesis.txt"
    thesis.write_text(thesis_text(load_extractor().TITLE, fixture_blocks()))

    result = run_extractor(thesis, tmp_path)

    assert result.returncode == 0, result.stderr
    for name in CELLS.values():
        assert (tmp_path / f"{name}.sp").read_text() == (FIXTURES / f"{name}.sp").read_text()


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
