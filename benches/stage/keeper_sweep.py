#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent.parent
WORK = REPO / "build" / "keeper_sweep"
CONFIG = "signoff/first.toml"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
BENCHES = ("stage_trap", "stage_sine", "hold_bufn", "hold_bufp")
CELLS = ("flq_bufn_1", "flq_bufp_1", "flq_xor2n_1", "flq_and2n_1")
VIEWS = ("cdl", "spice", "lef", "verilog")
DRAWN = "drc,abutment,lvs,lef"
RACE_DECKS = "chain_5ns,xor2n_5ns,and2n_5ns"
CHAIN_FILES = ("benches/mismatch/chain_ff.sp", "signoff/studies/chain_ff.toml", "benches/mismatch/failing_samples.py")
CHAIN_SAMPLES = 50
WRITE_FILES = ("benches/holding/keeper_write.sp", "benches/holding/write_samples.py", "benches/mismatch/failing_samples.py",
               "signoff/studies/keeper_write.toml")
WRITE_CORNERS = ("fast_1p32V_m40C", "slow_1p08V_125C", "sf_1p32V_m40C", "sf_1p08V_125C", "fs_1p32V_m40C", "fs_1p08V_125C")
RETENTION_FILES = ("benches/retention/ring.sp", "benches/retention/grid.py", "signoff/studies/retention.toml")
MAX_JOBS = 8
TOGGLE_SHARE = 0.25   # one stage in four toggles in an 8-bit counter that counts every cycle
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^n(?P<n>\d+)_p(?P<p>\d+)(?P<full>_full)?$")
LANDED = "landed"
LANDED_COMMIT = "14979ee"   # the last commit of the frame with PC_N transmission gates
ENERGY = ("energy_fj", "idle_energy_fj", "energy_50mhz_fj", "idle_energy_50mhz_fj")


class SweepError(Exception):
    pass


# POINTS
# A point names the keeper lengths in nm of the N-type (pmos) and P-type (nmos) keepers, n300_p600 for example.
# The point "landed" is the tree of LANDED_COMMIT as committed, the frame before the half latch. A point that ends in
# _full draws every N-type gate with nmos keepers to VSS under its pmos keepers, of the same length, the retention
# candidate with keepers on both held nodes.

def lengths(point):
    if point == LANDED:
        return None
    match = POINT.match(point)
    if not match:
        raise SweepError(f"{point}: a point reads nLENGTH_pLENGTH or nLENGTH_pLENGTH_full, lengths in nm")
    return int(match["n"]), int(match["p"]), bool(match["full"])


def tree_of(point):
    return WORK / point / "tree"


