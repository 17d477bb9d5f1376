import argparse
import pathlib
import sys

import klayout.db as db

from . import library, qapg, views
from .description import DescriptionError
from .tech import DBU


def build_cell(name, out):
    spec = library.cell(name)
    layout = db.Layout()
    layout.dbu = DBU
    cell, _ = qapg.build(layout, spec)
    for folder in ("gds", "cdl", "spice", "lef", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(out / "gds" / f"{name}.gds"), options)
    (out / "cdl" / f"{name}.cdl").write_text(views.cdl(spec))
    (out / "spice" / f"{name}.spice").write_text(views.spice(spec))
    (out / "lef" / f"{name}.lef").write_text(views.lef(cell, spec))
    (out / "verilog" / f"{name}.v").write_text(views.verilog(spec))
    return views.boundary_width(cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flqgen", description="Generate the flqgen cells and their views.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell of the library)")
    parser.add_argument("--out", default="build", help="folder for gds/, cdl/, spice/, lef/ and verilog/")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        for name in args.cells or library.names():
            width = build_cell(name, out)
            print(f"{name}: {width / 1000:g} x 3.78 um, {width // 480} sites")
    except (DescriptionError, ValueError) as error:
        print(f"flqgen: {error}", file=sys.stderr)
        return 1
    return 0
