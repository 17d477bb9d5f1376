#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

import run_prelayout as bench

sys.path.insert(0, str(bench.REPO))
from flqgen.tech import MIN_W  # noqa: E402

FRAME_GROUPS = {
    "MB": ("MB1", "MB2"),
    "MP": ("MP1", "MP2"),
    "MN": ("MN1", "MN2"),
    "MT": ("MT1", "MT2"),
    "MK": ("MK1", "MK2"),
    "MPO": ("MPO1", "MPO2"),
    "MNO": ("MNO1", "MNO2"),
}

TREE_GROUPS = {
    "tree": ("MN3", "MN4", "MN5", "MN6"),
    "on_tree": ("MN3", "MN4"),
    "on_tree_n": ("MN5", "MN6"),
}

MINIMUM_UM = MIN_W / 1000

KEYS = ["word_errors_gate", "word_errors_bufpy", "word_errors", "swing_bufn_pct", "swing_gate_pct", "swing_bufp_pct",
        "out_high_min_gate_pct", "out_low_max_gate_pct", "out_high_min_pct", "out_low_max_pct",
        "held_high_min_gate_pct", "held_low_max_gate_pct", "held_high_min_pct", "held_low_max_pct"]

LINE = re.compile(r"^X(\w+) .*\bw=(\d*\.?\d+)u\b.*\bng=(\d+)\b", re.IGNORECASE)


def nominal_sizes(cell):
    """{description name: (width in um, fingers)} of the devices in the cell's spice/ schematic."""
    text, _ = bench.cell_netlist(cell, {})
    sizes = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            sizes["M" + match.group(1).upper()] = (float(match.group(2)), int(match.group(3)))
    return sizes


def groups_of(cell, sizes):
    groups = dict(FRAME_GROUPS)
    if all(device in sizes for device in TREE_GROUPS["tree"]):
        groups.update(TREE_GROUPS)
    return groups


def lacking(expression, groups, sizes):
    """Devices of a group expression that the cell's schematic does not hold."""
    return [device for name in expression.split("+") for device in groups[name] if device not in sizes]


def scaled(nominal, scale):
    """(width, fingers) for a scale: min is one finger of the least width; an integer factor multiplies the fingers."""
    width, fingers = nominal
    if scale == "min":
        return MINIMUM_UM, 1
    factor = float(scale)
    return round(width * factor, 3), fingers * int(factor) if factor.is_integer() else fingers


def cases(cells, wanted_groups, scales):
    yield "nominal", {}
    for cell in cells:
        sizes = nominal_sizes(cell)
        groups = groups_of(cell, sizes)
        for expression in wanted_groups or list(groups):
            names = expression.split("+")
            unknown = [name for name in names if name not in groups]
            if unknown:
                sys.exit(f"{cell} has no device group {', '.join(unknown)} (groups: {', '.join(groups)})")
            missing = lacking(expression, groups, sizes)
            if missing:
                sys.exit(f"{cell} lacks {', '.join(missing)} of the device group {expression}")
            devices = [device for name in names for device in groups[name]]
            nominal = {sizes[device] for device in devices}
            if len(nominal) != 1:
                sys.exit(f"{cell}: the devices of {expression} differ in size, {sorted(nominal)}")
            nominal = nominal.pop()
            for scale in scales:
                width, fingers = scaled(nominal, scale)
                if (width, fingers) == nominal:
                    continue
                label = f"{cell}:{expression}={width:g}u" + (f"/{fingers}" if fingers > 1 else "")
                yield label, {(cell, bench.device_key(device)): (f"{width:g}u", str(fingers)) for device in devices}


def main():
    parser = argparse.ArgumentParser(description="Width sensitivity of the cells on the pre-layout chain decks.")
    parser.add_argument("--deck", default="chain", choices=sorted(bench.DECKS))
    parser.add_argument("--corner", default="ss", choices=sorted(bench.CORNERS))
    parser.add_argument("--cells", default="", help="comma list of cells to change, every cell of the deck if empty")
    parser.add_argument("--groups", default="",
                        help="comma list of device groups, MN+tree for two groups at once, every group if empty")
    parser.add_argument("--scales", default="min,2", help="comma list: min or a factor on the nominal width")
    parser.add_argument("--work", default=str(bench.REPO / "build" / "prelayout_sweep"))
    parser.add_argument("--jobs", type=int, default=bench.MAX_JOBS)
    parser.add_argument("--json", help="write the results to this file")
    args = parser.parse_args()

    deck_cells, _ = bench.deck_files(args.deck)
    cells = args.cells.split(",") if args.cells else deck_cells
    for cell in cells:
        if cell not in deck_cells:
            sys.exit(f"{bench.DECKS[args.deck].file} holds no {cell} (cells: {', '.join(deck_cells)})")
    wanted = args.groups.split(",") if args.groups else []

    jobs = []
    for index, (label, widths) in enumerate(cases(cells, wanted, args.scales.split(","))):
        name = f"{args.deck}_{args.corner}_{index:02d}"
        jobs.append((label, (name, Path(args.work) / name, args.deck, args.corner, widths, "")))

    results = bench.run_all([job for _, job in jobs], args.jobs)

    keys = [key for key in KEYS if any(key in result["figures"] for result in results)]
    print(f"deck {bench.DECKS[args.deck].file}, corner {args.corner}")
    columns = [max(22, len(key) + 2) for key in keys]
    print("case".ljust(34) + "".join(key.rjust(column) for key, column in zip(keys, columns)) + "  verdict")
    for (label, _), result in zip(jobs, results):
        result["case"] = label
        row = label.ljust(34)
        for key, column in zip(keys, columns):
            row += bench.shown(result["figures"].get(key)).rjust(column)
        print(row + "  " + result["verdict"])

    if args.json:
        Path(args.json).write_text(json.dumps(results, indent=2) + "\n")
    # a case that breaks a limit is a result of the sweep, but one that printed no figure is not
    limits = bench.DECKS[args.deck].limits
    broken = [result["run"] for result in results
              if "ngspice error, see ngspice.log" in result["failed"] or any(key not in result["figures"] for key in limits)]
    if broken:
        print("no figures from " + ", ".join(broken))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
