import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from flqgen import library

sys.path.insert(0, str(ROOT / "benches" / "holding"))
import write_samples  # noqa: E402

DECK = ROOT / "benches" / "holding" / "keeper_write.sp"
CASES = ROOT / "tests" / "cases" / "holding"
CELLS = ["bufn", "xor2n", "and2n", "bufp"]
FIGURES = ["worst_write_pct", "worst_hold_pct", "slowest_write_ns"]


# SAMPLE FOLDERS
def report(capsys, *runs, arguments=()):
    status = write_samples.main([*(str(run) for run in runs), *arguments])
    out, err = capsys.readouterr()
    return status, out, err


def rows(out):
    """{cell: [yield, figure (seed), ...]} of the yield table, the cell rows only."""
    found = {}
    for line in out.splitlines():
        fields = re.split(r"\s{2,}", line.strip())
        if fields[0] in CELLS and len(fields) >= 2:
            found.setdefault(fields[0], fields[1:])
    return found


def failing(out):
    """[(cell, seed, figures)] listed under 'failing samples'."""
    found, listing = [], False
    for line in out.splitlines():
        if line.strip() == "failing samples:":
            listing = True
        elif listing and line.startswith("    "):
            fields = line.split()
            if fields[0] != "cell":
                found.append((fields[0], int(fields[1]), [float(value) for value in fields[2:5]]))
        else:
            listing = False
    return found


def copy_case(tmp_path, case="none_failing"):
    """A copy of a case as signoff leaves it. The cases keep each log as printed.txt, because git ignores *.log."""
    shutil.copytree(CASES / case, tmp_path / case)
    for printed in (tmp_path / case).rglob("printed.txt"):
        printed.rename(printed.with_name("run.log"))
    return tmp_path / case, tmp_path / case / "spec" / "keeper_write"


def edit_log(folder, changes):
    """Each 'name = value' line in changes gets the new value, or is left out for None."""
    log = folder / "run.log"
    lines = []
    for line in log.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    log.write_text("\n".join(lines) + "\n")


def test_none_failing(tmp_path, capsys):
    status, out, err = report(capsys, copy_case(tmp_path)[0], arguments=["--samples", "3"])
    assert status == 0, err
    assert "fast_1p32V_m40C: 3 samples" in out
    assert {cell: found[0] for cell, found in rows(out).items()} == {cell: "3 of 3" for cell in CELLS}
    assert failing(out) == []
    assert "12.1 s a sample" in out


def test_one_failing(tmp_path, capsys):
    status, out, err = report(capsys, copy_case(tmp_path, "one_failing")[0])
    assert status == 0, err
    found = rows(out)
    assert found["bufp"] == ["2 of 3", "41.2 (seed 2)", "40.8 (seed 2)", "5.01 (seed 2)"]
    assert [found[cell][0] for cell in ("bufn", "xor2n", "and2n")] == ["3 of 3"] * 3
    assert failing(out) == [("bufp", 2, [41.2, 40.8, 5.01])]


def test_several_corners(tmp_path, capsys):
    status, out, err = report(capsys, copy_case(tmp_path, "one_failing")[0], copy_case(tmp_path)[0])
    assert status == 0, err
    assert out.index("fs_1p32V_m40C: 3 samples") < out.index("fast_1p32V_m40C: 3 samples")
    assert failing(out) == [("bufp", 2, [41.2, 40.8, 5.01])]


def test_without_figure(tmp_path, capsys):
    status, out, err = report(capsys, copy_case(tmp_path, "without_figure")[0])
    assert status == 1
    assert rows(out)["xor2n"] == ["void"]
    assert "xor2n seed 2: no slowest_write_ns_xor2n" in out
    assert rows(out)["bufn"][0] == "2 of 2"


def test_garbled_log(tmp_path, capsys):
    status, out, err = report(capsys, copy_case(tmp_path, "garbled")[0])
    assert status == 2 and out == ""
    assert "'worst_hold_pct_and2n = 9x.31' is not 'name = number'" in err


