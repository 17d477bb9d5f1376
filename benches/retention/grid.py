import argparse
import dataclasses
import math
import pathlib
import re
import resource
import signal
import subprocess
import sys
import tomllib

CONFIG = "signoff/studies/retention.toml"
BENCH = "ring"
ROW = "ring_kept"
FIGURES = ("stop_level", "stop_time_us", "vst_v", "finished", "run_step_ps", "run_step_max_ps", "stop_end_gap_fs",
           "loaded", "kept", "vst_stop_ua", "vst_end_ua", "held_pct")
SUFFIXES = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}

# A step is the difference of two times of up to 10 ms, which rounding lengthens by a few 1e-19 s (the deck read
# 25.0000003 ps at 10 ms), so the step check allows a millionth more.
STEP_MARGIN = 1 + 1e-6
GAP_LIMIT_FS = 1.0       # the pause windows of the deck are 1 fs either side of the stop's end


class RetentionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    level: int
    stop_us: float
    kept: int
    vst_stop_ua: float
    vst_end_ua: float
    held_pct: float
    gear: bool = False


# READING THE CONFIGURATION

def stop_microseconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", str(word).strip().lower())
    if not match:
        raise RetentionError(f"stop time {word!r} is not a number with a SPICE unit prefix")
    return float(match[1]) * SUFFIXES[match[2]]


def grid(config):
    """Corners with their VDD, and the stop levels and times of the kept row, from the study configuration."""
    try:
        corners = {corner["name"]: float(corner["vdd"]) for corner in config.get("corner", [])}
    except (KeyError, TypeError, ValueError) as error:
        raise RetentionError(f"a corner of the configuration has no name or VDD ({error!r})") from None
    rows = [row for row in config.get("spec", []) if row.get("name") == ROW]
    if not corners or len(rows) != 1:
        raise RetentionError(f"the configuration needs corners and exactly one row {ROW}")
    at = rows[0].get("at", {})
    if set(at) != {"stop_level", "stop_time"}:
        raise RetentionError(f"row {ROW} must sweep stop_level and stop_time, not {sorted(at)}")
    levels = [int(level) for level in at["stop_level"]]
    if sorted(set(levels)) != sorted(levels) or not set(levels) <= {0, 1}:
        raise RetentionError(f"stop_level takes 0 and 1 once each, not {at['stop_level']}")
    times = [stop_microseconds(word) for word in at["stop_time"]]
    if len(set(times)) != len(times):
        raise RetentionError(f"stop_time repeats a value: {at['stop_time']}")
    return corners, levels, times


# READING ONE RUN

