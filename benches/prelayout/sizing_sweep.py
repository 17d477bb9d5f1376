#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import run_prelayout as bench

GROUPS = {
    "MB": ("MB1", "MB2"),
    "MP": ("MP1", "MP2"),
    "MN": ("MN1", "MN2"),
    "MT": ("MT1", "MT2"),
    "MTB": ("MTB1", "MTB2"),
    "MPO": ("MPO1", "MPO2"),
    "MNO": ("MNO1", "MNO2"),
}

# device type of each group, which sets its nominal width
PMOS_GROUPS = {
    "flq_bufn_1": {"MP", "MTB", "MPO"},
    "flq_bufp_1": {"MB", "MN", "MT", "MPO"},
}

NOMINAL = {"nmos": 0.30, "pmos": 0.60}
MINIMUM = 0.15


def cases(scales):
    yield "nominal", {}
    for cell in bench.CELLS:
        for group, devices in GROUPS.items():
            kind = "pmos" if group in PMOS_GROUPS[cell] else "nmos"
            for scale in scales:
                width = MINIMUM if scale == "min" else round(NOMINAL[kind] * float(scale), 3)
                label = f"{cell}:{group}={width:g}u"
                yield label, {(cell, device): f"{width:g}u" for device in devices}


def main():
    parser = argparse.ArgumentParser(description="Width sensitivity of flq_bufn_1 and flq_bufp_1 on the chain decks.")
    parser.add_argument("--deck", default="chain", choices=sorted(bench.DECKS))
    parser.add_argument("--corner", default="ss", choices=sorted(bench.CORNERS))
    parser.add_argument("--scales", default="min,2", help="comma list: min or a factor on the nominal width")
    parser.add_argument("--work", default=str(bench.REPO / "build" / "prelayout_sweep"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--json", help="write the results to this file")
    args = parser.parse_args()

    jobs = []
    for index, (label, widths) in enumerate(cases(args.scales.split(","))):
        name = f"{args.deck}_{args.corner}_{index:02d}"
        jobs.append((label, (name, Path(args.work) / name, args.deck, args.corner, widths, "")))

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
        results = list(pool.map(bench.run, [job for _, job in jobs]))

    keys = ["word_errors", "swing_bufn_pct", "swing_bufp_pct", "out_high_min_pct", "out_low_max_pct"]
    print(f"deck {bench.DECKS[args.deck]}, corner {args.corner}")
    print("case".ljust(26) + "".join(key.rjust(18) for key in keys) + "  verdict")
    for (label, _), result in zip(jobs, results):
        result["case"] = label
        row = label.ljust(26)
        for key in keys:
            value = result["figures"].get(key)
            row += ("-" if value is None else f"{value:.4g}").rjust(18)
        print(row + "  " + result["verdict"])

    if args.json:
        Path(args.json).write_text(json.dumps(results, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
