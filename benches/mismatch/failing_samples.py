#!/usr/bin/env python3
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

# ngspice lines after which signoff voids the run
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|^Undefined parameter", re.M)


class Unreadable(Exception):
    """A sample folder whose log can't be taken as a pass or a failure."""


def bench_folder(run, bench):
    """The folder that holds the sample folders of one bench, from a signoff output folder or the folder itself."""
    run = Path(run)
    if bench:
        places = [run / "spec" / bench, run / bench, run]
    else:
        benches = sorted(path for path in (run / "spec").glob("*") if path.is_dir()) if (run / "spec").is_dir() else []
        if len(benches) > 1:
            raise Unreadable(f"{run} holds the benches {', '.join(path.name for path in benches)}: name one with --bench")
        places = [*benches, run]
    for place in places:
        if place.is_dir() and any(SAMPLE.fullmatch(path.name) for path in place.iterdir() if path.is_dir()):
            return place
    raise Unreadable(f"no sample folder (CORNER_sample_SEED) under {run}")


def figures(text, judged):
    """{name: [values]} of the 'name = number' lines. A judged figure that is not one finite number is garbled."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, rest = match[1].lower(), match[2], match[3].strip()
        if NUMBER.fullmatch(value) and not rest and math.isfinite(float(value)):
            found.setdefault(name, []).append(float(value))
        elif name in judged:
            raise Unreadable(f"'{line.strip()}' is not 'name = number'")
    return found


def sample_log(folder):
    """(seed, log path, log text) of one sample folder, whose deck must set the seed its name gives."""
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
    return seed, log, text


def spice_error(text):
    """The first ngspice line of a log after which signoff voids the run, or None."""
    return next((line.strip() for line in text.split("\n") if SPICE_ERROR.search(line)), None)


def analysis_seconds(text):
    seconds = ANALYSIS.search(text)
    return float(seconds[1]) if seconds else None


def read_sample(folder, analog, extra=()):
    """(seed, ok, analog figure, other figures, analysis seconds) of one sample. ok is None where it printed none."""
    seed, log, text = sample_log(folder)
    if error := spice_error(text):
        return seed, None, None, {"error": error[:200]}, None
    values = figures(text, {"ok", analog, *extra})
    for name in ("ok", analog):
        if len(set(values.get(name, []))) > 1:
            raise Unreadable(f"{log} prints {name} {len(values[name])} times with different values")
    ok = values.get("ok", [None])[0]
    if ok not in (None, 0.0, 1.0):
        raise Unreadable(f"{log} prints ok = {ok:g}, which is neither 0 nor 1")
    return seed, ok, values.get(analog, [None])[0], {name: found[0] for name, found in values.items()}, \
        analysis_seconds(text)


def report(place, analog, extra, samples=None):
    """The text of the report and whether every sample gave its figures."""
    groups = {}
    for folder in sorted(path for path in place.iterdir() if path.is_dir() and SAMPLE.fullmatch(path.name)):
        groups.setdefault(SAMPLE.fullmatch(folder.name)["condition"], []).append(read_sample(folder, analog, extra))
    lines, complete = [], True
    for condition, found in groups.items():
        found.sort(key=lambda sample: sample[0])
        if samples is not None and len(found) != samples:
            raise Unreadable(f"{place} holds {len(found)} samples at {condition}, not {samples}")
        void = [sample for sample in found if sample[1] is None or sample[2] is None]
        passed = sum(sample[1] == 1 for sample in found)
        if void:
            complete = False
            lines.append(f"bench {place.name}, {condition}: void, {len(void)} of {len(found)} samples gave no figure, "
                         f"as signoff voids the row")
            for seed, ok, level, others, _ in void:
                lacking = [name for name, value in (("ok", ok), (analog, level)) if value is None]
                lines.append(f"  seed {seed}: " + (others.get("error") or f"no {' and no '.join(lacking)}"))
        else:
            lines.append(f"bench {place.name}, {condition}: yield {passed} of {len(found)} ({passed / len(found):.3f})")
        failing = [sample for sample in found if sample[1] == 0]
        if failing:
            header = ["seed", "ok", analog, *extra]
            rows = [[str(seed), f"{ok:g}", f"{level:.4g}" if level is not None else "none",
                     *(f"{others[name]:g}" if name in others else "none" for name in extra)]
                    for seed, ok, level, others, _ in failing]
            widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
            lines += ["  " + "  ".join(word.rjust(width) for word, width in zip(row, widths)) for row in [header, *rows]]
        times = [sample[4] for sample in found if sample[4] is not None]
        if times:
            lines.append(f"  ngspice analysis time: {statistics.fmean(times):.3g} s a sample, {sum(times):.4g} s "
                         f"over {len(times)} samples")
    return "\n".join(lines), complete


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yield and failing seeds of a mismatch bench, from signoff's sample folders")
    parser.add_argument("run", help="signoff's output folder (build/signoff/NAME or NAME.sim.BENCH) or a bench folder")
    parser.add_argument("--bench", help="the bench, where the folder holds more than one")
    parser.add_argument("--figure", default="worst_level_pct", help="the analog figure printed beside ok")
    parser.add_argument("--extra", default="", help="more figures to list for each failing seed, with commas")
    parser.add_argument("--samples", type=int, help="the number of samples expected at each condition")
    args = parser.parse_args(argv)
    try:
        text, complete = report(bench_folder(args.run, args.bench), args.figure.lower(),
                                [name.lower() for name in args.extra.split(",") if name], args.samples)
    except Unreadable as error:
        print(f"failing_samples: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
