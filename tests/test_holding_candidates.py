import math
import sys

import pytest

from conftest import ROOT
from test_stage_energy import pc, steady, waveforms, write

sys.path.insert(0, str(ROOT / "benches" / "stage"))
import holding_candidates as holding  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stage"
CELLS = (CASES / "holding_cells.spice").read_text()
VIEW = (CASES / "holding_view.spice").read_text()
Candidate = holding.Candidate


def cells_of(text):
    """{cell name: [lines]} of every subcircuit, .subckt and .ends lines included."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = []
        if name:
            cells[name].append(line)
        if fields and fields[0].lower() == ".ends":
            name = None
    return cells


def changes(candidate, text=CELLS):
    """{cell: (removed lines, added lines)} of the edit, for the cells that it changes."""
    before, after = cells_of(text), cells_of(holding.edit_netlist(text, candidate))
    assert before.keys() == after.keys()
    found = {}
    for name in before:
        removed = [line for line in before[name] if line not in after[name]]
        added = [line for line in after[name] if line not in before[name]]
        if removed or added:
            found[name] = (removed, added)
    return found


def line_of(name, cell="flq_bufn_1", text=CELLS):
    return next(line for line in cells_of(text)[cell] if line.split()[:1] == [name])


def replaced(old, new, text=CELLS):
    assert text.count(old) == 1
    return text.replace(old, new)


# STYLES

N_KEEPERS = ["XKEEP1 held held_n VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
             "XKEEP2 held_n held VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"]
N_CLOCKED = ["XKEEPCLK keep_tail PC VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
             "XKEEP1 held held_n keep_tail VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
             "XKEEP2 held_n held keep_tail VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"]
P_KEEPERS = ["XKEEP1 held held_n VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1",
             "XKEEP2 held_n held VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1"]
P_CLOCKED = ["XKEEPCLK keep_tail PC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
             "XKEEP1 held held_n keep_tail VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1",
             "XKEEP2 held_n held keep_tail VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1"]


def test_base_leaves_the_netlist_as_it_is():
    assert holding.edit_netlist(CELLS, Candidate()) == CELLS


@pytest.mark.parametrize("style, removed, added", [
    ("half", ["X2", "X7"], N_KEEPERS),
    ("keep", [], N_KEEPERS),
    ("clocked", ["X2", "X7"], N_CLOCKED),
    ("nokeep", ["X2", "X7"], []),
])
def test_n_type_styles(style, removed, added):
    sizes = (0.3, 0.13) if style != "nokeep" else (None, None)
    found = changes(Candidate(style, "base", *sizes))
    assert found == {"flq_bufn_1": ([line_of(name) for name in removed], added)}


@pytest.mark.parametrize("style, removed, added", [
    ("half", ["X1", "X6"], P_KEEPERS),
    ("keep", [], P_KEEPERS),
    ("clocked", ["X1", "X6"], P_CLOCKED),
    ("nokeep", ["X1", "X6"], []),
])
def test_p_type_styles(style, removed, added):
    sizes = (0.15, 0.6) if style != "nokeep" else (None, None)
    found = changes(Candidate("base", style, *sizes))
    assert found == {"flq_bufp_1": ([line_of(name, "flq_bufp_1") for name in removed], added)}


def test_keepers_go_last_in_the_cell():
    lines = cells_of(holding.edit_netlist(CELLS, Candidate("half", "half", 0.3, 0.13)))["flq_bufn_1"]
    assert lines[-3:] == N_KEEPERS + [".ends flq_bufn_1"]


def test_narrow_transmission_gates_scale_ad_and_as():
    found = changes(Candidate(pcn_width=0.15))
    assert found["flq_bufn_1"][1] == [
        "X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.0285p pd=0.94u as=0.051p ps=1.8u w=0.15u l=0.13u pre_layout=0",
        "X7 held PC_N eval VDD sg13_lv_pmos ad=0.051p pd=1.8u as=0.0285p ps=0.94u w=0.15u l=0.13u pre_layout=0"]
    assert found["flq_bufp_1"][1] == [
        "X1 eval_n PC_N held_n VSS sg13_lv_nmos ad=28.5f pd=0.68u as=0.051p ps=1.28u w=0.15u l=0.13u pre_layout=0",
        "X6 held PC_N eval VSS sg13_lv_nmos ad=0.051p pd=1.28u as=28.5f ps=0.68u w=0.15u l=0.13u pre_layout=0"]
    assert [len(removed) for removed, _ in found.values()] == [2, 2]


def test_narrow_skips_a_type_whose_style_removes_the_gates():
    found = changes(Candidate("half", "base", 0.15, 0.6, pcn_width=0.15))
    assert "w=0.15u" in found["flq_bufp_1"][1][0]
    assert not any("PC_N" in line for line in found["flq_bufn_1"][1])


def test_pullups_scale_ad_and_as():
    found = changes(Candidate(pullup_width=0.3))
    assert found["flq_bufn_1"][1] == [
        "X3 VST held_n Y VDD sg13_lv_pmos ad=0.102p pd=1.8u as=0.102p ps=1.8u w=0.3u l=0.13u pre_layout=0",
        "X9 Y_N held VST VDD sg13_lv_pmos ad=0.102p pd=1.8u as=0.102p ps=1.8u w=0.3u l=0.13u pre_layout=0"]
    assert found["flq_bufp_1"][1] == [
        "X0 Y_N held VST VDD sg13_lv_pmos ad=0.102p pd=1.8u as=0.102p ps=1.8u w=0.3u l=0.13u pre_layout=0",
        "X4 VST held_n Y VDD sg13_lv_pmos ad=0.102p pd=1.8u as=0.102p ps=1.8u w=0.3u l=0.13u pre_layout=0"]


def test_pre_layout_view():
    found = changes(Candidate("base", "half", 0.15, 0.6, pullup_width=0.3), VIEW)
    removed, added = found["flq_bufp_1"]
    assert [line.split()[0] for line in removed] == ["XTB1", "XTB2", "XPO1", "XPO2"]
    assert added == ["XPO1 Y held_n VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
                     "XPO2 Y_N held VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"] + P_KEEPERS


# CELL TYPE FROM THE DEVICES

def test_the_type_comes_from_the_devices_not_the_name():
    swapped = CELLS.replace("flq_bufn_1", "cell_a").replace("flq_bufp_1", "flq_bufn_1").replace("cell_a", "flq_bufp_1")
    found = changes(Candidate("half", "base", 0.3, 0.13), swapped)
    assert list(found) == ["flq_bufp_1"] and found["flq_bufp_1"][1] == N_KEEPERS


def test_mixed_transmission_gates_on_pc_fail():
    text = replaced("X8 held PC eval VSS sg13_lv_nmos", "X8 held PC eval VDD sg13_lv_pmos")
    with pytest.raises(holding.CandidateError, match="neither N-type nor P-type"):
        holding.edit_netlist(text, Candidate())


# EDITS THAT FIND NOTHING

@pytest.mark.parametrize("line, candidate, message", [
    ("X9 Y_N held VST", Candidate(pullup_width=0.3), "no holding pull-up on Y_N"),
    ("X3 VST held_n Y", Candidate(pullup_width=0.3), "no holding pull-up on Y$"),
    ("X7 held PC_N eval", Candidate("half", "base", 0.15, 0.6), "no transmission gate on PC_N on held$"),
    ("X2 eval_n PC_N held_n", Candidate("nokeep", "base"), "no transmission gate on PC_N on held_n"),
    ("X7 held PC_N eval", Candidate(pcn_width=0.15), "no transmission gate on PC_N on held$"),
    ("X3 VST held_n Y", Candidate("keep", "base", 0.15, 0.6), "no holding pull-up on Y$"),
])
def test_a_missing_device_fails(line, candidate, message):
    text = "\n".join(kept for kept in CELLS.splitlines() if not kept.startswith(line + " ")) + "\n"
    assert text != CELLS
    with pytest.raises(holding.CandidateError, match=message):
        holding.edit_netlist(text, candidate)


def test_a_netlist_without_a_holding_stage_fails():
    tap = ".subckt flq_tap_1 VST VDD VSS PC PC_N\n.ends flq_tap_1\n"
    assert holding.edit_netlist(tap, Candidate()) == tap
    with pytest.raises(holding.CandidateError, match="no cell with a holding stage"):
        holding.edit_netlist(tap, Candidate(pullup_width=0.3))


def test_taken_keeper_names_fail():
    text = replaced("X4 VSS held_n Y VSS", "XKEEP1 VSS held_n Y VSS")
    with pytest.raises(holding.CandidateError, match="keeper names"):
        holding.edit_netlist(text, Candidate("half", "base", 0.15, 0.6))


# GARBLED NETLISTS

@pytest.mark.parametrize("old, new", [
    ("X2 eval_n PC_N held_n VDD sg13_lv_pmos ad", "X2 eval_n PC_N held_n VDD ad"),
    ("X2 eval_n PC_N held_n VDD", "X2 eval_n PC_N held_n"),
    ("X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u",
     "X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd"),
    ("X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u",
     "X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=wide"),
    ("X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u",
     "X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u"),
])
def test_a_garbled_device_line_fails(old, new):
    with pytest.raises(holding.CandidateError, match="line 5"):
        holding.edit_netlist(replaced(old, new), Candidate("half", "base", 0.15, 0.6))


def test_a_garbled_diffusion_area_fails_when_it_is_scaled():
    text = replaced("X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p",
                    "X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1.0p")
    with pytest.raises(holding.CandidateError, match="X2 ad"):
        holding.edit_netlist(text, Candidate(pcn_width=0.15))


def test_continuation_lines_are_read():
    text = replaced(" w=0.56u l=0.13u pre_layout=0\nX3 VST", "\n+ w=0.56u l=0.13u pre_layout=0\nX3 VST")
    assert changes(Candidate("half", "base", 0.3, 0.13), text)["flq_bufn_1"][1] == N_KEEPERS


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n" + CELLS, "nothing to continue"),
    (CELLS.replace(".ends flq_tap_1\n", ""), "no .ends"),
    (CELLS.replace(".ends flq_bufn_1\n", ""), ".subckt inside flq_bufn_1"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(holding.CandidateError, match=message):
        holding.edit_netlist(text, Candidate())


# CANDIDATE DESCRIPTIONS

def test_every_named_candidate_is_valid():
    for name in holding.CANDIDATES:
        assert holding.named(name) is holding.CANDIDATES[name]
    assert holding.named("half_n_03_013") == Candidate("half", "base", 0.3, 0.13)
    assert holding.named("clocked_both") == Candidate("clocked", "clocked", 0.15, 0.6)


@pytest.mark.parametrize("candidate, message", [
    (Candidate("halfway", "base", 0.15, 0.6), "unknown N-type style 'halfway'"),
    (Candidate("base", "Half", 0.15, 0.6), "unknown P-type style 'Half'"),
    (Candidate("half", "base"), "needs a keeper width and length"),
    (Candidate("half", "base", 0.15), "needs a keeper width and length"),
    (Candidate("nokeep", "base", 0.15, 0.6), "neither style has a keeper"),
    (Candidate("nokeep", "nokeep", pcn_width=0.15), "both styles remove"),
    (Candidate("half", "base", 0.14, 0.6), "keeper width 0.14"),
    (Candidate("half", "base", 0.15, 0.12), "keeper length 0.12"),
    (Candidate(pcn_width=0.14), "transmission-gate width"),
    (Candidate(pullup_width=0.14), "pull-up width"),
    (Candidate(pullup_width=-0.3), "pull-up width"),
    (Candidate(pullup_width=math.nan), "pull-up width"),
])
def test_a_bad_description_fails(candidate, message):
    with pytest.raises(holding.CandidateError, match=message):
        candidate.check()
    with pytest.raises(holding.CandidateError, match=message):
        holding.edit_netlist(CELLS, candidate)


def test_the_smallest_sizes_pass():
    holding.edit_netlist(CELLS, Candidate("half", "keep", 0.15, 0.13, pcn_width=0.15, pullup_width=0.15))


def test_an_unknown_candidate_name_fails(capsys):
    with pytest.raises(holding.CandidateError, match="unknown candidate 'half_n_04_013'"):
        holding.named("half_n_04_013")
    assert holding.main(["energy", "--run", "nowhere", "--candidate", "half_n_04_013"]) == 1
    assert "unknown candidate" in capsys.readouterr().err


def test_a_name_and_a_description_together_fail(capsys):
    assert holding.main(["energy", "--run", "nowhere", "--candidate", "base", "--pullup-width", "0.3"]) == 1
    assert "either --candidate or a description" in capsys.readouterr().err


def test_an_unknown_style_on_the_command_line_fails():
    with pytest.raises(SystemExit):
        holding.main(["energy", "--run", "nowhere", "--n-style", "halfway"])


def test_the_list_names_every_candidate(capsys):
    assert holding.main(["list"]) == 0
    printed = capsys.readouterr().out
    assert all(f"\n{name} " in printed for name in holding.CANDIDATES)


# ENERGY RUN FOLDERS

def sim_folder(tmp_path, corner="slow_1p08V_125C", spiceinit=True):
    """A sign-off sim folder as 'signoff sim' leaves it, with one corner's run folder."""
    run = tmp_path / "first.sim.stage_trap" / "spec" / "stage_trap" / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* run at ss\n.param vdd=1.2 tq=2.5n\n.include cells.spice\n.end\n.param vdd=1.08\n")
    (run / "cells.spice").write_text(CELLS)
    (run / "trap_100mhz_toggle.dat").write_text("old waveform\n")
    if spiceinit:
        (run.parent.parent.parent / "spice").mkdir()
        (run.parent.parent.parent / "spice" / ".spiceinit").write_text("set ng_nomodcheck\n")
    return run


