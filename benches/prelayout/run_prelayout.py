#!/usr/bin/env python3
import argparse
import collections
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
PDK = "ihp-sg13g2"
MAX_JOBS = 3


def locked_corners():
    """{process: (model section, temperature, peak volts)} of the first release's locked corners."""
    limits = tomllib.loads((REPO / "signoff" / "first.limits.toml").read_text())
    return {corner["process"]: (f"mos_{corner['process']}", corner["temp"], corner["vdd"]) for corner in limits["corner"]}


CORNERS = locked_corners()

# LIMITS AND TABLE COLUMNS
CHAIN_LIMITS = {
    "swing_bufn_pct": lambda value: value >= 90.0,
    "swing_bufp_pct": lambda value: value <= 10.0,
    "word_errors": lambda value: value == 0,
}

GATE_LIMITS = {
    "swing_gate_pct": lambda value: value >= 90.0,
    "swing_bufp_pct": lambda value: value <= 10.0,
    "word_errors": lambda value: value == 0,
}

CHAIN_KEYS = ["word_in", "word_out_bufn2", "word_errors", "swing_bufn_pct", "swing_bufp_pct",
              "swing_bufn1_pct", "swing_bufn2_pct", "swing_bufp1_pct", "swing_bufp2_pct",
              "out_high_min_pct", "out_low_max_pct", "held_high_min_pct", "held_low_max_pct"]

GATE_KEYS = ["word_y", "word_out_gate", "word_errors_gate", "word_errors_bufpy", "word_errors",
             "swing_gate_pct", "swing_bufp_pct", "out_high_min_gate_pct", "out_low_max_gate_pct",
             "out_high_min_bufpy_pct", "out_low_max_bufpy_pct", "out_high_min_pct", "out_low_max_pct",
             "held_high_min_gate_pct", "held_low_max_gate_pct", "held_high_min_pct", "held_low_max_pct"]

Deck = collections.namedtuple("Deck", "file limits keys")

DECKS = {
    "chain": Deck("bufn_bufp_chain.sp", CHAIN_LIMITS, CHAIN_KEYS),
    "chain_5ns": Deck("bufn_bufp_chain_5ns.sp", CHAIN_LIMITS, CHAIN_KEYS),
    "xor2n": Deck("xor2n_chain.sp", GATE_LIMITS, GATE_KEYS),
    "xor2n_5ns": Deck("xor2n_chain_5ns.sp", GATE_LIMITS, GATE_KEYS),
    "and2n": Deck("and2n_chain.sp", GATE_LIMITS, GATE_KEYS),
    "and2n_5ns": Deck("and2n_chain_5ns.sp", GATE_LIMITS, GATE_KEYS),
}

# held outputs are reported against the mismatch row's levels and held nodes as they are, and neither sets the verdict
LEVEL_HIGH_PCT = 90.0
LEVEL_LOW_PCT = 10.0

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NGSPICE_ERROR = re.compile(r"\bError\b|PPerror|ERROR|no simulations run")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
WIDTH = re.compile(r"(flq_\w+):(\w+(?:,\w+)*)=(\d*\.?\d+u)(?:,ng=([1-9]\d*))?")


def value_of(text):
    """A printed figure as a number: decimal, or a word in binary after 0b. None if it is neither."""
    if text.startswith("0b"):
        return int(text[2:], 2) if re.fullmatch(r"[01]+", text[2:]) else None
    try:
        return float(text)
    except ValueError:
        return None


def judge(stdout, stderr, returncode, limits):
    """Figures printed by a run, and the limits it misses; a missing or unreadable figure misses its limit."""
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = value_of(match.group(2))
            if value is not None:
                figures[match.group(1)] = value
    failed = [key for key, check in limits.items() if key not in figures or figures[key] != figures[key] or not check(figures[key])]
    if returncode != 0 or NGSPICE_ERROR.search(stdout + stderr):
        failed.append("ngspice error, see ngspice.log")
    return figures, failed


def deck_files(deck):
    """Cells and include files that a deck reads, from its .include lines; corner.inc is written per run."""
    text = (BENCH / DECKS[deck].file).read_text()
    included = [name for name in INCLUDE.findall(text) if name != "corner.inc"]
    cells = [name[:-len(".spice")] for name in included if name.endswith(".spice")]
    others = [name for name in included if not name.endswith(".spice")]
    return cells, others