def build(point):
    """Copy the project's tracked files, draw the cells with the point's keepers and put the views in place."""
    tree = tree_of(point)
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    sizes = lengths(point)
    if sizes is None:
        archive = subprocess.run(["git", "archive", LANDED_COMMIT], cwd=REPO, capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
        script = "import sys\nfrom flqgen import build\nsys.exit(build.main(['--out', 'build']))\n"
    else:
        files = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, check=True).stdout
        for name in files.decode().split("\0"):
            if name and (REPO / name).is_file():
                (tree / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(REPO / name, tree / name)
        script = ("import sys\nfrom flqgen import library, build\nfrom flqgen.description import Size\n"
                  f"library.SIZES['keeper'] = Size(library.SIZES['keeper'].w, {sizes[0]}, 'sweep point')\n"
                  f"library.SIZES_P['keeper'] = Size(library.SIZES_P['keeper'].w, {sizes[1]}, 'sweep point')\n"
                  f"library.SIZES['keeper_low'] = Size(library.SIZES['keeper_low'].w, {sizes[0]}, 'sweep point')\n"
                  + ("library.LOW_KEEPERS = True\n" if sizes[2] else "")
                  + "sys.exit(build.main(['--out', 'build']))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tree, capture_output=True, text=True)
    if result.returncode:
        raise SweepError(f"{point}: the generator failed: {result.stderr.strip()}")
    for view in VIEWS:
        for path in (tree / "build" / view).iterdir():
            shutil.copy2(path, tree / view / path.name)
    sites = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\S+): \S+ x 3.78 um, (\d+) sites$", line)
        if found:
            sites[found[1]] = int(found[2])
    if set(CELLS) - set(sites):
        raise SweepError(f"{point}: the generator printed no width for {sorted(set(CELLS) - set(sites))}")
    save(point, "sites", sites)
    return sites


# RESULTS

def results_file(point):
    return WORK / point / "results.json"


def load(point):
    path = results_file(point)
    return json.loads(path.read_text()) if path.exists() else {}


def save(point, key, value):
    results = load(point)
    results[key] = value
    results_file(point).write_text(json.dumps(results, indent=1, sort_keys=True))


def figures(text, where):
    """{name: value} of the lines 'name = value' of a run's logs; a line of that form that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SweepError(f"{where}: can't read {line.strip()!r}") from None
    return found


def collect(point, bench, corner):
    """Every figure that the deck and its post printed at one corner, read from the run folder."""
    folder = tree_of(point) / "build" / "signoff" / f"first.sim.{bench}" / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise SweepError(f"{point}: {bench} left no log at {corner} in {folder}")
    found = {}
    for log in logs:
        found.update(figures(log.read_text(errors="replace"), log))
    if not found:
        raise SweepError(f"{point}: {bench} printed no figure at {corner}")
    return found


def run_signoff(tree, arguments, log):
    result = subprocess.run(["signoff", *arguments], cwd=tree, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def drawn(point):
    """The kit's DRC, LVS, abutment and the LEF check on the point's cells."""
    tree = tree_of(point)
    result = run_signoff(tree, ["run", CONFIG, "--only", DRAWN], WORK / point / "drawn.txt")
    verdicts = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(PASS|FAIL)\s+(\w+)\s", line)
        if match:
            verdicts[match[2]] = match[1]
    if set(verdicts) != set(DRAWN.split(",")):
        raise SweepError(f"{point}: signoff printed verdicts for {sorted(verdicts)} only, see {WORK / point / 'drawn.txt'}")
    save(point, "drawn", verdicts)
    return verdicts


def simulate(point, bench, corners):
    """One bench at the given corners. A bench has one run folder in a tree, so it never runs twice at once there."""
    tree = tree_of(point)
    log = WORK / point / f"{bench}.txt"
    arguments = ["sim", CONFIG, bench] + (["--corner", corners[0]] if len(corners) == 1 else [])
    result = run_signoff(tree, arguments, log)
    if result.returncode:
        raise SweepError(f"{point}: {bench} ended with exit {result.returncode}, see {log}")
    return {corner: collect(point, bench, corner) for corner in corners}


def gather(point, corners, benches):
    """The figures of runs already made, read again from their folders."""
    measured = load(point).get("figures", {})
    for bench in benches:
        for corner in corners:
            measured[f"{bench}/{corner}"] = collect(point, bench, corner)
    save(point, "figures", measured)
    return measured


def measure(point, corners, benches):
    measured = load(point).get("figures", {})
    with concurrent.futures.ThreadPoolExecutor(len(benches)) as pool:
        runs = {bench: pool.submit(simulate, point, bench, corners) for bench in benches}
        for bench, future in runs.items():
            for corner, values in future.result().items():
                measured[f"{bench}/{corner}"] = values
    save(point, "figures", measured)
    return measured


def race(point):
    """The pre-layout race decks at ff with 5 ns edges and PC_N 0.3 ns late, on the point's schematic views, with the
    decks and runner of the project as it is."""
    tree = tree_of(point)
    for path in (REPO / "benches" / "prelayout").iterdir():
        if path.suffix in (".sp", ".inc", ".py"):
            shutil.copy2(path, tree / "benches" / "prelayout" / path.name)
    out = WORK / point / "race.json"
    result = subprocess.run([sys.executable, "benches/prelayout/run_prelayout.py", "--decks", RACE_DECKS, "--corners-5ns",
                             "ff", "--json", str(out), "--jobs", "3"], cwd=tree, capture_output=True, text=True)
    (WORK / point / "race.txt").write_text(result.stdout + result.stderr)
    if not out.is_file():
        raise SweepError(f"{point}: the race decks wrote no results (exit {result.returncode}), see {WORK / point / 'race.txt'}")
    summary = race_summary(json.loads(out.read_text()))
    save(point, "race", summary)
    return summary


def race_summary(runs):
    """One verdict over the race decks, with the lowest high and the highest low output and held node.

    The keepers restore a disturbed held node before the output is read, so the held nodes show a race that stops
    short of flipping a bit, which the outputs do not.
    """
    if len(runs) != len(RACE_DECKS.split(",")):
        raise SweepError(f"{len(runs)} race runs for {len(RACE_DECKS.split(','))} decks")
    try:
        return {
            "verdict": "PASS" if all(run["verdict"] == "PASS" for run in runs) else "FAIL",
            "out_high_min_pct": min(run["figures"]["out_high_min_pct"] for run in runs),
            "out_low_max_pct": max(run["figures"]["out_low_max_pct"] for run in runs),
            "held_high_min_pct": min(run["figures"]["held_high_min_pct"] for run in runs),
            "held_low_max_pct": max(run["figures"]["held_low_max_pct"] for run in runs),
        }
    except KeyError as error:
        raise SweepError(f"a race run lacks {error}") from None


def chain(point, cwire):
    """The P-N buffer chain at ff with 5 ns edges under 50 mismatch samples, with cwire on every output (0 or 2f)."""
    tree = tree_of(point)
    for name in CHAIN_FILES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / name, tree / name)
    out = f"build/signoff/chain_ff.cwire_{cwire}"
    arguments = ["sim", "signoff/studies/chain_ff.toml", "chain_ff", "--corner", "fast_1p32V_m40C",
                 "--samples", str(CHAIN_SAMPLES), "-j", "3", "--out", out] + (["--at", f"cwire={cwire}"] if cwire != "0" else [])
    run_signoff(tree, arguments, WORK / point / f"chain_{cwire}.txt")
    listed = subprocess.run([sys.executable, "benches/mismatch/failing_samples.py", out, "--samples", str(CHAIN_SAMPLES)],
                            cwd=tree, capture_output=True, text=True)
    (WORK / point / f"chain_{cwire}_samples.txt").write_text(listed.stdout + listed.stderr)
    if listed.returncode:
        raise SweepError(f"{point}: the chain samples could not be read, see {WORK / point / f'chain_{cwire}_samples.txt'}")
    passed, samples = chain_yield(listed.stdout)
    chains = load(point).get("chain", {})
    chains[cwire] = {"passed": passed, "samples": samples, "listing": listed.stdout}
    save(point, "chain", chains)
    return chains[cwire]


def retention(point):
    """The ring's retention with PC stopped low and high, 10 us to 10 ms, at every corner."""
    tree = tree_of(point)
    for name in RETENTION_FILES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / name, tree / name)
    result = subprocess.run([sys.executable, "benches/retention/grid.py", ".", "--jobs", "2"], cwd=tree,
                            capture_output=True, text=True)
    (WORK / point / "retention.txt").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SweepError(f"{point}: the retention grid failed (exit {result.returncode}), see {WORK / point / 'retention.txt'}")
    save(point, "retention", result.stdout)
    return result.stdout