def test_an_energy_folder_holds_the_edited_cells(tmp_path):
    run = sim_folder(tmp_path)
    job = holding.prepare_energy(run, "half_n_03_013", holding.named("half_n_03_013"), tmp_path / "out", 1.08)
    folder = tmp_path / "out" / "energy" / "half_n_03_013" / "slow_1p08V_125C"
    assert job["folder"] == folder and job["vdd"] == 1.08
    assert (folder / "cells.spice").read_text() == holding.edit_netlist(CELLS, holding.named("half_n_03_013"))
    assert (folder / "run.sp").read_text() == (run / "run.sp").read_text()
    assert (folder / ".spiceinit").read_text() == "set ng_nomodcheck\nset num_threads=1\n"
    assert f"run = {run}" in (folder / "candidate.txt").read_text()
    assert not list(folder.glob("*.dat"))


def test_a_second_preparation_empties_the_folder(tmp_path):
    run = sim_folder(tmp_path)
    job = holding.prepare_energy(run, "base", Candidate(), tmp_path / "out")
    (job["folder"] / "trap_100mhz_toggle.dat").write_text("stale\n")
    holding.prepare_energy(run, "base", Candidate(), tmp_path / "out")
    assert not (job["folder"] / "trap_100mhz_toggle.dat").exists()


