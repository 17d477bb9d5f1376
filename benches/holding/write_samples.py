#!/usr/bin/env python3
"""Yield of each cell's keeper write and its failing seeds, read from the sample folders that signoff leaves."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"(?P<condition>.+)_sample_(?P<seed>\d+)")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SEED = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)")
CELL_OK = re.compile(r"ok_(\w+)")

# ngspice lines after which signoff voids the run
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|^Undefined parameter", re.M)

# ANALOG FIGURES: name before the cell, and whether the least or the greatest value is the worst
ANALOG = [("worst_write_pct", min), ("worst_hold_pct", min), ("slowest_write_ns", max)]


class Unreadable(Exception):
    """A sample folder whose log can't be taken as a pass or a failure."""


def bench_folder(run, bench):
    """The folder that holds the sample folders of one bench, from a signoff output folder or the folder itself."""
    run = Path(run)
    places = [run / "spec" / bench, run / bench, run]
    for place in places:
        if place.is_dir() and any(SAMPLE.fullmatch(path.name) for path in place.iterdir() if path.is_dir()):
            return place
    raise Unreadable(f"no sample folder (CORNER_sample_SEED) under {run}")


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
    seed = int(SAMPLE.fullmatch(folder.name)["seed"])
    deck = folder / "run.sp"
    if deck.exists() and (given := SEED.search(deck.read_text(errors="replace"))) and int(given[1]) != seed:
        raise Unreadable(f"{folder} is named after seed {seed}, but its deck sets seed {given[1]}")
    log = folder / "run.log"
    if not log.exists():
        raise Unreadable(f"{folder} has no run.log")
    text = log.read_text(errors="replace")
    if "\x00" in text or "\ufffd" in text:
        raise Unreadable(f"{log} is not text")
    if error := SPICE_ERROR.search(text):
        end = text.find("\n", error.start())
        return seed, text[text.rfind("\n", 0, error.start()) + 1:end if end >= 0 else None].strip(), {}, None
    values = {}
    for name, found in figures(text).items():
        if len(set(found)) > 1:
            raise Unreadable(f"{log} prints {name} {len(found)} times with different values")
        values[name] = found[0]
    for name, value in values.items():
        if (name == "ok" or CELL_OK.fullmatch(name)) and value not in (0.0, 1.0):
            raise Unreadable(f"{log} prints {name} = {value:g}, which is neither 0 nor 1")
    seconds = ANALYSIS.search(text)
    return seed, None, values, float(seconds[1]) if seconds else None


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