def write(point):
    """The keeper write under 50 mismatch samples at ff, ss and both skewed corners at both ends of supply."""
    tree = tree_of(point)
    for name in WRITE_FILES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / name, tree / name)
    folders = []
    for corner in WRITE_CORNERS:
        folder = f"build/signoff/keeper_write/{corner}"
        run_signoff(tree, ["sim", "signoff/studies/keeper_write.toml", "keeper_write", "--corner", corner, "--samples",
                           str(CHAIN_SAMPLES), "-j", "4", "--out", folder], WORK / point / f"write_{corner}.txt")
        folders.append(folder)
    listed = subprocess.run([sys.executable, "benches/holding/write_samples.py", *folders, "--samples", str(CHAIN_SAMPLES)],
                            cwd=tree, capture_output=True, text=True)
    (WORK / point / "write.txt").write_text(listed.stdout + listed.stderr)
    if listed.returncode or "samples" not in listed.stdout:
        raise SweepError(f"{point}: the keeper write samples could not be read, see {WORK / point / 'write.txt'}")
    save(point, "write", listed.stdout)
    return listed.stdout


def chain_yield(listing):
    """Passed and run samples from the first line of failing_samples.py, which must hold all of them."""
    found = re.match(r"^bench chain_ff, fast_1p32V_m40C(?:_cwire_\w+)?: yield (\d+) of (\d+) ", listing)
    if not found:
        raise SweepError(f"no yield line in {listing.splitlines()[:1]}")
    passed, samples = int(found[1]), int(found[2])
    if samples != CHAIN_SAMPLES or passed > samples:
        raise SweepError(f"a yield of {passed} of {samples}, where {CHAIN_SAMPLES} samples were run")
    return passed, samples