def test_a_missing_spiceinit_fails(tmp_path):
    with pytest.raises(holding.CandidateError, match="no sign-off .spiceinit"):
        holding.prepare_energy(sim_folder(tmp_path, spiceinit=False), "base", Candidate(), tmp_path / "out")


@pytest.mark.parametrize("file, text, message", [
    ("cells.spice", None, "no cells.spice"),
    ("run.sp", None, "no run.sp"),
    ("run.sp", "* run\n.param vdd=1.08\n.end\n", "does not include cells.spice"),
    ("run.sp", "* run\n.include cells.spice\n.end\n", "sets no vdd"),
    ("run.sp", "* run\n.param vdd=high\n.include cells.spice\n", "not a number"),
    ("cells.spice", CELLS.replace(" w=0.56u", " w=big", 1), "line 5"),
])
def test_a_bad_run_folder_fails(tmp_path, file, text, message):
    run = sim_folder(tmp_path)
    if text is None:
        (run / file).unlink()
    else:
        (run / file).write_text(text)
    with pytest.raises(holding.CandidateError, match=message):
        holding.prepare_energy(run, "half_n_03_013", holding.named("half_n_03_013"), tmp_path / "out")


def test_the_corner_vdd_is_the_last_one_and_a_different_vdd_fails(tmp_path):
    run = sim_folder(tmp_path)
    assert holding.prepare_energy(run, "base", Candidate(), tmp_path / "out")["vdd"] == 1.08
    holding.prepare_energy(run, "base", Candidate(), tmp_path / "out", 1.08)
    with pytest.raises(holding.CandidateError, match="differs"):
        holding.prepare_energy(run, "base", Candidate(), tmp_path / "out", 1.2)