def device_key(name):
    """Overrides name devices as the cell description does (MP1); spice/ writes them as X devices (XP1)."""
    name = name.upper()
    return "X" + name[1:] if name.startswith("M") else name


def cell_netlist(cell, widths):
    """Return the cell schematic of spice/ as it is, with any width overrides on its X lines."""
    source = REPO / "spice" / f"{cell}.spice"
    if not source.exists():
        sys.exit(f"{source} is missing, run the generator first")
    lines = []
    devices = set()
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            sys.exit(f"{source} holds the M line {fields[0]}, which ngspice can't read for the kit's subcircuit devices")
        if fields and fields[0][0] in "Xx":
            device = fields[0].upper()
            devices.add(device)
            if (cell, device) in widths:
                width, fingers = widths[(cell, device)]
                line, found = re.subn(r"\bw=\S+", f"w={width}", line, flags=re.IGNORECASE)
                if fingers:
                    line, found_fingers = re.subn(r"\bng=\S+", f"ng={fingers}", line, flags=re.IGNORECASE)
                    found = min(found, found_fingers)
                if found != 1:
                    sys.exit(f"{source}: can't set the width of {fields[0]} in {line!r}")
        lines.append(line)
    unknown = sorted(device for name, device in widths if name == cell and device not in devices)
    if unknown:
        sys.exit(f"{source} has no device {', '.join(unknown)}")
    return "\n".join(lines) + "\n", source


def prepare(run_dir, deck, corner, widths, quarter):
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set, so the kit's models can't be found")
    pdk_root = Path(os.environ["PDK_ROOT"])
    shutil.copy(pdk_root / PDK / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")

    section, temperature, vpk = CORNERS[corner]
    (run_dir / "corner.inc").write_text(
        f".lib cornerMOSlv.lib {section}\n.temp {temperature}\n.param vpk={vpk}\n")

    cells, others = deck_files(deck)
    sources = {}
    for cell in cells:
        text, source = cell_netlist(cell, widths)
        (run_dir / f"{cell}.spice").write_text(text)
        sources[cell] = str(source.relative_to(REPO))
    for name in others:
        shutil.copy(BENCH / name, run_dir / name)

    deck_text = (BENCH / DECKS[deck].file).read_text()
    if quarter:
        deck_text, found = re.subn(r"\btq=\S+", f"tq={quarter}", deck_text, count=1)
        if not found:
            sys.exit(f"{DECKS[deck].file} sets no tq")
    (run_dir / DECKS[deck].file).write_text(deck_text)
    return sources


def run(job):
    name, run_dir, deck, corner, widths, quarter, sources = job
    env = dict(os.environ)
    # the shell may name another kit in PDK, and .spiceinit reads it
    env["PDK"] = PDK
    env["OMP_NUM_THREADS"] = "1"

    start = time.time()
    result = subprocess.run(["ngspice", "-b", DECKS[deck].file], cwd=run_dir, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.time() - start
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)

    figures, failed = judge(result.stdout, result.stderr, result.returncode, DECKS[deck].limits)
    return {
        "run": name, "deck": DECKS[deck].file, "corner": corner, "quarter": quarter,
        "widths": {f"{cell}:{device}": width_text(*width) for (cell, device), width in widths.items()},
        "netlists": sources, "seconds": round(seconds, 2), "returncode": result.returncode,
        "figures": figures, "verdict": "FAIL" if failed else "PASS",
        "failed": failed,
    }


def run_all(jobs, count):
    """Prepare every run folder first, so that a bad override stops the batch before any ngspice starts."""
    ready = [(name, run_dir, deck, corner, widths, quarter, prepare(run_dir, deck, corner, widths, quarter))
             for name, run_dir, deck, corner, widths, quarter in jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(count, MAX_JOBS))) as pool:
        return list(pool.map(run, ready))


def width_text(width, fingers):
    return width + (f",ng={fingers}" if fingers else "")


