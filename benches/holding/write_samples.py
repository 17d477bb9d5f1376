#!/usr/bin/env python3
"""Yield of each cell's keeper write and its failing seeds, read from the sample folders that signoff leaves."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "mismatch"))
from failing_samples import (FIGURE, NUMBER, SAMPLE, Unreadable, analysis_seconds, bench_folder,  # noqa: E402
                             sample_log, spice_error)

CELL_OK = re.compile(r"ok_(\w+)")

# ANALOG FIGURES: name before the cell, and whether the least or the greatest value is the worst
ANALOG = [("worst_write_pct", min), ("worst_hold_pct", min), ("slowest_write_ns", max)]


def figures(text):
    """{name: [values]} of the 'name = number' lines. A figure of this bench that is not one finite number is garbled."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, rest = match[1].lower(), match[2], match[3].strip()
        if NUMBER.fullmatch(value) and not rest and math.isfinite(float(value)):
            found.setdefault(name, []).append(float(value))
        elif name == "ok" or CELL_OK.fullmatch(name) or any(name.startswith(figure + "_") or name == figure
                                                            for figure, _ in ANALOG):
            raise Unreadable(f"'{line.strip()}' is not 'name = number'")
    return found


def read_sample(folder):
    """(seed, error, {figure: value}, analysis seconds) of one sample; error is the ngspice line that voids it."""
    seed, log, text = sample_log(folder)
    if error := spice_error(text):
        return seed, error, {}, None
    values = {}
    for name, found in figures(text).items():
        if len(set(found)) > 1:
            raise Unreadable(f"{log} prints {name} {len(found)} times with different values")
        values[name] = found[0]
    for name, value in values.items():
        if (name == "ok" or CELL_OK.fullmatch(name)) and value not in (0.0, 1.0):
            raise Unreadable(f"{log} prints {name} = {value:g}, which is neither 0 nor 1")
    return seed, None, values, analysis_seconds(text)


def cells_of(found):
    """The cells that any sample prints an ok_CELL for, in the order of the first sample that prints them."""
    cells = []
    for _, _, values, _ in found:
        cells += [match[1] for name in values if (match := CELL_OK.fullmatch(name)) and match[1] not in cells]
    return cells


def worst(found, name, pick):
    """(value, seed) of the worst sample for one figure: the least or the greatest, the lower seed on a tie."""
    given = [(values[name], seed) for seed, _, values, _ in found if name in values]
    if not given:
        return None
    value = pick(value for value, _ in given)
    return value, min(seed for other, seed in given if other == value)


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  " + "  ".join(word.ljust(width) if column == 0 else word.rjust(width)
                             for column, (word, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def report(places, cells=None, samples=None):
    """The text of the report and whether every sample gave every figure of every cell."""
    lines, complete = [], True
    for place in places:
        groups = {}
        for folder in sorted(path for path in place.iterdir() if path.is_dir() and SAMPLE.fullmatch(path.name)):
            groups.setdefault(SAMPLE.fullmatch(folder.name)["condition"], []).append(read_sample(folder))
        for condition, found in groups.items():
            found.sort(key=lambda sample: sample[0])
            if samples is not None and len(found) != samples:
                raise Unreadable(f"{place} holds {len(found)} samples at {condition}, not {samples}")
            names = cells or cells_of(found)
            if not names:
                raise Unreadable(f"no sample under {place} at {condition} prints an ok_CELL figure")
            lines.append(f"{place.name}, {condition}: {len(found)} samples")

            # YIELD AND WORST FIGURES
            rows = [["cell", "yield", *(figure for figure, _ in ANALOG)]]
            failing, void = [], []
            for cell in names:
                needed = [f"ok_{cell}", *(f"{figure}_{cell}" for figure, _ in ANALOG)]
                lacking = [(seed, error or "no " + " and no ".join(name for name in needed if name not in values))
                           for seed, error, values, _ in found if error or any(name not in values for name in needed)]
                if lacking:
                    complete = False
                    void += [(cell, seed, why) for seed, why in lacking]
                    rows.append([cell, "void", *("" for _ in ANALOG)])
                    continue
                passed = sum(values[f"ok_{cell}"] == 1 for _, _, values, _ in found)
                picked = [worst(found, f"{figure}_{cell}", pick) for figure, pick in ANALOG]
                rows.append([cell, f"{passed} of {len(found)}", *(f"{value:.4g} (seed {seed})" for value, seed in picked)])
                failing += [(cell, seed, values) for seed, _, values, _ in found if values[f"ok_{cell}"] == 0]
            lines += table(rows)

            # VOID AND FAILING SAMPLES
            if void:
                lines.append("  void, as signoff voids the row:")
                lines += [f"    {cell} seed {seed}: {why}" for cell, seed, why in void]
            if failing:
                lines.append("  failing samples:")
                header = ["cell", "seed", *(figure for figure, _ in ANALOG)]
                lines += ["  " + line for line in table([header, *([cell, str(seed), *(
                    f"{values[f'{figure}_{cell}']:.4g}" for figure, _ in ANALOG)] for cell, seed, values in failing)])]
            times = [sample[3] for sample in found if sample[3] is not None]
            if times:
                lines.append(f"  ngspice analysis time: {statistics.fmean(times):.3g} s a sample, {sum(times):.4g} s "
                             f"over {len(times)} samples")
    return "\n".join(lines), complete


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff's output folders (one a corner) or bench folders")
    parser.add_argument("--bench", default="keeper_write", help="the bench whose sample folders are read")
    parser.add_argument("--cells", default="", help="the cells to report, with commas; default: every ok_CELL printed")
    parser.add_argument("--samples", type=int, help="the number of samples expected at each corner")
    args = parser.parse_args(argv)
    try:
        places = [bench_folder(run, args.bench) for run in args.runs]
        text, complete = report(places, [cell for cell in args.cells.split(",") if cell] or None, args.samples)
    except Unreadable as error:
        print(f"write_samples: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