# TABLE

def mix(toggling, constant):
    return TOGGLE_SHARE * toggling + (1 - TOGGLE_SHARE) * constant


def row(point, results, corner):
    measured = results.get("figures", {})
    cells = []
    for bench in ("stage_trap", "stage_sine"):
        values = measured.get(f"{bench}/{corner}")
        if values is None:
            cells.append("not run")
            continue
        missing = [name for name in ENERGY if name not in values]
        if missing:
            raise SweepError(f"{point}: {bench} at {corner} printed no {', '.join(missing)}")
        toggle, idle, toggle_50, idle_50 = (values[name] for name in ENERGY)
        cells.append(f"{toggle:.2f}, {idle:.2f}, {toggle_50:.2f}, {idle_50:.2f}; "
                     f"mix {mix(toggle, idle):.2f}, {mix(toggle_50, idle_50):.2f}")
    for bench in ("hold_bufn", "hold_bufp"):
        values = measured.get(f"{bench}/{corner}")
        cells.append("not run" if values is None else f"{values['pct']:.2f}")
    return cells


def table(points):
    lines = ["| point | corner | stage_trap | stage_sine | hold_bufn | hold_bufp | sites (bufn, bufp, xor2n, and2n) | drawn | race at ff |",
             "|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        results = load(point)
        sites = results.get("sites", {})
        drawn_text = ", ".join(f"{name} {verdict}" for name, verdict in sorted(results.get("drawn", {}).items())) or "not run"
        race_result = results.get("race")
        race_text = "not run" if race_result is None else (
            f"{race_result['verdict']}, {race_result['out_high_min_pct']:.1f}, {race_result['out_low_max_pct']:.1f}"
            + (f"; held {race_result['held_high_min_pct']:.1f}, {race_result['held_low_max_pct']:.1f}"
               if "held_high_min_pct" in race_result else ""))
        for corner in CORNERS:
            site_text = ", ".join(str(sites.get(cell, "?")) for cell in CELLS)
            lines.append(f"| {point} | {corner} | " + " | ".join(row(point, results, corner)) +
                         f" | {site_text} | {drawn_text} | {race_text} |")
    return "\n".join(lines)


def whole(point, corners, benches):
    build(point)
    drawn(point)
    measure(point, corners, benches)
    return point


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cells with each keeper length, check them and run the stage benches.")
    parser.add_argument("action", choices=("run", "build", "drawn", "measure", "gather", "race", "chain", "retention", "write", "table"))
    parser.add_argument("--load", default="0", help="chain: capacitance on every judged output, 0 or 2f")
    parser.add_argument("points", nargs="+", help="nLENGTH_pLENGTH, keeper lengths in nm")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=4, help=f"points at once (at most {MAX_JOBS})")
    args = parser.parse_args(argv)
    corners, benches = args.corners.split(","), args.benches.split(",")
    try:
        for point in args.points:
            lengths(point)
        if args.jobs < 1 or args.jobs > MAX_JOBS:
            raise SweepError(f"--jobs {args.jobs} lies outside 1 to {MAX_JOBS}")
        if args.action == "table":
            print(table(args.points))
            return 0
        work = {"run": lambda point: whole(point, corners, benches), "build": build, "drawn": drawn, "race": race,
                "chain": lambda point: chain(point, args.load), "retention": retention, "write": write,
                "measure": lambda point: measure(point, corners, benches),
                "gather": lambda point: gather(point, corners, benches)}[args.action]
        failed = 0
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for point, future in [(point, pool.submit(work, point)) for point in args.points]:
                try:
                    future.result()
                    print(f"{point}: done", flush=True)
                except SweepError as error:
                    print(f"keeper_sweep: {error}", file=sys.stderr, flush=True)
                    failed += 1
        return 1 if failed else 0
    except SweepError as error:
        print(f"keeper_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