# MEASURING A FINISHED RUN

def trap_waveforms(folder, vst=1.08, microamps=1.0):
    """The four stage_trap runs of four stages, each VST source delivering a steady current."""
    columns = {}
    for stage in range(1, 5):
        columns |= {f"v(pc{stage})": lambda cycle, phase: pc(cycle, phase, 1.08), f"v(pcn{stage})": steady(0.0),
                    f"v(vst{stage})": steady(vst), f"v(vdd{stage})": steady(1.08)}
    for stage in range(1, 5):
        columns |= {f"i(vpc{stage})": steady(0.0), f"i(vpcn{stage})": steady(0.0),
                    f"i(vvst{stage})": steady(-microamps * 1e-6), f"i(vvdd{stage})": steady(0.0)}
    for megahertz in (100, 50):
        for data in ("toggle", "idle"):
            write(folder / f"trap_{megahertz}mhz_{data}.dat", waveforms(columns, period=1e-6 / megahertz))


def test_a_finished_run_gives_the_headline_and_the_sources(tmp_path):
    trap_waveforms(tmp_path)
    figures = holding.measure_energy(tmp_path, 1.08, 0, "")
    assert figures["energy_fj"] == pytest.approx(10.8) and figures["idle_energy_fj"] == pytest.approx(10.8)
    assert figures["energy_50mhz_fj"] == pytest.approx(21.6)
    assert figures["trap_100mhz_toggle_vst_fj"] == pytest.approx(10.8)
    assert figures["trap_100mhz_idle_pcn_fj"] == 0
    assert set(figures) == set(holding.HEADLINE) | {f"trap_100mhz_{data}_{source}_fj"
                                                    for data in ("toggle", "idle") for source in holding.SOURCES}


