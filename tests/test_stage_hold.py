import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "stage"))
import hold  # noqa: E402

VST = 1.2
BITS = [1, 0, 0, 1, 1, 0, 1]   # bit k from the middle of the high quarter of cycle k, as in hold.sp
STEPS = 40                      # samples a cycle
CYCLES = 8
NAMES = ["time", "v(pc)", "v(a)", "v(vst)", "v(x2.held)", "v(x2.held_n)", "v(x3.held)", "v(x3.held_n)"]

# BIT ON HELD IN EACH MEASURED CYCLE
# x2 (flq_bufn_1) holds in the low quarter, x3 (flq_bufp_1) in the high quarter.
QUARTER = {"x2": 3, "x3": 1}
HELD = {
    "x2": {2: 0, 3: 0, 4: 1, 5: 1, 6: 0, 7: 1},
    "x3": {2: 1, 3: 0, 4: 0, 5: 1, 6: 1, 7: 0},
}


def clock(phase):
    quarter = 4 * phase
    if quarter < 1:
        return VST * quarter
    if quarter < 2:
        return VST
    if quarter < 3:
        return VST * (3 - quarter)
    return 0.0


def source(time, period):
    applied = int(time / period - 0.375)
    return VST * BITS[min(max(applied, 0), len(BITS) - 1)]


def held(instance, time, period):
    """Ideal level of held, changing half a cycle before each window opens."""
    cycle = math.floor(time / period - QUARTER[instance] / 4 + 0.5)
    return VST * HELD[instance].get(cycle, 0)


