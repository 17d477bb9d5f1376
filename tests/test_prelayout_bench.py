import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "prelayout"))
import run_prelayout  # noqa: E402
import sizing_sweep  # noqa: E402

CHAIN = {"swing_bufn_pct": "99.99", "swing_bufp_pct": "0.01", "word_errors": "0"}
GATE = {"swing_gate_pct": "99.99", "swing_bufp_pct": "0.01", "word_errors": "0"}
KINDS = [(CHAIN, run_prelayout.CHAIN_LIMITS), (GATE, run_prelayout.GATE_LIMITS)]


def printed(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


@pytest.mark.parametrize("good, limits", KINDS)
def test_a_clean_run_passes(good, limits):
    figures, failed = run_prelayout.judge(printed(good), "", 0, limits)
    assert failed == [] and figures["swing_bufp_pct"] == 0.01


@pytest.mark.parametrize("good, limits, name, at_limit, past_limit", [
    (CHAIN, run_prelayout.CHAIN_LIMITS, "swing_bufn_pct", "90", "89.99"),
    (CHAIN, run_prelayout.CHAIN_LIMITS, "swing_bufp_pct", "10", "10.01"),
    (CHAIN, run_prelayout.CHAIN_LIMITS, "word_errors", "0", "1"),
    (GATE, run_prelayout.GATE_LIMITS, "swing_gate_pct", "90", "89.99"),
    (GATE, run_prelayout.GATE_LIMITS, "swing_bufp_pct", "10", "10.01"),
    (GATE, run_prelayout.GATE_LIMITS, "word_errors", "0", "1"),
])
def test_limits(good, limits, name, at_limit, past_limit):
    assert run_prelayout.judge(printed(good | {name: at_limit}), "", 0, limits)[1] == []
    assert run_prelayout.judge(printed(good | {name: past_limit}), "", 0, limits)[1] == [name]


@pytest.mark.parametrize("good, limits", KINDS)
def test_missing_figure_fails(good, limits):
    for name in good:
        figures = dict(good)
        del figures[name]
        assert name in run_prelayout.judge(printed(figures), "", 0, limits)[1]


def test_a_chain_figure_does_not_stand_for_a_gate_figure():
    figures = CHAIN | {"swing_bufn_pct": "99.99"}
    assert run_prelayout.judge(printed(figures), "", 0, run_prelayout.GATE_LIMITS)[1] == ["swing_gate_pct"]


@pytest.mark.parametrize("value", ["abc", "nan", "0b", "0b012", "0x1f"])
def test_garbled_figure_fails(value):
    assert "word_errors" in run_prelayout.judge(printed(GATE | {"word_errors": value}), "", 0, run_prelayout.GATE_LIMITS)[1]


def test_words_in_binary_are_read_exactly():
    figures, _ = run_prelayout.judge(printed(GATE | {"word_y": "0b000101111100101011100110"}), "", 0,
                                     run_prelayout.GATE_LIMITS)
    assert figures["word_y"] == 1559270


def test_ngspice_error_fails():
    limits = run_prelayout.GATE_LIMITS
    assert run_prelayout.judge(printed(GATE), "Error: no such vector eval", 0, limits)[1] == ["ngspice error, see ngspice.log"]
    assert run_prelayout.judge(printed(GATE), "", 1, limits)[1] == ["ngspice error, see ngspice.log"]


# DECKS AND NETLISTS

@pytest.mark.parametrize("deck, cells", [
    ("chain", ["flq_bufn_1", "flq_bufp_1"]),
    ("chain_5ns", ["flq_bufn_1", "flq_bufp_1"]),
    ("xor2n", ["flq_bufp_1", "flq_xor2n_1"]),
    ("xor2n_5ns", ["flq_bufp_1", "flq_xor2n_1"]),
    ("and2n", ["flq_and2n_1", "flq_bufp_1"]),
    ("and2n_5ns", ["flq_and2n_1", "flq_bufp_1"]),
])
def test_decks_name_their_cells(deck, cells):
    found, others = run_prelayout.deck_files(deck)
    assert sorted(found) == cells
    assert others == ["chain_core.inc" if deck.startswith("chain") else "gate_core.inc"]


def test_netlists_are_read_as_they_are():
    text, source = run_prelayout.cell_netlist("flq_xor2n_1", {})
    assert text == source.read_text()


def test_override_names_devices_as_the_description_does():
    widths = run_prelayout.parse_widths(["flq_xor2n_1:MN3,XN4=0.6u,ng=2", "flq_xor2n_1:MN1=0.45u"])
    assert widths[("flq_xor2n_1", "XN3")] == ("0.6u", "2")
    text, _ = run_prelayout.cell_netlist("flq_xor2n_1", widths)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["XN3"].endswith("w=0.6u l=0.13u ng=2 m=1")
    assert lines["XN4"].endswith("w=0.6u l=0.13u ng=2 m=1")
    assert lines["XN1"].endswith("w=0.45u l=0.13u ng=1 m=1")
    assert lines["XN5"].endswith("w=0.3u l=0.13u ng=1 m=1")


def test_override_of_a_missing_device_fails():
    with pytest.raises(SystemExit, match="no device XN7"):
        run_prelayout.cell_netlist("flq_xor2n_1", run_prelayout.parse_widths(["flq_xor2n_1:MN7=0.6u"]))


@pytest.mark.parametrize("item", ["flq_xor2n_1:MN3=0.6", "flq_xor2n_1:MN3=0.6u,ng=0", "MN3=0.6u", "flq_xor2n_1:MN3=0.6u,2"])
def test_garbled_override_fails(item):
    with pytest.raises(SystemExit, match="bad --width"):
        run_prelayout.parse_widths([item])


def test_override_of_a_cell_outside_the_decks_fails():
    with pytest.raises(SystemExit, match="none of the decks"):
        run_prelayout.check_widths(["chain"], run_prelayout.parse_widths(["flq_xor2n_1:MN3=0.6u"]))


def test_a_netlist_with_m_lines_fails(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "flq_bufn_1.spice").write_text(".SUBCKT flq_bufn_1 Y\nMN1 a b c d sg13_lv_nmos w=0.3u\n.ENDS\n")
    monkeypatch.setattr(run_prelayout, "REPO", tmp_path)
    with pytest.raises(SystemExit, match="M line MN1"):
        run_prelayout.cell_netlist("flq_bufn_1", {})


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_prelayout, "REPO", tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        run_prelayout.cell_netlist("flq_bufn_1", {})


# WIDTH SWEEP

def test_sweep_doubles_the_fingers_and_skips_the_nominal():
    cases = dict(sizing_sweep.cases(["flq_and2n_1"], ["MN", "tree", "MN+tree"], ["min", "2"]))
    assert list(cases) == ["nominal", "flq_and2n_1:MN=0.6u/2", "flq_and2n_1:tree=0.6u/2", "flq_and2n_1:MN+tree=0.6u/2"]
    assert cases["flq_and2n_1:tree=0.6u/2"] == {("flq_and2n_1", f"XN{index}"): ("0.6u", "2") for index in (3, 4, 5, 6)}


def test_sweep_minimum_is_one_finger():
    cases = dict(sizing_sweep.cases(["flq_bufp_1"], ["MP"], ["min", "2"]))
    assert cases["flq_bufp_1:MP=0.3u"][("flq_bufp_1", "XP1")] == ("0.3u", "1")
    assert cases["flq_bufp_1:MP=1.2u/4"][("flq_bufp_1", "XP2")] == ("1.2u", "4")


def test_sweep_group_of_unequal_devices_fails():
    with pytest.raises(SystemExit, match="differ in size"):
        list(sizing_sweep.cases(["flq_bufp_1"], ["MP+MN"], ["2"]))


def test_sweep_unknown_group_fails():
    with pytest.raises(SystemExit, match="no device group tree"):
        list(sizing_sweep.cases(["flq_bufn_1"], ["tree"], ["2"]))


@pytest.mark.parametrize("printed_figures, code", [
    ({"swing_gate_pct": 95.0, "swing_bufp_pct": 12.0, "word_errors": 4.0}, 0),
    ({"swing_gate_pct": 95.0, "swing_bufp_pct": 1.0}, 1),
    ({}, 1),
])
def test_sweep_fails_only_on_a_run_without_figures(monkeypatch, tmp_path, printed_figures, code):
    def run_all(jobs, count):
        return [{"run": job[0], "figures": printed_figures, "verdict": "FAIL",
                 "failed": run_prelayout.judge("", "", 0, run_prelayout.GATE_LIMITS)[1] if not printed_figures else []}
                for job in jobs]

    monkeypatch.setattr(run_prelayout, "run_all", run_all)
    monkeypatch.setattr(sys, "argv", ["sizing_sweep.py", "--deck", "and2n", "--cells", "flq_and2n_1", "--groups", "MN",
                                      "--scales", "2", "--work", str(tmp_path)])
    assert sizing_sweep.main() == code


# KEEPERS AND LACKING GROUPS

OLD_FRAME = ROOT / "tests" / "cases" / "prelayout" / "old_frame"
ONE_KEEPER = ROOT / "tests" / "cases" / "prelayout" / "one_keeper"


@pytest.mark.parametrize("cell, length", [("flq_bufn_1", "0.3u"), ("flq_bufp_1", "0.13u")])
def test_sweep_widens_the_keepers_and_keeps_their_length(cell, length):
    cases = dict(sizing_sweep.cases([cell], ["MK"], ["min", "2"]))
    assert list(cases) == ["nominal", f"{cell}:MK=0.6u/2"]
    text, _ = run_prelayout.cell_netlist(cell, cases[f"{cell}:MK=0.6u/2"])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["XK1"].endswith(f"w=0.6u l={length} ng=2 m=1")
    assert lines["XK2"].endswith(f"w=0.6u l={length} ng=2 m=1")


def test_sweep_of_every_group_covers_the_buffer_frame():
    labels = [label for label, _ in sizing_sweep.cases(["flq_bufn_1", "flq_bufp_1"], [], ["min", "2"])]
    assert len(labels) == 20
    assert "flq_bufn_1:MK=0.6u/2" in labels and "flq_bufp_1:MK=0.6u/2" in labels
    assert not any("MTB" in label for label in labels)


def test_sweep_refuses_the_old_transmission_gate_group():
    with pytest.raises(SystemExit, match="no device group MTB"):
        list(sizing_sweep.cases(["flq_bufn_1"], ["MTB"], ["2"]))


@pytest.mark.parametrize("folder, groups, missing", [
    (OLD_FRAME, ["MK"], "MK1, MK2 of the device group MK"),
    (OLD_FRAME, [], "MK1, MK2 of the device group MK"),
    (OLD_FRAME, ["MT+MK"], "MK1, MK2 of the device group MT\\+MK"),
    (ONE_KEEPER, ["MK"], "MK2 of the device group MK"),
    (ONE_KEEPER, ["MK+MT"], "MK2 of the device group MK\\+MT"),
])
def test_sweep_refuses_a_group_the_cell_lacks(monkeypatch, folder, groups, missing):
    monkeypatch.setattr(run_prelayout, "REPO", folder)
    with pytest.raises(SystemExit, match=f"flq_bufn_1 lacks {missing}$"):
        list(sizing_sweep.cases(["flq_bufn_1"], groups, ["2"]))


def test_sweep_of_the_old_frame_still_takes_a_group_it_holds(monkeypatch):
    monkeypatch.setattr(run_prelayout, "REPO", OLD_FRAME)
    assert list(dict(sizing_sweep.cases(["flq_bufn_1"], ["MT"], ["2"]))) == ["nominal", "flq_bufn_1:MT=0.6u/2"]


@pytest.mark.parametrize("groups", ["MK+", "+MK", "MK,", "mk"])
def test_sweep_garbled_group_fails(groups):
    with pytest.raises(SystemExit, match="no device group"):
        list(sizing_sweep.cases(["flq_bufn_1"], groups.split(","), ["2"]))


def test_sweep_stops_before_any_run_on_a_lacking_group(monkeypatch, tmp_path):
    def run_all(jobs, count):
        raise AssertionError("ngspice started")

    monkeypatch.setattr(run_prelayout, "REPO", OLD_FRAME)
    monkeypatch.setattr(run_prelayout, "run_all", run_all)
    monkeypatch.setattr(sys, "argv", ["sizing_sweep.py", "--deck", "chain_5ns", "--corner", "ff", "--cells", "flq_bufn_1",
                                      "--work", str(tmp_path)])
    with pytest.raises(SystemExit, match="lacks MK1, MK2"):
        sizing_sweep.main()