def parse_widths(items):
    """{(cell, X device): (width, fingers or None)} from CELL:DEV[,DEV...]=W[,ng=N] items."""
    widths = {}
    for item in items or []:
        match = WIDTH.fullmatch(item)
        if not match:
            sys.exit(f"bad --width {item!r}, expected CELL:DEV[,DEV...]=W[,ng=N], for example flq_xor2n_1:MN3,MN4=0.6u,ng=2")
        for device in match.group(2).split(","):
            widths[(match.group(1), device_key(device))] = (match.group(3), match.group(4))
    return widths


def check_widths(decks, widths):
    for cell in sorted({cell for cell, _ in widths}):
        if not any(cell in deck_files(deck)[0] for deck in decks):
            sys.exit(f"--width names {cell}, which none of the decks {', '.join(decks)} holds")


def shown(value):
    if value is None:
        return "-"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def print_table(results, keys):
    width = max(len(result["run"]) for result in results) + 2
    columns = [max(18, len(key) + 2) for key in keys]
    print("run".ljust(width) + "".join(key.rjust(column) for key, column in zip(keys, columns)) + "    levels   seconds  verdict")
    for result in results:
        row = result["run"].ljust(width)
        for key, column in zip(keys, columns):
            row += shown(result["figures"].get(key)).rjust(column)
        levels = (result["figures"].get("out_high_min_pct", 0) >= LEVEL_HIGH_PCT
                  and result["figures"].get("out_low_max_pct", 100) <= LEVEL_LOW_PCT)
        row += ("ok" if levels else "degraded").rjust(10)
        row += f"{result['seconds']:10.1f}  {result['verdict']}"
        if result["failed"]:
            row += " (" + ", ".join(result["failed"]) + ")"
        print(row)


def main():
    parser = argparse.ArgumentParser(description="Run the pre-layout chain decks at the corners and print a table.")
    parser.add_argument("--decks", default="chain,chain_5ns", help=f"comma list of decks: {', '.join(DECKS)}")
    parser.add_argument("--corners", default="tt,ss,ff", help="corners of the 100 MHz decks")
    parser.add_argument("--corners-5ns", default="ff", help="corners of the 5 ns edge decks")
    parser.add_argument("--quarters", default="",
                        help="comma list of PC quarter times replacing the deck's tq, e.g. 6n,7.5n")
    parser.add_argument("--width", action="append",
                        help="width override CELL:DEV[,DEV...]=W[,ng=N], for example flq_bufn_1:MP1,MP2=0.9u")
    parser.add_argument("--work", default=str(REPO / "build" / "prelayout"), help="run folder root")
    parser.add_argument("--tag", default="", help="suffix of the run folder names")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice processes at once (at most {MAX_JOBS})")
    parser.add_argument("--json", help="write the results to this file")
    args = parser.parse_args()

    decks = args.decks.split(",")
    for deck in decks:
        if deck not in DECKS:
            sys.exit(f"unknown deck {deck!r}, expected one of {', '.join(DECKS)}")
    widths = parse_widths(args.width)
    check_widths(decks, widths)

    work = Path(args.work)
    jobs = []
    for deck in decks:
        corners = args.corners_5ns if deck.endswith("_5ns") else args.corners
        quarters = args.quarters.split(",") if args.quarters else [""]
        for corner in corners.split(","):
            if corner not in CORNERS:
                sys.exit(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
            for quarter in quarters:
                name = f"{deck}_{corner}" + (f"_tq{quarter}" if quarter else "") + args.tag
                jobs.append((name, work / name, deck, corner, widths, quarter))

    results = run_all(jobs, args.jobs)

    for keys in dict.fromkeys(tuple(DECKS[deck].keys) for deck in decks):
        print_table([result for result, job in zip(results, jobs) if tuple(DECKS[job[2]].keys) == keys], keys)
        print()
    if widths:
        print("width overrides: " + ", ".join(f"{c}:{d}={width_text(*w)}" for (c, d), w in widths.items()))
    print("netlists: " + ", ".join(sorted({n for r in results for n in r["netlists"].values()})))

    if args.json:
        Path(args.json).write_text(json.dumps(results, indent=2) + "\n")
    return 0 if all(result["verdict"] == "PASS" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