@pytest.mark.parametrize("missing", ["ok_bufp", "worst_write_pct_bufn", "worst_hold_pct_and2n"])
def test_each_missing_figure_voids_its_cell(tmp_path, capsys, missing):
    run, bench = copy_case(tmp_path)
    edit_log(bench / "fast_1p32V_m40C_sample_3", {missing: None})
    status, out, err = report(capsys, run)
    cell = missing.rsplit("_", 1)[1]
    assert status == 1
    assert rows(out)[cell] == ["void"]
    assert f"{cell} seed 3: no {missing}" in out


def test_ngspice_error_voids_every_cell(tmp_path, capsys):
    run, bench = copy_case(tmp_path)
    log = bench / "fast_1p32V_m40C_sample_2" / "run.log"
    log.write_text("Error: no such vector xbufn.held\n" + log.read_text())
    status, out, err = report(capsys, run)
    assert status == 1
    assert all(found == ["void"] for found in rows(out).values())
    assert "bufp seed 2: Error: no such vector xbufn.held" in out


@pytest.mark.parametrize("name, value, message", [
    ("ok_bufn", "0.5", "neither 0 nor 1"),
    ("ok_bufn", "1.001", "neither 0 nor 1"),
    ("worst_write_pct_xor2n", "nan", "is not 'name = number'"),
    ("slowest_write_ns_bufp", "", "is not 'name = number'"),
    ("worst_hold_pct", "99.2 %", "is not 'name = number'"),
    ("ok", "yes", "is not 'name = number'"),
])
def test_garbled_value(tmp_path, capsys, name, value, message):
    run, bench = copy_case(tmp_path)
    edit_log(bench / "fast_1p32V_m40C_sample_1", {name: value})
    status, out, err = report(capsys, run)
    assert status == 2 and message in err


def test_repeated_figure_that_differs(tmp_path, capsys):
    run, bench = copy_case(tmp_path)
    log = bench / "fast_1p32V_m40C_sample_1" / "run.log"
    log.write_text(log.read_text() + "worst_write_pct_bufn = 12\n")
    status, out, err = report(capsys, run)
    assert status == 2 and "prints worst_write_pct_bufn 2 times" in err


def test_binary_log(tmp_path, capsys):
    run, bench = copy_case(tmp_path)
    (bench / "fast_1p32V_m40C_sample_2" / "run.log").write_bytes(b"ok_bufn = 1\n\x00\xff\xfe\n")
    status, out, err = report(capsys, run)
    assert status == 2 and "is not text" in err


def test_missing_log(tmp_path, capsys):
    run, bench = copy_case(tmp_path)
    (bench / "fast_1p32V_m40C_sample_2" / "run.log").unlink()
    status, out, err = report(capsys, run)
    assert status == 2 and "has no run.log" in err


def test_seed_other_than_the_folder(tmp_path, capsys):
    run, bench = copy_case(tmp_path)
    deck = bench / "fast_1p32V_m40C_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=2", "seed=7"))
    status, out, err = report(capsys, run)
    assert status == 2 and "deck sets seed 7" in err


@pytest.mark.parametrize("samples", ["2", "4"])
def test_sample_count_other_than_expected(tmp_path, capsys, samples):
    status, out, err = report(capsys, copy_case(tmp_path)[0], arguments=["--samples", samples])
    assert status == 2 and f"holds 3 samples at fast_1p32V_m40C, not {samples}" in err


def test_no_sample_folder(tmp_path, capsys):
    status, out, err = report(capsys, tmp_path)
    assert status == 2 and "no sample folder" in err


def test_no_cell_figure(tmp_path, capsys):
    run, bench = copy_case(tmp_path)
    for folder in bench.iterdir():
        (folder / "run.log").write_text("ok = 1\n")
    status, out, err = report(capsys, run)
    assert status == 2 and "prints an ok_CELL figure" in err


def test_named_cell_that_is_not_printed(tmp_path, capsys):
    status, out, err = report(capsys, copy_case(tmp_path)[0], arguments=["--cells", "bufn,nand2n"])
    assert status == 1
    assert rows(out)["bufn"][0] == "3 of 3"
    assert "nand2n seed 1: no ok_nand2n" in out


