import os
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flqgen import library, qapg  # noqa: E402
from flqgen.tech import DBU, LAYERS  # noqa: E402


def environment_path(name, *parts):
    if name not in os.environ:
        pytest.fail(f"{name} is not set, so the files under it can't be found")
    return pathlib.Path(os.environ[name], *parts)


def kit_cells():
    return environment_path("PDK_ROOT", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


def built(name):
    layout = db.Layout()
    layout.dbu = DBU
    cell, plan = qapg.build(layout, library.cell(name))
    return layout, cell, plan


def region(cell, name, trans=db.Trans()):
    layout = cell.layout()
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    found = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return found.transformed(trans)


@pytest.fixture(params=library.names())
def each_cell(request):
    layout, cell, plan = built(request.param)
    yield request.param, cell, plan
    del layout
