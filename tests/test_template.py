import klayout.db as db
import pytest

from conftest import built, region
from flqgen import library
from flqgen import template as tp
from flqgen.tech import NMOS, PMOS


def boundary(cell):
    return region(cell, "prBoundary").bbox()


def test_height_and_site_grid(each_cell):
    name, cell, _ = each_cell
    box = boundary(cell)
    assert (box.left, box.bottom, box.top) == (0, 0, 3780)
    assert box.width() > 0 and box.width() % 480 == 0, f"{name} is {box.width()} nm wide"


def test_rails(each_cell):
    name, cell, _ = each_cell
    width = boundary(cell).width()
    metal1 = region(cell, "Metal1")
    for y in (0, 3780):
        rail = db.Region(db.Box(0, y - 220, width, y + 220))
        assert (rail - metal1).is_empty(), f"{name}: the rail at y = {y} is not whole"
    assert region(cell, "Metal1").bbox().bottom == -220 and region(cell, "Metal1").bbox().top == 4000


def test_nwell_and_ties(each_cell):
    name, cell, _ = each_cell
    width = boundary(cell).width()
    assert region(cell, "NWell").bbox() == db.Box(-240, 1750, width + 240, 4170)
    active = region(cell, "Activ")
    for y in (0, 3780):
        assert (db.Region(db.Box(0, y - 150, width, y + 150)) - active).is_empty(), f"{name}: no tie under the rail at y = {y}"


def strap_tracks(cell, trans=db.Trans()):
    """{track: (left, right)} of the Metal3 straps, with the track number from each strap's centre."""
    found = {}
    for polygon in region(cell, "Metal3", trans).merged().each():
        box = polygon.bbox()
        centre = (box.bottom + box.top) // 2
        assert centre % tp.TRACK_PITCH == 0, f"a strap at y = {centre} nm lies off the Metal3 tracks"
        assert box.height() == tp.STRAP_WIDTH
        found[centre // tp.TRACK_PITCH] = (box.left, box.right)
    return found


def test_straps_on_tracks(each_cell):
    name, cell, _ = each_cell
    width = boundary(cell).width()
    tracks = strap_tracks(cell)
    assert sorted(tracks) == [2, 4, 6], f"{name}: straps on tracks {sorted(tracks)}"
    assert all(span == (0, width) for span in tracks.values()), f"{name}: a strap does not run the whole width"


def test_straps_after_flip(each_cell):
    name, cell, _ = each_cell
    flip = db.Trans(db.Trans.M0, db.Vector(0, tp.HEIGHT))
    assert sorted(strap_tracks(cell, flip)) == [3, 5, 7]


def test_labels_on_straps(each_cell):
    name, cell, _ = each_cell
    labels = {shape.text.string: shape.text.trans.disp.y for shape in cell.shapes(cell.layout().layer(30, 25)).each() if shape.is_text()}
    assert labels == {"VST": 840, "PC": 1680, "PC_N": 2520}


def test_flipped_tracks_never_meet():
    assert {tp.flipped_track(k) for k in tp.STRAP_TRACKS.values()} == {7, 5, 3}
    assert not {tp.flipped_track(k) for k in tp.STRAP_TRACKS.values()} & set(tp.STRAP_TRACKS.values())


@pytest.mark.parametrize("name", ["flq_bufn_1", "flq_bufp_1", "flq_xor2n_1", "flq_and2n_1"])
def test_devices_on_their_halves(name):
    layout, cell, _ = built(name)
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    pmos = gates & region(cell, "pSD")
    nmos = gates - region(cell, "pSD")
    fingers = {model: sum(device.fingers for device in library.cell(name).devices if device.model == model) for model in (NMOS, PMOS)}
    assert (nmos.count(), pmos.count()) == (fingers[NMOS], fingers[PMOS])
    assert all(polygon.bbox().bottom >= tp.NWELL_BOTTOM for polygon in pmos.each())
    assert all(polygon.bbox().top <= tp.NWELL_BOTTOM for polygon in nmos.each())


# KIT CONVENTIONS, read from the kit's own GDS

def kit_cell(name):
    import os
    import pathlib
    gds = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


@pytest.mark.parametrize("kit", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1"])
def test_frame_matches_the_kit(kit):
    kit_layout, kit_cell_ = kit_cell(kit)
    kit_width = region(kit_cell_, "prBoundary").bbox().width()
    own_layout, own, _ = built("flq_bufn_1")
    own_width = boundary(own).width()

    def edges(cell, name, width):
        box = region(cell, name).bbox()
        return box.left, box.bottom, box.right - width, box.top

    assert edges(own, "NWell", own_width) == edges(kit_cell_, "NWell", kit_width)
    assert region(own, "Metal1").bbox().top == region(kit_cell_, "Metal1").bbox().top
    kit_psd = sorted((p.bbox().bottom, p.bbox().top) for p in region(kit_cell_, "pSD").merged().each())
    own_psd = sorted((p.bbox().bottom, p.bbox().top) for p in region(own, "pSD").merged().each())
    assert own_psd == kit_psd
    kit_ties = sorted((p.bbox().bottom, p.bbox().top) for p in region(kit_cell_, "Activ").merged().each() if p.bbox().width() == kit_width)
    own_ties = sorted((p.bbox().bottom, p.bbox().top) for p in region(own, "Activ").merged().each() if p.bbox().width() == own_width)
    assert own_ties == kit_ties


def test_nwell_edge_is_the_kits_most_common():
    kit_layout, _ = kit_cell("sg13g2_inv_1")
    index = kit_layout.find_layer(db.LayerInfo(31, 0))
    bottoms = [db.Region(cell.begin_shapes_rec(index)).bbox().bottom for cell in kit_layout.each_cell()
               if not db.Region(cell.begin_shapes_rec(index)).is_empty()]
    assert max(set(bottoms), key=bottoms.count) == tp.NWELL_BOTTOM
