import argparse
import os
import re
import sys

import klayout.db as db


def merge(def_file, lefs, gds_files, map_file, top, out):
    """Read the DEF with the LEFs and replace every cell of a LEF macro by the cell of that name in the GDS files."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = map_file
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(def_file, options)
    block = layout.cell(top)
    if block is None:
        raise SystemExit(f"gds: {def_file} has no cell {top}")

    # CELL LAYOUTS
    macros = set()
    for path in lefs:
        with open(path) as lef:
            macros |= set(re.findall(r"^\s*MACRO\s+(\S+)", lef.read(), re.MULTILINE))
    used = {layout.cell(index).name for index in block.called_cells()} & macros
    found = set()
    for path in gds_files:
        source = db.Layout()
        source.read(path)
        for name in sorted(used - found):
            cell = source.cell(name)
            if cell is None:
                continue
            target = layout.cell(name)
            target.clear()
            target.copy_tree(cell)
            found.add(name)
    missing = sorted(used - found)
    if missing:
        raise SystemExit(f"gds: no GDS holds the cells {', '.join(missing)}")

    # ORPHANS
    for cell in list(layout.top_cells()):
        if cell.cell_index() != block.cell_index():
            cell.prune_cell()
    layout.write(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--gds", action="append", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    merge(args.def_file, args.lef, args.gds, args.map, args.top, args.out)


if __name__ == "__main__":
    sys.exit(main())
