import klayout.db as db
import pytest

from conftest import built, region
from flqgen import library, qapg, route, views
from flqgen import template as tp
from flqgen.tech import LAYERS, RULES

SPACE = RULES["Mn.b"]
CUT_ON = {"Metal1": RULES["V1.a"] // 2 + RULES["V1.c"], "Metal2": RULES["Vn.a"] // 2 + RULES["Vn.c"]}

# The kit's Via2 definitions carry 0.29 x 0.21 um of Metal2, 0.005 um more than the least endcap enclosure, so the
# clearance is taken around that shape, in whichever orientation fits.
VIA2_METAL2 = [(145, 105), (105, 145)]

# Tracks 0 and 9 lie over the rails and 1 and 8 beside the platform's rail via stacks, so only the free tracks
# between them count.
FREE_TRACKS = [k for k in range(2, tp.HEIGHT // tp.TRACK_PITCH - 1) if k not in tp.STRAP_TRACKS.values()]

COLUMNS = {
    "flq_bufn_1": {"A": 3, "A_N": 3},
    "flq_bufp_1": {},
    "flq_xor2n_1": {"A": 3, "A_N": 3, "B_N": 7},
    "flq_and2n_1": {"A": 3, "A_N": 3},
    "flq_tap_1": {},
}
WIDTHS = {"flq_bufn_1": 19, "flq_bufp_1": 21, "flq_xor2n_1": 24, "flq_and2n_1": 26, "flq_tap_1": 2}


# LANDING CHECK

def landings(cell, pins, port):
    """(metal, x, track) of every place where a Via2 centred on a free Metal3 track lands on the pin metal of port.

    The cut with its least enclosure must lie on the pin (with a Via1 below it on a Metal1 pin), and the kit's Via2
    Metal2 must keep Mn.b from every Metal2 that is not the pin's. A Metal1 pin runs along the row, so the via may
    stand anywhere on it. On the vertical Metal2 of a pin the via stands on the centre line of a rectangle, where the
    router always tries one, because a 0.29 um pad need not hold a Metal2 track.
    """
    metal2 = region(cell, "Metal2").merged()
    own = pins[port].get("Metal2", db.Region())
    others = metal2.not_interacting(own) if not own.is_empty() else metal2
    found = []
    for metal, half in CUT_ON.items():
        pin = pins[port].get(metal, db.Region()).merged()
        if pin.is_empty():
            continue
        box = pin.bbox()
        if metal == "Metal1":
            xs = range(box.left + half, box.right - half + 1, 5)
        else:
            xs = sorted({rect.center().x for rect in views.rectangles(pin)})
        for track in FREE_TRACKS:
            y = tp.track_y(track)
            if y - half < box.bottom or y + half > box.top:
                continue
            for x in xs:
                if not (db.Region(db.Box(x - half, y - half, x + half, y + half)) - pin).is_empty():
                    continue
                if any((others & db.Region(db.Box(x - wide, y - high, x + wide, y + high).enlarged(SPACE, SPACE))).is_empty()
                       for wide, high in VIA2_METAL2):
                    found.append((metal, x, track))
    return found


def misses(cell, spec):
    try:
        pins = views.pin_regions(cell, spec)
    except ValueError as error:
        return [str(error)]
    return [f"{port} has no Via2 landing on a free track" for port in spec.inputs if not landings(cell, pins, port)]


def redraw(cell, name, shapes):
    index = cell.layout().layer(db.LayerInfo(*LAYERS[name]))
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


# CELLS AS GENERATED

@pytest.mark.parametrize("name", library.names())
def test_every_input_lands_on_a_free_track(name):
    layout, cell, _ = built(name)
    assert misses(cell, library.cell(name)) == []


@pytest.mark.parametrize("name", library.names())
def test_columns_only_where_a_pin_lies_under_a_strap(name):
    layout, cell, plan = built(name)
    reached = {net: tp.track_y(COLUMNS[name][net]) for net in COLUMNS[name]}
    assert {net: end for net, (x, start, end) in (plan.pin_columns if plan else {}).items()} == reached
    assert cell.bbox().width() - 2 * tp.NWELL_SIDE == WIDTHS[name] * tp.SITE


@pytest.mark.parametrize("name", library.names())
def test_metal2_keeps_its_spacing(name):
    layout, cell, _ = built(name)
    assert region(cell, "Metal2").merged().space_check(SPACE).is_empty()


def test_buffer_column_reaches_track_3():
    layout, cell, plan = built("flq_bufn_1")
    pins = views.pin_regions(cell, library.cell("flq_bufn_1"))
    for port, x in (("A", 4890), ("A_N", 2340)):
        assert plan.pin_columns[port] == (x, 630, 1260)
        assert pins[port]["Metal2"].bbox() == db.Box(x - 145, 530, x + 145, 1360)
        assert ("Metal2", x, 3) in landings(cell, pins, port)
        assert all(metal == "Metal2" for metal, _, _ in landings(cell, pins, port))


def test_xor_b_n_column_leaves_its_trunk_for_track_7():
    layout, cell, plan = built("flq_xor2n_1")
    x, start, end = plan.pin_columns["B_N"]
    assert (start, end) == (tp.strap_y("PC_N"), tp.track_y(7))
    x0, x1 = plan.extents["B_N"]
    assert x0 + route.TRUNK_END <= x <= x1 - route.TRUNK_END
    pins = views.pin_regions(cell, library.cell("flq_xor2n_1"))
    assert {track for _, _, track in landings(cell, pins, "B_N")} == {7}


def test_and_b_n_branch_counts_as_its_column():
    layout, cell, plan = built("flq_and2n_1")
    pins = views.pin_regions(cell, library.cell("flq_and2n_1"))
    assert plan.tracks["B_N"] == tp.STRAP_TRACKS["PC_N"] and "B_N" not in plan.pin_columns
    assert {(metal, track) for metal, _, track in landings(cell, pins, "B_N")} == {("Metal2", 3), ("Metal2", 5)}


def test_p_type_inputs_land_on_their_metal1():
    layout, cell, _ = built("flq_bufp_1")
    pins = views.pin_regions(cell, library.cell("flq_bufp_1"))
    for port in ("A", "A_N"):
        assert "Metal2" not in pins[port]
        assert {(metal, track) for metal, _, track in landings(cell, pins, port)} == {("Metal1", 7)}


@pytest.mark.parametrize("name", ["flq_bufn_1", "flq_xor2n_1", "flq_and2n_1"])
def test_columns_stand_in_the_lef_pin(name):
    layout, cell, plan = built(name)
    lef = views.lef(cell, library.cell(name))
    for port, (x, start, end) in plan.pin_columns.items():
        pin = lef.split(f"  PIN {port}\n")[1].split(f"  END {port}\n")[0]
        pad = f"RECT {views.um(x - 145)} {views.um(end - 100)} {views.um(x + 145)} {views.um(end + 100)} ;"
        assert "LAYER Metal2 ;" in pin and pad in pin, port


# PLANTED FAULTS

def column_region(cell, plan, port):
    x, start, end = plan.pin_columns[port]
    return region(cell, "Metal2").merged().interacting(db.Region(db.Box(x - 1, start - 1, x + 1, end + 1)))


def test_planted_column_one_nm_short_fails():
    layout, cell, plan = built("flq_bufn_1")
    x, start, end = plan.pin_columns["A"]
    top = end + CUT_ON["Metal2"]
    redraw(cell, "Metal2", region(cell, "Metal2") - db.Region(db.Box(x - 200, top - 1, x + 200, top)))
    assert misses(cell, library.cell("flq_bufn_1")) == ["A has no Via2 landing on a free track"]


def test_planted_pin_under_a_strap_without_its_column_fails():
    layout, cell, plan = built("flq_xor2n_1")
    column = column_region(cell, plan, "B_N")
    redraw(cell, "Metal2", region(cell, "Metal2") - column)
    redraw(cell, "Via1", region(cell, "Via1") - region(cell, "Via1").inside(column))
    assert misses(cell, library.cell("flq_xor2n_1")) == ["B_N has no Via2 landing on a free track"]


def test_planted_column_without_its_via1_fails():
    layout, cell, plan = built("flq_bufn_1")
    x, start, end = plan.pin_columns["A_N"]
    redraw(cell, "Via1", region(cell, "Via1") - db.Region(db.Box(x - 95, start - 95, x + 95, start + 95)))
    assert misses(cell, library.cell("flq_bufn_1")) == ["A_N has no Via2 landing on a free track"]


def test_planted_metal2_beside_a_landing_fails():
    layout, cell, plan = built("flq_bufn_1")
    x, start, end = plan.pin_columns["A"]
    stray = db.Box(x + 145 + SPACE - 1, end - 100, x + 145 + SPACE + 199, end + 100)
    redraw(cell, "Metal2", region(cell, "Metal2") + db.Region(stray))
    assert misses(cell, library.cell("flq_bufn_1")) == ["A has no Via2 landing on a free track"]


def test_planted_missing_label_fails():
    layout, cell, _ = built("flq_and2n_1")
    index = layout.layer(db.LayerInfo(*LAYERS["Metal1.text"]))
    for text in [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == "A_N"]:
        cell.shapes(index).erase(text)
    assert misses(cell, library.cell("flq_and2n_1")) == ["flq_and2n_1: no labelled metal for A_N"]


def test_planted_label_off_its_metal_fails():
    layout, cell, _ = built("flq_xor2n_1")
    index = layout.layer(db.LayerInfo(*LAYERS["Metal1.text"]))
    for shape in [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == "B"]:
        shape.text = db.Text("B", db.Trans(db.Point(shape.text.trans.disp.x, 1470)))
    assert misses(cell, library.cell("flq_xor2n_1")) == ["B has no Via2 landing on a free track"]


def test_planted_garbled_label_fails():
    layout, cell, _ = built("flq_bufn_1")
    index = layout.layer(db.LayerInfo(*LAYERS["Metal1.text"]))
    for shape in [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == "A"]:
        shape.text = db.Text("A_", shape.text.trans)
    assert misses(cell, library.cell("flq_bufn_1")) == ["flq_bufn_1: no labelled metal for A"]


def test_generator_refuses_an_input_with_no_free_column():
    spec = library.cell("flq_bufn_1")
    placed, width = qapg.place(spec)
    channel = qapg.channel_of(spec, placed, width)
    plan = route.plan(channel)
    blocked = (0, 1160 - SPACE - 100, width, 1160 - SPACE + 100)
    plan.spot_rects["PC"] = blocked
    with pytest.raises(route.RoutingError, match="no free place for a Metal2 column from input A "):
        route.place_pin_columns(channel, plan, {})