# WORST PICKS IN BOTH ORDERS
@pytest.mark.parametrize("figure, values, worst", [
    ("worst_write_pct_bufn", (91.5, 97.5), "91.5 (seed {seed})"),
    ("worst_hold_pct_and2n", (90.2, 99.9), "90.2 (seed {seed})"),
    ("slowest_write_ns_bufp", (4.9, 2.1), "4.9 (seed {seed})"),
])
@pytest.mark.parametrize("worse_seed", [1, 3])
def test_worst_sample_either_order(tmp_path, capsys, figure, values, worst, worse_seed):
    run, bench = copy_case(tmp_path)
    better_seed = 4 - worse_seed
    edit_log(bench / f"fast_1p32V_m40C_sample_{worse_seed}", {figure: values[0]})
    edit_log(bench / f"fast_1p32V_m40C_sample_{better_seed}", {figure: values[1]})
    status, out, err = report(capsys, run)
    assert status == 0, err
    name, cell = figure.rsplit("_", 1)
    assert rows(out)[cell][1 + FIGURES.index(name)] == worst.format(seed=worse_seed)


@pytest.mark.parametrize("figure, value", [("worst_write_pct_xor2n", 95.0), ("slowest_write_ns_xor2n", 3.5)])
def test_tie_names_the_lower_seed(tmp_path, capsys, figure, value):
    run, bench = copy_case(tmp_path)
    for seed in (2, 3):
        edit_log(bench / f"fast_1p32V_m40C_sample_{seed}", {figure: value})
    status, out, err = report(capsys, run)
    name = figure.rsplit("_", 1)[0]
    assert rows(out)["xor2n"][1 + FIGURES.index(name)] == f"{value:g} (seed 2)"


@pytest.mark.parametrize("failing_seeds", [(1, 3), (3, 1)])
def test_failing_samples_in_seed_order(tmp_path, capsys, failing_seeds):
    run, bench = copy_case(tmp_path)
    for seed, level in zip(failing_seeds, (60.0, 80.0)):
        edit_log(bench / f"fast_1p32V_m40C_sample_{seed}", {"ok_and2n": 0, "worst_write_pct_and2n": level})
    status, out, err = report(capsys, run)
    assert status == 0, err
    assert rows(out)["and2n"][:2] == ["1 of 3", f"60 (seed {failing_seeds[0]})"]
    assert [(cell, seed) for cell, seed, _ in failing(out)] == [("and2n", 1), ("and2n", 3)]


# DECK WITH STAND-IN CELLS
# keeper_write.sp runs in ngspice on stand-ins whose held and held_n follow a given level in each cycle. The level of
# cycle k is reached by a ramp from 1 to 2 ns into the cell's open phase.
VST = 1.2
TQ = 2.5e-9
PER = 4 * TQ
CYCLES = 5
HELD = [0, 1, 0, 1, 0]
STAND_INS = {"bufn": ("flq_bufn_1", "N"), "xor2n": ("flq_xor2n_1", "N"), "and2n": ("flq_and2n_1", "N"),
             "bufp": ("flq_bufp_1", "P")}


def wave(kind, levels, dips=None, ramps=None):
    """PWL points of one held node: levels a cycle, flat dips in the middle of a hold phase, ramps (from, to) after
    the start of a cycle's open phase."""
    dips, ramps = dips or {}, ramps or {}
    opens = 0 if kind == "N" else 2 * TQ
    points = [(0, levels[0])]
    for k in range(CYCLES):
        start = k * PER + opens
        if k:
            ramp_from, ramp_to = ramps.get(k, (1e-9, 2e-9))
            points += [(start + ramp_from, levels[k - 1]), (start + ramp_to, levels[k])]
        if k in dips:
            middle = start + 3 * TQ
            points += [(middle - 0.2e-9, levels[k]), (middle - 0.1e-9, dips[k]), (middle + 0.1e-9, dips[k]),
                       (middle + 0.2e-9, levels[k])]
    points.append((1, levels[-1]))
    return points


