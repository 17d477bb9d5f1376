import klayout.db as db
import pytest

from conftest import built, region
from flqgen import devices, editor_library
from flqgen.tech import LAYERS


def variant(pcell, **params):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    devices.place(top, pcell, 0, 0, **params)
    top.flatten(True)
    return layout, top


def count(cell, name):
    return region(cell, name).merged().count()


@pytest.mark.parametrize("gates", [1, 3])
def test_mos_stack_shares_one_diffusion(gates):
    layout, cell = variant(devices.MosStack, kind="nmos", w=300, l=130, gates=gates)
    assert count(cell, "Activ") == 1
    assert (region(cell, "GatPoly") & region(cell, "Activ")).count() == gates
    assert count(cell, "Cont") == gates + 1
    assert region(cell, "pSD").is_empty()


def test_mos_stack_contacts_grow_with_width():
    layout, cell = variant(devices.MosStack, kind="pmos", w=1000, l=130, gates=1)
    assert count(cell, "Cont") == 2 * devices.contacts_across(1000) and devices.contacts_across(1000) == 3
    assert not region(cell, "pSD").is_empty()


def test_contacts_across_limits():
    assert devices.contacts_across(300) == 1
    assert devices.contacts_across(639) == 1
    assert devices.contacts_across(640) == 2


def test_tie_has_a_contact_a_pitch():
    layout, cell = variant(devices.Tie, length=1920, height=300, pitch=480)
    assert count(cell, "Cont") == 4


def test_library_cell_pcell_draws_the_generated_cell():
    library = editor_library.register_library()
    layout = db.Layout()
    layout.dbu = 0.001
    placed = layout.create_cell("QapgCell", "flqgen", {"name": "flq_bufn_1"})
    own, cell, _ = built("flq_bufn_1")
    for name in ("Activ", "GatPoly", "Metal1", "Metal2"):
        index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
        assert db.Region(placed.begin_shapes_rec(index)).merged().area() == region(cell, name).merged().area(), name
    del library