@pytest.mark.parametrize("returncode, log", [(1, ""), (0, "Error: unknown subckt flq_bufn_1"),
                                             (0, "no simulations run")])
def test_a_failed_ngspice_run_fails(tmp_path, returncode, log):
    trap_waveforms(tmp_path)
    with pytest.raises(holding.CandidateError, match="ngspice failed"):
        holding.measure_energy(tmp_path, 1.08, returncode, log)


def test_a_missing_waveform_fails(tmp_path):
    trap_waveforms(tmp_path)
    (tmp_path / "trap_50mhz_idle.dat").unlink()
    with pytest.raises(holding.CandidateError, match="no such waveform"):
        holding.measure_energy(tmp_path, 1.08, 0, "")


def test_a_run_at_another_vdd_fails(tmp_path):
    trap_waveforms(tmp_path, vst=1.08 + 0.0009)
    holding.measure_energy(tmp_path, 1.08, 0, "")
    trap_waveforms(tmp_path, vst=1.08 + 0.0011)
    with pytest.raises(holding.CandidateError, match="v\\(vst1\\)"):
        holding.measure_energy(tmp_path, 1.08, 0, "")


# RACE FOLDERS

def test_a_missing_view_fails_before_any_folder_is_made(tmp_path):
    (tmp_path / "flq_bufn_1.spice").write_text(CELLS)
    with pytest.raises(holding.CandidateError, match="no view flq_bufp_1.spice"):
        holding.prepare_race(tmp_path, "base", Candidate(), "chain_5ns", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_failed_race_names_its_limits():
    result = {"candidate": "half_n_03_013", "deck": "chain_5ns", "verdict": "FAIL", "failed": ["word_errors"],
              "figures": {"word_errors": 2.0, "swing_bufn_pct": 99.9992}, "folder": ROOT / "build" / "race"}
    row = holding.race_table([result])[-1]
    assert "| FAIL (word_errors) | 99.9992 | 2 | - |" in row and row.endswith("| build/race |")