def write_run(folder, megahertz, levels=(), names=NAMES, cycles=CYCLES):
    """A wrdata file with ideal levels and, for each (node, cycle, level) in levels, one sample at that level in
    the middle of the node's hold window."""
    period = 1e-6 / megahertz
    moved = {}
    for node, cycle, level in levels:
        quarter = QUARTER[node.split(".")[0]]
        moved[(node, cycle * STEPS + quarter * STEPS // 4 + STEPS // 8)] = level

    rows = []
    for step in range(cycles * STEPS + STEPS // 4 + 1):
        time = step * period / STEPS
        values = {"time": time, "v(pc)": clock(step % STEPS / STEPS), "v(a)": source(time, period), "v(vst)": VST}
        for instance in QUARTER:
            values[f"v({instance}.held)"] = held(instance, time, period)
            values[f"v({instance}.held_n)"] = VST - held(instance, time, period)
        for (node, moved_step), level in moved.items():
            if moved_step == step:
                values[f"v({node})"] = level
        rows.append(" ".join(f"{values[name]:.12e}" for name in names))
    path = folder / f"hold_{megahertz}mhz.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def run(folder, cell, capsys):
    status = hold.main([cell, "--folder", str(folder)])
    out, err = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    return status, figures, err


def measured(tmp_path, capsys, cell, fast=(), slow=()):
    write_run(tmp_path, 100, fast)
    write_run(tmp_path, 50, slow)
    status, figures, err = run(tmp_path, cell, capsys)
    assert status == 0, err
    return figures


def test_ideal_levels(tmp_path, capsys):
    for cell in hold.CELLS:
        figures = measured(tmp_path, capsys, cell)
        assert figures["pct"] == pytest.approx(100)
        assert figures["held_high_100mhz_v"] == pytest.approx(VST)
        assert figures["held_low_50mhz_v"] == pytest.approx(0)


def test_computed_pct_is_exact(tmp_path, capsys):
    figures = measured(tmp_path, capsys, "bufn", fast=[("x2.held", 4, 1.02), ("x2.held_n", 5, 0.3)])
    assert figures["held_high_100mhz_v"] == pytest.approx(1.02)
    assert figures["held_high_100mhz_pct_vst"] == pytest.approx(85)
    assert figures["held_low_100mhz_v"] == pytest.approx(0.3)
    assert figures["held_low_100mhz_pct_vst"] == pytest.approx(25)
    assert figures["pct_100mhz"] == pytest.approx(75)
    assert figures["pct_50mhz"] == pytest.approx(100)
    assert figures["pct"] == pytest.approx(75)


def test_collapsed_node_counts_as_storing_one(tmp_path, capsys):
    figures = measured(tmp_path, capsys, "bufp", slow=[("x3.held", 5, 0.06)])
    assert figures["pct"] == pytest.approx(5)
    assert figures["held_high_50mhz_v"] == pytest.approx(0.06)


@pytest.mark.parametrize("node, cycle, level, expected", [
    ("x2.held", 4, 0.9 * VST - 0.0012, 89.9),     # storing 1
    ("x2.held", 4, 0.9 * VST + 0.0012, 90.1),
    ("x2.held", 2, 0.1 * VST + 0.0012, 89.9),     # storing 0
    ("x2.held", 2, 0.1 * VST - 0.0012, 90.1),
    ("x2.held_n", 2, 0.9 * VST - 0.0012, 89.9),
    ("x2.held_n", 4, 0.1 * VST + 0.0012, 89.9),
])
def test_limit(tmp_path, capsys, node, cycle, level, expected):
    figures = measured(tmp_path, capsys, "bufn", fast=[(node, cycle, level)])
    assert figures["pct"] == pytest.approx(expected)


# WORST PICK IN BOTH ORDERS
@pytest.mark.parametrize("cell, first, last, levels", [
    ("bufp", ("x3.held", 2), ("x3.held", 6), (0.6, 0.9)),        # storing 1
    ("bufn", ("x2.held", 2), ("x2.held", 6), (0.6, 0.3)),        # storing 0
    ("bufn", ("x2.held_n", 2), ("x2.held", 7), (0.6, 0.9)),      # storing 1, first and last windows
])
@pytest.mark.parametrize("worse_first", [True, False])
def test_worse_window_either_end(tmp_path, capsys, cell, first, last, levels, worse_first):
    worse, better = (first, last) if worse_first else (last, first)
    fast = [(*worse, levels[0]), (*better, levels[1])]
    figures = measured(tmp_path, capsys, cell, fast=fast)
    assert figures["pct"] == pytest.approx(50)


@pytest.mark.parametrize("held_level, held_n_level", [(0.96, 1.08), (1.08, 0.96)])
def test_worse_node_storing_one(tmp_path, capsys, held_level, held_n_level):
    # x2 stores 1 on held in cycle 4 and on held_n in cycle 6
    fast = [("x2.held", 4, held_level), ("x2.held_n", 6, held_n_level)]
    figures = measured(tmp_path, capsys, "bufn", fast=fast)
    assert figures["pct"] == pytest.approx(80)
    assert figures["held_high_100mhz_v"] == pytest.approx(0.96)


@pytest.mark.parametrize("low, drop", [(0.3, 0.6), (0.6, 0.3)])
def test_worse_node_in_one_window(tmp_path, capsys, low, drop):
    # x3 stores 0 in cycle 3, so held stores 0 and held_n stores 1
    figures = measured(tmp_path, capsys, "bufp", fast=[("x3.held", 3, low), ("x3.held_n", 3, VST - drop)])
    assert figures["pct"] == pytest.approx(50)
    assert figures["held_low_100mhz_v"] == pytest.approx(low)
    assert figures["held_high_100mhz_v"] == pytest.approx(VST - drop)


@pytest.mark.parametrize("fast, slow", [(0.6, 0.9), (0.9, 0.6)])
def test_worse_frequency_either_order(tmp_path, capsys, fast, slow):
    figures = measured(tmp_path, capsys, "bufn", fast=[("x2.held", 5, fast)], slow=[("x2.held", 5, slow)])
    assert figures["pct"] == pytest.approx(50)
    assert figures["pct_100mhz"] == pytest.approx(100 * fast / VST)
    assert figures["pct_50mhz"] == pytest.approx(100 * slow / VST)


# INPUTS THAT MUST FAIL
def fails(tmp_path, capsys, cell="bufn"):
    status, figures, err = run(tmp_path, cell, capsys)
    assert status != 0 and "pct" not in figures
    return err


def test_missing_file(tmp_path, capsys):
    write_run(tmp_path, 100)
    assert "no such waveform file" in fails(tmp_path, capsys)


def test_garbled_number(tmp_path, capsys):
    write_run(tmp_path, 100)
    path = write_run(tmp_path, 50)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "is not a number" in fails(tmp_path, capsys)


@pytest.mark.parametrize("cell, missing", [("bufn", "v(x2.held_n)"), ("bufp", "v(x3.held)"), ("bufn", "v(a)")])
def test_missing_column(tmp_path, capsys, cell, missing):
    write_run(tmp_path, 100, names=[name for name in NAMES if name != missing])
    write_run(tmp_path, 50)
    assert f"no column {missing}" in fails(tmp_path, capsys, cell)


def test_time_not_increasing(tmp_path, capsys):
    write_run(tmp_path, 100)
    path = write_run(tmp_path, 50)
    lines = path.read_text().splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    path.write_text("\n".join(lines) + "\n")
    assert "time does not increase" in fails(tmp_path, capsys)


def test_window_outside_waveform(tmp_path, capsys):
    write_run(tmp_path, 100, cycles=CYCLES - 1)
    write_run(tmp_path, 50)
    assert "outside the waveform" in fails(tmp_path, capsys)


def test_period_other_than_the_deck(tmp_path, capsys):
    slow = write_run(tmp_path, 50)
    (tmp_path / "hold_100mhz.dat").write_text(slow.read_text())
    assert "PC is" in fails(tmp_path, capsys)