def number(word, name):
    try:
        value = float(word)
    except ValueError:
        raise RetentionError(f"{name} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise RetentionError(f"{name} = {word} is not finite")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if match and match[1] in FIGURES:
            if match[1] in found:
                raise RetentionError(f"{match[1]} is printed twice")
            found[match[1]] = number(match[2].strip(), match[1])
    if missing := [name for name in FIGURES if name not in found]:
        raise RetentionError(f"the log lacks {', '.join(missing)}")
    return found


def judge(found, corner, vdd, gear=False):
    """A run of the deck, or the reason why it says nothing of retention."""
    if found["finished"] != 1:
        raise RetentionError("the transient ended before the last cycle")
    if found["loaded"] != 1:
        raise RetentionError("the ring did not show the loaded state before the stop")
    for name in ("stop_level", "kept"):
        if found[name] not in (0, 1):
            raise RetentionError(f"{name} = {found[name]:g}, where 0 or 1 was expected")
    if abs(found["vst_v"] - vdd) > 1e-6 * vdd:
        raise RetentionError(f"VST was {found['vst_v']:g} V, not the {vdd:g} V of {corner}")
    if found["run_step_max_ps"] > found["run_step_ps"] * STEP_MARGIN:
        raise RetentionError(f"a step of {found['run_step_max_ps']} ps while PC ran, against a limit of "
                             f"{found['run_step_ps']:g} ps")
    if not 0 <= found["stop_end_gap_fs"] <= GAP_LIMIT_FS:
        raise RetentionError(f"no time point within {GAP_LIMIT_FS:g} fs of the stop's end "
                             f"({found['stop_end_gap_fs']:g} fs)")
    return Run(corner, int(found["stop_level"]), found["stop_time_us"], int(found["kept"]), found["vst_stop_ua"],
               found["vst_end_ua"], found["held_pct"], gear)


STALLED = "Timestep too small"
RUN_FOLDER = re.compile(r"stop_level_([01])(?:\.0)?_stop_time_(\w+)$")


def collect(folder, corner, vdd, gear=False):
    """Every run of a sim folder, and the (stop level, stop time) of each run that the integration stalled in."""
    logs = sorted((pathlib.Path(folder) / "spec" / BENCH).glob("*/run.log"))
    runs, errors, stalled = [], [], []
    for log in logs:
        text = log.read_text(errors="replace")
        try:
            runs.append(judge(figures(text), corner, vdd, gear))
        except RetentionError as error:
            match = RUN_FOLDER.search(log.parent.name)
            if STALLED in text and match and not gear:
                stalled.append((int(match[1]), match[2]))
            else:
                errors.append(f"{log}: {error}")
    return runs, errors, stalled


def complete(runs, corner, levels, times):
    """Exactly one run for each stop level and time of the grid."""
    errors = []
    for level in levels:
        for time in times:
            count = sum(run.level == level and math.isclose(run.stop_us, time, rel_tol=1e-6) for run in runs)
            if count != 1:
                errors.append(f"{corner}: {count} runs with PC stopped {'high' if level else 'low'} for "
                              f"{time:g} us, where one was expected")
    expected = len(levels) * len(times)
    if len(runs) > expected:
        errors.append(f"{corner}: {len(runs)} runs, where the grid has {expected}")
    return errors


# SUMMARY AND TABLE

def span(runs):
    """The longest stop kept with every shorter one kept too, the shortest stop lost, and whether a longer stop
    than that was kept again."""
    ordered = sorted(runs, key=lambda run: run.stop_us)
    lost = [run.stop_us for run in ordered if not run.kept]
    first_lost = lost[0] if lost else None
    kept_through = max((run.stop_us for run in ordered if run.kept and (first_lost is None or run.stop_us < first_lost)),
                       default=None)
    kept_again = first_lost is not None and any(run.kept and run.stop_us > first_lost for run in ordered)
    return kept_through, first_lost, kept_again


def shown_time(microseconds):
    if microseconds is None:
        return "-"
    if microseconds >= 1000:
        return f"{microseconds / 1000:g} ms"
    return f"{microseconds:g} us"


def table(runs, corners):
    order = list(corners)
    ordered = sorted(runs, key=lambda run: (order.index(run.corner), run.level, run.stop_us))
    lines = ["| corner | PC stopped | stop | kept | VST current, uA a gate | last tenth, uA a gate | held node, % of VST |",
             "|---|---|---|---|---|---|---|"]
    for run in ordered:
        lines.append(f"| {run.corner} | {'high' if run.level else 'low'} | {shown_time(run.stop_us)} | "
                     f"{'yes' if run.kept else 'no'}{' (gear)' if run.gear else ''} | {run.vst_stop_ua:.4g} | {run.vst_end_ua:.4g} | "
                     f"{run.held_pct:.1f} |")
    lines += ["", "| corner | PC stopped | kept through | lost from |", "|---|---|---|---|"]
    for corner in order:
        for level in sorted({run.level for run in ordered if run.corner == corner}):
            kept_through, first_lost, kept_again = span([run for run in ordered
                                                         if run.corner == corner and run.level == level])
            lost = shown_time(first_lost) + (" (a longer stop kept again)" if kept_again else "")
            lines.append(f"| {corner} | {'high' if level else 'low'} | {shown_time(kept_through)} | {lost} |")
    return "\n".join(lines)


# RUNNING THE GRID

def simulate(tree, corner, jobs, folder, point=None):
    """One signoff sim of the whole grid at one corner, or of one (stop level, stop time) with gear, and the
    core-seconds that it and its children took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", str(jobs), "--out", str(folder)]
    if point is not None:
        command += ["--at", f"stop_level={point[0]}", "--at", f"stop_time={point[1]}", "--at", "integ=1"]
    process = subprocess.Popen(command, cwd=tree, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # Stop signoff with SIGTERM, never SIGKILL, so that it ends its ngspice runs before it exits.
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.terminate()
        process.wait()
        raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grid.py")
    parser.add_argument("tree", help="the project tree to run in, which holds the deck, the study configuration and build/")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (signoff sim -j)")
    parser.add_argument("--corners", help="corners, with commas between them (default: every corner of the study)")
    parser.add_argument("--out", default="build/retention", help="folder under the tree for the sim folders")
    parser.add_argument("--read", action="store_true", help="read the sim folders of an earlier run, and run nothing")
    args = parser.parse_args(argv)
    tree = pathlib.Path(args.tree).resolve()
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    try:
        config = tomllib.loads((tree / CONFIG).read_text())
        corners, levels, times = grid(config)
        chosen = args.corners.split(",") if args.corners else list(corners)
        if unknown := [name for name in chosen if name not in corners]:
            raise RetentionError(f"no corner {', '.join(unknown)} in {CONFIG}")
    except (OSError, tomllib.TOMLDecodeError, RetentionError) as error:
        print(f"grid.py: {error}", file=sys.stderr)
        return 1

    runs, errors, total = [], [], 0.0
    for corner in chosen:
        folder = pathlib.Path(args.out) / corner
        if not args.read:
            done, seconds = simulate(tree, corner, args.jobs, folder)
            total += seconds
            print(f"{corner}: signoff sim exited {done.returncode} after {seconds:.1f} core-seconds", flush=True)
            if done.returncode != 0 and STALLED not in done.stdout:
                errors.append(f"{corner}: signoff sim exited {done.returncode}:\n{done.stdout}{done.stderr}")
        found, missed, stalled = collect(tree / folder, corner, corners[corner])
        errors += missed

        # RUNS THE TRAPEZOIDAL RULE STALLED IN, AGAIN WITH GEAR
        for point in stalled:
            gear_folder = pathlib.Path(args.out) / f"{corner}_gear" / f"stop_level_{point[0]}_stop_time_{point[1]}"
            if not args.read:
                done, seconds = simulate(tree, corner, 1, gear_folder, point)
                total += seconds
                print(f"{corner}: gear for PC stopped {'high' if point[0] else 'low'} for {point[1]} exited "
                      f"{done.returncode} after {seconds:.1f} core-seconds", flush=True)
            again, missed_again, _ = collect(tree / gear_folder, corner, corners[corner], gear=True)
            found += again
            errors += missed_again
        errors += complete(found, corner, levels, times)
        runs += found

    print(table(runs, {corner: corners[corner] for corner in chosen}))
    if not args.read:
        print(f"\n{len(runs)} runs in {total:.1f} core-seconds")
    for error in errors:
        print(f"grid.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    sys.exit(main())
