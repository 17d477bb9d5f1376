#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

QUARTERS = ("rise", "high", "fall", "low")

# ACCOUNTING OF EACH SOURCE KIND
# net: energy delivered less energy returned. gross: energy delivered, nothing credited. rising: the charge that the
# source delivers while its own voltage rises, times VDD, which is what a CMOS driver from VDD pays for that line.
ACCOUNTS = {
    "pc": ("net", "gross"),
    "pcn": ("rising",),
    "clk": ("rising",),
    "vst": ("net",),
    "vdd": ("net",),
}
COUNTED = {"net", "rising"}   # gross is printed beside net, never added to it
SOURCE = re.compile(r"([a-z]+?)(\d+)$")


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: fewer than two samples")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: the header is not a time column and unique vector names")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields under {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path.name}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name}:{number}: '{field}' is not finite")
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path.name}: time does not increase")
    return columns


def interpolate(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise MeasureError(f"{instant:.4e} s lies outside the waveform ({times[0]:.4e} to {times[-1]:.4e} s)")
    high = min(max(bisect.bisect_right(times, instant), 1), len(times) - 1)
    low = high - 1
    span = times[high] - times[low]
    return values[low] + (values[high] - values[low]) * (instant - times[low]) / span


def integrate(times, values, start, stop, positive=False, weights=None):
    """Trapezoidal integral of values from start to stop. With positive, only the area above zero counts, split
    at the zero crossing inside a sample interval. weights[i] (true or false) gates the interval from sample i."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, interpolate(times, values, start), first - 1)]
    points += [(times[index], values[index], index) for index in range(first, last)]
    points.append((stop, interpolate(times, values, stop), None))

    total = 0.0
    for (t0, v0, interval), (t1, v1, _) in zip(points, points[1:]):
        if weights is not None and not weights[interval]:
            continue
        width = t1 - t0
        if not positive or (v0 >= 0 and v1 >= 0):
            total += 0.5 * width * (v0 + v1)
        elif v0 > 0 or v1 > 0:
            peak = max(v0, v1)
            total += 0.5 * width * peak * peak / (abs(v0) + abs(v1))
    return total


def sources_of(columns):
    """{source name: kind} for every supply source whose current and voltage were both written."""
    sources = {}
    for name in columns:
        match = re.fullmatch(r"i\(v(\w+)\)", name)
        if not match:
            continue
        source = match.group(1)
        kind = SOURCE.fullmatch(source)
        if not kind or kind.group(1) not in ACCOUNTS:
            raise MeasureError(f"i(v{source}): not a source of a known kind ({', '.join(ACCOUNTS)}) and stage")
        if f"v({source})" not in columns:
            raise MeasureError(f"i(v{source}) was written without v({source})")
        sources[source] = kind.group(1)
    if not sources:
        raise MeasureError("no source current was written")
    return sources


def check_periodic(columns, period, vdd):
    """The first power clock or clock must rise through the middle of its swing once a period, at an eighth of the
    period within a fortieth, where the trapezoid of equal quarters crosses it. Otherwise the quarters would be read
    at the wrong times."""
    times = columns["time"]
    clocks = sorted(name for name in columns if re.fullmatch(r"v\((pc|clk)\d+\)", name))
    if not clocks:
        raise MeasureError("no power-clock or clock voltage was written")
    clock = columns[clocks[0]]
    if max(clock) - min(clock) < 0.5 * vdd:
        raise MeasureError(f"{clocks[0]} swings less than half of VDD")
    middle = (max(clock) + min(clock)) / 2
    crossings = []
    for index in range(1, len(times)):
        before, after = clock[index - 1] - middle, clock[index] - middle
        if before < 0 <= after:
            crossings.append(times[index - 1] + (times[index] - times[index - 1]) * -before / (after - before))
    whole = int(math.floor(times[-1] / period + 1e-9))
    wanted = [(cycle + 0.125) * period for cycle in range(whole)]
    found = [instant for instant in crossings if instant < whole * period]
    if len(found) != len(wanted) or any(abs(a - b) > period / 40 for a, b in zip(found, wanted)):
        raise MeasureError(f"{clocks[0]} does not rise through {middle:.3f} V once every {period * 1e9:.3f} ns at an "
                           f"eighth of the period (rising at {', '.join(f'{t * 1e9:.3f}' for t in found[:6])} ns)")


def quarter_energies(columns, period, warmup, vdd):
    """{(source, account, quarter): joules a cycle} over every whole cycle after the warm-up."""
    times = columns["time"]
    cycles = int(math.floor((times[-1] - times[0]) / period + 1e-9)) - warmup
    if cycles < 1:
        raise MeasureError(f"the waveform holds no whole cycle after {warmup} warm-up cycles")
    if times[0] > 1e-15:
        raise MeasureError("the waveform does not start at time 0")
    check_periodic(columns, period, vdd)

    energies = {}
    for source, kind in sources_of(columns).items():
        voltage = columns[f"v({source})"]
        current = columns[f"i(v{source})"]
        delivered = [-amps for amps in current]   # ngspice counts current into the positive terminal
        power = [volts * amps for volts, amps in zip(voltage, delivered)]
        rising = [later > earlier + 1e-9 for earlier, later in zip(voltage, voltage[1:])] + [False]
        for account in ACCOUNTS[kind]:
            for index, quarter in enumerate(QUARTERS):
                total = 0.0
                for cycle in range(warmup, warmup + cycles):
                    start = (cycle + index / 4) * period
                    # the last quarter ends on the final sample, which rounding can put a femtosecond short
                    stop = min((cycle + (index + 1) / 4) * period, times[-1])
                    if account == "net":
                        total += integrate(times, power, start, stop)
                    elif account == "gross":
                        total += integrate(times, power, start, stop, positive=True)
                    else:
                        total += vdd * integrate(times, delivered, start, stop, weights=rising)
                energies[(source, account, quarter)] = total / cycles
    return energies, cycles


def run_figures(run, energies, stages):
    """Printed figures of one run, in fJ a stage a cycle: each source kind and account by quarter, and the total."""
    figures = {}
    kinds = sorted({(SOURCE.fullmatch(source).group(1), account) for source, account, _ in energies})
    total = 0.0
    for kind, account in kinds:
        label = f"{kind}_{account}" if kind == "pc" else kind
        for quarter in QUARTERS:
            joules = sum(value for (source, acc, q), value in energies.items()
                         if acc == account and q == quarter and SOURCE.fullmatch(source).group(1) == kind)
            figures[f"{run}_{label}_{quarter}_fj"] = joules / stages * 1e15
        whole = sum(figures[f"{run}_{label}_{quarter}_fj"] for quarter in QUARTERS)
        figures[f"{run}_{label}_fj"] = whole
        if account in COUNTED:
            total += whole
    figures[f"{run}_energy_fj"] = total
    return figures


def measure(folder, runs, stages, warmup, vdd):
    """Figures of every named run in folder. runs: [(run name, frequency in MHz)]."""
    figures = {}
    for run, megahertz in runs:
        columns = read_waveforms(Path(folder) / f"{run}.dat")
        energies, cycles = quarter_energies(columns, 1e-6 / megahertz, warmup, vdd)
        figures[f"{run}_cycles"] = cycles
        figures.update(run_figures(run, energies, stages))
    return figures


def headline(figures, prefix, data):
    """energy_fj and idle_energy_fj at 100 MHz, and the same at 50 MHz with the frequency in the name."""
    lines = {}
    names = {"toggle": "energy", "idle": "idle_energy", "idle_ungated": "idle_ungated_energy"}
    for megahertz in (100, 50):
        suffix = "" if megahertz == 100 else f"_{megahertz}mhz"
        for kind in data:
            run = f"{prefix}_{megahertz}mhz_{kind}"
            if f"{run}_energy_fj" not in figures:
                raise MeasureError(f"no figures of the run {run}")
            lines[f"{names[kind]}{suffix}_fj"] = figures[f"{run}_energy_fj"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage energy by source and quarter of the PC cycle")
    parser.add_argument("prefix", help="run names are PREFIX_<f>mhz_<data>, one wrdata file each")
    parser.add_argument("--data", default="toggle,idle", help="data cases, comma separated")
    parser.add_argument("--stages", type=int, default=4, help="stages whose sources were written")
    parser.add_argument("--warmup", type=int, default=2, help="cycles left out at the start")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None, help="default: SIGNOFF_VDD")
    args = parser.parse_args(argv)

    data = args.data.split(",")
    try:
        try:
            vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise MeasureError("VDD is not given (--vdd or SIGNOFF_VDD)")
        if args.stages < 1 or args.warmup < 0:
            raise MeasureError("--stages must be at least 1 and --warmup not negative")
        if unknown := [kind for kind in data if kind not in ("toggle", "idle", "idle_ungated")]:
            raise MeasureError(f"unknown data case {unknown[0]}")
        runs = [(f"{args.prefix}_{megahertz}mhz_{kind}", megahertz) for megahertz in (100, 50) for kind in data]
        figures = measure(args.folder, runs, args.stages, args.warmup, vdd)
        figures.update(headline(figures, args.prefix, data))
    except MeasureError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