def stand_in(tag, held=None, held_n=None, dips=None, dips_n=None, ramps=None, ramps_n=None, nodes=("held", "held_n")):
    name, kind = STAND_INS[tag]
    held = held or [VST * bit for bit in HELD]
    held_n = held_n or [VST - level for level in held]
    ports = library.cell(name).ports
    lines = [f".subckt {name} {' '.join(ports)}"]
    for node, levels, node_dips, node_ramps in (("held", held, dips, ramps), ("held_n", held_n, dips_n, ramps_n)):
        if node in nodes:
            points = ", ".join(f"{time:.6e}, {level:.6f}" for time, level in wave(kind, levels, node_dips, node_ramps))
            lines.append(f"B{node} {node} VSS V=pwl(time, {points})")
    lines += [f"R{port} {port} VSS 1meg" for port in ports if port != "VSS"]
    return "\n".join(lines + [".ends"])


def run_deck(folder, changed=None, parameters=None):
    """keeper_write.sp on the stand-ins, ideal but for the cells in changed; its printed figures and log."""
    changed = changed or {}
    text = "\n\n".join(changed.get(tag) or stand_in(tag) for tag in STAND_INS)
    (folder / "stand_ins.spice").write_text(text + "\n")
    deck = DECK.read_text().splitlines()
    lines = [deck[0], ".include stand_ins.spice"] + deck[1:]
    if parameters:
        last = max(index for index, line in enumerate(lines) if line.startswith(".param "))
        lines.insert(last + 1, ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    printed = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    return printed, log


def clean(folder, **arguments):
    printed, log = run_deck(folder, **arguments)
    assert not re.search(r"^\s*error|failed", log, re.I | re.M), log
    return printed


def test_deck_ideal_writes(tmp_path):
    printed = clean(tmp_path)
    for tag in [*CELLS, ""]:
        suffix = f"_{tag}" if tag else ""
        assert printed[f"ok{suffix}"] == 1
        assert printed[f"worst_write_pct{suffix}"] == pytest.approx(100)
        assert printed[f"worst_hold_pct{suffix}"] == pytest.approx(100)
        assert printed[f"slowest_write_ns{suffix}"] == pytest.approx(1.9, abs=0.011)


# A level of 0.1% of VST either side of 90% at the end of a write (cycle 1 writes 1 into held, cycle 2 writes 0)
@pytest.mark.parametrize("tag", ["bufn", "bufp"])
@pytest.mark.parametrize("cycle, level, pct", [
    (1, 0.9 * VST - 0.0012, 89.9), (1, 0.9 * VST + 0.0012, 90.1),
    (2, 0.1 * VST + 0.0012, 89.9), (2, 0.1 * VST - 0.0012, 90.1),
])
def test_deck_write_just_past_the_limit(tmp_path, tag, cycle, level, pct):
    held = [VST * bit for bit in HELD]
    held[cycle] = level
    printed = clean(tmp_path, changed={tag: stand_in(tag, held=held, held_n=[VST * (1 - bit) for bit in HELD])})
    assert printed[f"worst_write_pct_{tag}"] == pytest.approx(pct)
    assert printed[f"ok_{tag}"] == (pct > 90)
    assert printed["ok"] == (pct > 90)
    assert printed["worst_write_pct"] == pytest.approx(pct)


@pytest.mark.parametrize("tag", ["xor2n", "bufp"])
@pytest.mark.parametrize("node, cycle, level, pct", [
    ("held", 3, 0.9 * VST - 0.0012, 89.9), ("held", 3, 0.9 * VST + 0.0012, 90.1),
    ("held_n", 3, 0.1 * VST + 0.0012, 89.9), ("held_n", 3, 0.1 * VST - 0.0012, 90.1),
])
def test_deck_hold_just_past_the_limit(tmp_path, tag, node, cycle, level, pct):
    dips = {"dips" if node == "held" else "dips_n": {cycle: level}}
    printed = clean(tmp_path, changed={tag: stand_in(tag, **dips)})
    assert printed[f"worst_hold_pct_{tag}"] == pytest.approx(pct)
    assert printed[f"worst_write_pct_{tag}"] == pytest.approx(100)
    assert printed[f"ok_{tag}"] == (pct > 90)


def test_deck_hold_after_no_write_is_not_judged(tmp_path):
    # cycle 0 sets the first level and is no write
    printed = clean(tmp_path, changed={"bufn": stand_in("bufn", dips={0: 0.6})})
    assert printed["ok_bufn"] == 1
    assert printed["worst_hold_pct_bufn"] == pytest.approx(100)


@pytest.mark.parametrize("tag, late", [("bufn", 2 * TQ), ("bufp", 2 * TQ), ("and2n", 2 * TQ + 1e-9)])
def test_deck_write_after_the_open_phase(tmp_path, tag, late):
    # a write that ends in the hold phase fails, so each type is judged in its own open phase
    ramps = {2: (late, late + 1e-9)}
    printed = clean(tmp_path, changed={tag: stand_in(tag, ramps=ramps, ramps_n=ramps)})
    assert printed[f"ok_{tag}"] == 0
    assert printed[f"worst_write_pct_{tag}"] == pytest.approx(0, abs=1e-6)
    assert printed[f"slowest_write_ns_{tag}"] == pytest.approx(5, abs=0.011)


@pytest.mark.parametrize("held_cycle, held_n_cycle", [(1, 3), (3, 1)])
def test_deck_slowest_write_either_order(tmp_path, held_cycle, held_n_cycle):
    changed = {"xor2n": stand_in("xor2n", ramps={held_cycle: (2e-9, 3e-9)}, ramps_n={held_n_cycle: (1.5e-9, 2e-9)})}
    printed = clean(tmp_path, changed=changed)
    assert printed["slowest_write_ns_xor2n"] == pytest.approx(2.9, abs=0.011)
    assert printed["slowest_write_ns"] == pytest.approx(2.9, abs=0.011)
    assert printed["ok_xor2n"] == 1


@pytest.mark.parametrize("first, second", [(0.93, 0.96), (0.96, 0.93)])
def test_deck_worse_write_either_order(tmp_path, first, second):
    # cycles 1 and 3 write 1 into held
    held = [VST * bit for bit in HELD]
    held[1], held[3] = first * VST, second * VST
    printed = clean(tmp_path, changed={"and2n": stand_in("and2n", held=held,
                                                         held_n=[VST * (1 - bit) for bit in HELD])})
    assert printed["worst_write_pct_and2n"] == pytest.approx(93)
    assert printed["ok_and2n"] == 1


@pytest.mark.parametrize("held_level, held_n_level", [(0.08, 1.092), (0.108, 1.116)])
def test_deck_worse_node_either_order(tmp_path, held_level, held_n_level):
    # cycle 2 writes 0 into held and 1 into held_n: 93.3% and 91% of VST, or 91% and 93%
    held = [VST * bit for bit in HELD]
    held_n = [VST * (1 - bit) for bit in HELD]
    held[2], held_n[2] = held_level, held_n_level
    printed = clean(tmp_path, changed={"bufp": stand_in("bufp", held=held, held_n=held_n)})
    worst = min(100 * (1 - held_level / VST), 100 * held_n_level / VST)
    assert printed["worst_write_pct_bufp"] == pytest.approx(worst)


@pytest.mark.parametrize("worse, better", [("bufn", "bufp"), ("bufp", "bufn")])
def test_deck_worse_cell_either_order(tmp_path, worse, better):
    changed = {worse: stand_in(worse, dips={3: 0.93 * VST}), better: stand_in(better, dips={3: 0.97 * VST})}
    printed = clean(tmp_path, changed=changed)
    assert printed["worst_hold_pct"] == pytest.approx(93)
    assert printed[f"worst_hold_pct_{better}"] == pytest.approx(97)
    assert printed["ok"] == 1


@pytest.mark.parametrize("word", [0, 31, 1, 30])
def test_deck_word_without_writes_both_ways(tmp_path, word):
    # 00000 and 11111 write nothing, 00001 and 11110 only one way after cycle 0
    held = [VST * (word >> k & 1) for k in range(CYCLES)]
    changed = {tag: stand_in(tag, held=held, held_n=[VST - level for level in held]) for tag in CELLS}
    printed = clean(tmp_path, changed=changed, parameters={"held_word": word})
    assert printed["ok"] == 0
    assert all(printed[f"ok_{tag}"] == 0 for tag in CELLS)


@pytest.mark.parametrize("node", ["held", "held_n"])
def test_deck_missing_node_fails(tmp_path, node):
    printed, log = run_deck(tmp_path, changed={"bufn": stand_in("bufn", nodes=[other for other in ("held", "held_n")
                                                                                if other != node])})
    assert re.search(r"^\s*error", log, re.I | re.M)
    assert printed["ok_bufn"] == 0
    assert printed["ok"] == 0
    assert printed["ok_xor2n"] == 1


# DATA WORDS
def deck_parameters():
    found = {}
    for line in DECK.read_text().splitlines():
        if line.startswith(".param "):
            found.update({name: value for name, value in re.findall(r"(\w+)=(\S+)", line)})
    return found


def bits(word):
    return [word >> k & 1 for k in range(CYCLES)]


def test_words_give_the_held_word():
    parameters = deck_parameters()
    held = bits(int(parameters["held_word"]))
    functions = {"bufn": lambda a, b: a, "bufp": lambda a, b: a, "xor2n": lambda a, b: a ^ b,
                 "and2n": lambda a, b: a & b}
    for tag, function in functions.items():
        a = bits(int(parameters[f"{tag}_a"]))
        b = bits(int(parameters.get(f"{tag}_b", 0)))
        assert [function(x, y) for x, y in zip(a, b)] == held, tag
        name = STAND_INS[tag][0]
        expression = library.cell(name).function["Y"].replace("^", "!=").replace("&", "and")
        assert [int(eval(expression, {"A": bool(x), "B": bool(y)})) for x, y in zip(a, b)] == held, tag


def test_every_write_both_ways():
    held = bits(int(deck_parameters()["held_word"]))
    writes = [(before, after) for before, after in zip(held, held[1:]) if before != after]
    assert (0, 1) in writes and (1, 0) in writes


def test_two_input_gates_write_through_every_branch():
    parameters = deck_parameters()
    xor = list(zip(bits(int(parameters["xor2n_a"])), bits(int(parameters["xor2n_b"]))))
    assert sorted(xor[1:]) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    # flq_and2n_1 pulls eval low through MN3 (A low, B high) or MN4 (B low), and eval_n through MN5 (both high)
    conditions = list(zip(bits(int(parameters["and2n_a"])), bits(int(parameters["and2n_b"]))))
    assert (0, 1) in conditions[1:] and any(b == 0 for _, b in conditions[1:]) and (1, 1) in conditions[1:]


def test_study_rows_name_the_deck_figures():
    configuration = tomllib.loads((ROOT / "signoff" / "studies" / "keeper_write.toml").read_text())
    printed = {f"keeper_write.{name}_{tag}" for name in ["ok", *FIGURES] for tag in CELLS}
    skewed = {"bufn": "sf", "xor2n": "sf", "and2n": "sf", "bufp": "fs"}
    for row in configuration["spec"]:
        assert row["figure"] in printed
        tag = row["figure"].rsplit("_", 1)[1]
        assert row["samples"] == 50
        corners = {corner["name"]: corner["process"] for corner in configuration["corner"]}
        assert sorted(corners[name] for name in row["corners"]) == sorted(["ff", "ss", skewed[tag], skewed[tag]])


def test_deck_transient_shorter_than_the_last_hold_phase_fails(tmp_path):
    # flq_bufp_1 holds its last write from 50 to 55 ns
    printed, log = run_deck(tmp_path, parameters={"tstop": "50n"})
    assert printed["ok_bufp"] == 0
    assert printed["ok"] == 0
    assert printed["ok_bufn"] == 1
