#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import energy


def by_cell(columns, period, warmup, vdd, cells):
    """{(cell, kind, account): fJ a cycle of one such cell}, each stage's own sources averaged over its cell type.

    cells names the cell of stage 1, 2, ... in order; every stage must have written its sources.
    """
    energies, cycles = energy.quarter_energies(columns, period, warmup, vdd)
    stages = sorted({int(energy.SOURCE.fullmatch(source).group(2)) for source, _, _ in energies})
    if stages != list(range(1, len(cells) + 1)):
        raise energy.MeasureError(f"the waveform holds the sources of stages {stages}, not of the {len(cells)} "
                                  f"stages named ({', '.join(cells)})")
    totals = {}
    for (source, account, _), joules in energies.items():
        kind, stage = energy.SOURCE.fullmatch(source).groups()
        key = (cells[int(stage) - 1], kind, account)
        totals[key] = totals.get(key, 0.0) + joules
    return {key: joules / cells.count(key[0]) * 1e15 for key, joules in totals.items()}, cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy of each source kind a cycle, for each cell type of a stage chain")
    parser.add_argument("run", help="wrdata file of one run, for example trap_100mhz_toggle.dat")
    parser.add_argument("--cells", required=True, help="cell of each stage in order, with commas")
    parser.add_argument("--megahertz", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--warmup", type=int, default=2)
    args = parser.parse_args(argv)
    cells = args.cells.split(",")
    try:
        if not math.isfinite(args.vdd) or args.vdd <= 0 or args.megahertz <= 0:
            raise energy.MeasureError("VDD and the frequency must be positive")
        figures, cycles = by_cell(energy.read_waveforms(Path(args.run)), 1e-6 / args.megahertz, args.warmup, args.vdd,
                                  cells)
    except (energy.MeasureError, OSError) as error:
        print(f"by_cell: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {cycles}")
    for (cell, kind, account), femtojoules in sorted(figures.items()):
        print(f"{cell}_{kind}_{account}_fj = {femtojoules:.6g}")
        if kind == "pcn":
            print(f"{cell}_pcn_charge_fc = {femtojoules / args.vdd:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
