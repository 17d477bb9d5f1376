#!/usr/bin/env python3
import argparse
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


def locked_corners():
    """{process: (model section, temperature, peak volts)} of the cell library's locked corners."""
    limits = tomllib.loads((REPO / "signoff" / "qapg.limits.toml").read_text())
    return {corner["process"]: (f"mos_{corner['process']}", corner["temp"], corner["vdd"]) for corner in limits["corner"]}


CORNERS = locked_corners()

DECKS = {
    "chain": "bufn_bufp_chain.sp",
    "chain_5ns": "bufn_bufp_chain_5ns.sp",
}

CELLS = ("flq_bufn_1", "flq_bufp_1")

LIMITS = {
    "swing_bufn_pct": lambda value: value >= 90.0,
    "swing_bufp_pct": lambda value: value <= 10.0,
    "word_errors": lambda value: value == 0,
}

# held outputs are reported against the mismatch row's levels, but do not set the verdict
LEVEL_HIGH_PCT = 90.0
LEVEL_LOW_PCT = 10.0

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NGSPICE_ERROR = re.compile(r"\bError\b|PPerror|ERROR|no simulations run")


def judge(stdout, stderr, returncode):
    """Figures printed by a run, and the limits it misses; a missing or unreadable figure misses its limit."""
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    failed = [key for key, check in LIMITS.items() if key not in figures or figures[key] != figures[key] or not check(figures[key])]
    if returncode != 0 or NGSPICE_ERROR.search(stdout + stderr):
        failed.append("ngspice error, see ngspice.log")
    return figures, failed


def cell_netlist(cell, widths):
    """Return the cell schematic as ngspice can read it, with any width overrides."""
    source = REPO / "spice" / f"{cell}.spice"
    if not source.exists():
        sys.exit(f"{source} is missing, run the generator first")
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        # CDL names the kit devices on M lines, but the kit models are subcircuits
        if fields and fields[0][0] in "Mm":
            device = fields[0]
            width = widths.get((cell, device.upper()))
            if width:
                line = re.sub(r"\bw=\S+", f"w={width}", line, flags=re.IGNORECASE)
            line = "X" + line
        lines.append(line)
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

    sources = {}
    for cell in CELLS:
        text, source = cell_netlist(cell, widths)
        (run_dir / f"{cell}.spice").write_text(text)
        sources[cell] = str(source)

    shutil.copy(BENCH / "chain_core.inc", run_dir / "chain_core.inc")
    deck_text = (BENCH / DECKS[deck]).read_text()
    if quarter:
        deck_text = re.sub(r"\btq=\S+", f"tq={quarter}", deck_text, count=1)
    (run_dir / DECKS[deck]).write_text(deck_text)
    return sources


def run(job):
    name, run_dir, deck, corner, widths, quarter = job
    sources = prepare(run_dir, deck, corner, widths, quarter)
    env = dict(os.environ)
    # the shell may name another kit in PDK, and .spiceinit reads it
    env["PDK"] = PDK
    env["OMP_NUM_THREADS"] = "1"

    start = time.time()
    result = subprocess.run(["ngspice", "-b", DECKS[deck]], cwd=run_dir, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.time() - start
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)

    figures, failed = judge(result.stdout, result.stderr, result.returncode)
    return {
        "run": name, "deck": DECKS[deck], "corner": corner, "quarter": quarter,
        "widths": {f"{cell}:{device}": width for (cell, device), width in widths.items()},
        "netlists": sources, "seconds": round(seconds, 2), "returncode": result.returncode,
        "figures": figures, "verdict": "FAIL" if failed else "PASS",
        "failed": failed,
    }


def parse_widths(items):
    widths = {}
    for item in items or []:
        match = re.fullmatch(r"(flq_\w+):([\w,]+)=(\S+)", item)
        if not match:
            sys.exit(f"bad --width {item!r}, expected CELL:DEV[,DEV...]=WIDTH")
        for device in match.group(2).split(","):
            widths[(match.group(1), device.upper())] = match.group(3)
    return widths


def main():
    parser = argparse.ArgumentParser(description="Run the pre-layout chain decks of flq_bufn_1 and flq_bufp_1 and print a table.")
    parser.add_argument("--decks", default="chain,chain_5ns",
                        help="comma list of decks: chain, chain_5ns")
    parser.add_argument("--corners", default="tt,ss,ff", help="corners of the chain deck")
    parser.add_argument("--corners-5ns", default="ff", help="corners of the 5 ns edge deck")
    parser.add_argument("--quarters", default="",
                        help="comma list of PC quarter times replacing the deck's tq, e.g. 6n,7.5n")
    parser.add_argument("--width", action="append",
                        help="width override CELL:DEV[,DEV...]=W, for example flq_bufn_1:MP1,MP2=0.9u")
    parser.add_argument("--work", default=str(REPO / "build" / "prelayout"), help="run folder root")
    parser.add_argument("--tag", default="", help="suffix of the run folder names")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once (at most 4)")
    parser.add_argument("--json", help="write the results to this file")
    args = parser.parse_args()

    widths = parse_widths(args.width)
    work = Path(args.work)
    jobs = []
    for deck in args.decks.split(","):
        corners = args.corners if deck == "chain" else args.corners_5ns
        quarters = args.quarters.split(",") if args.quarters else [""]
        for corner in corners.split(","):
            for quarter in quarters:
                name = f"{deck}_{corner}" + (f"_tq{quarter}" if quarter else "") + args.tag
                jobs.append((name, work / name, deck, corner, widths, quarter))

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
        results = list(pool.map(run, jobs))

    keys = ["word_in", "word_out_bufn2", "word_errors", "swing_bufn_pct", "swing_bufp_pct",
            "swing_bufn1_pct", "swing_bufn2_pct", "swing_bufp1_pct", "swing_bufp2_pct",
            "out_high_min_pct", "out_low_max_pct"]
    width = max(len(result["run"]) for result in results) + 2
    print("run".ljust(width) + "".join(key.rjust(18) for key in keys) + "    levels   seconds  verdict")
    for result in results:
        row = result["run"].ljust(width)
        for key in keys:
            value = result["figures"].get(key)
            row += ("-" if value is None else f"{value:.6g}").rjust(18)
        levels = (result["figures"].get("out_high_min_pct", 0) >= LEVEL_HIGH_PCT
                  and result["figures"].get("out_low_max_pct", 100) <= LEVEL_LOW_PCT)
        row += ("ok" if levels else "degraded").rjust(10)
        row += f"{result['seconds']:10.1f}  {result['verdict']}"
        if result["failed"]:
            row += " (" + ", ".join(result["failed"]) + ")"
        print(row)
    if widths:
        print("width overrides: " + ", ".join(f"{c}:{d}={w}" for (c, d), w in widths.items()))
    print("netlists: " + ", ".join(sorted({n for r in results for n in r["netlists"].values()})))

    if args.json:
        Path(args.json).write_text(json.dumps(results, indent=2) + "\n")
    return 0 if all(result["verdict"] == "PASS" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
