import klayout.db as db
import pytest

from conftest import built, region
from flqgen import library, qapg, views
from flqgen import template as tp
from flqgen.description import BOTTOM, DescriptionError


def channel(spec):
    placed, width = qapg.place(spec)
    return qapg.channel_of(spec, placed, width)


def pc_gate_terminals(found):
    return sorted(t.x for t in found.terminals if t.kind == "gate" and t.net == "PC")


# POLY BAR

def test_bar_joins_every_pc_gate_of_an_unbroken_run():
    found = channel(library.cell("flq_xor2n_1"))
    net, xs, _, _ = found.bar[BOTTOM]
    assert net == "PC" and len(xs) == 6
    assert len(pc_gate_terminals(found)) == 1  # the riser alone


def test_pc_gate_beyond_another_gate_takes_its_own_contact():
    spec = library.cell("flq_xor2n_1")
    ring = spec.columns.index(("MN2", None))
    spec.columns = spec.columns[:ring] + ["|", ("MN4@tree", None), ("MN6", None), ("MN5", None), ("MN3", None), "|", ("MN2@tree", None)]
    placed, width = qapg.place(spec)
    found = qapg.channel_of(spec, placed, width)
    mn2_x = next(p.gate_x for p in placed[BOTTOM] if p.device.name == "MN2")
    assert mn2_x not in found.bar[BOTTOM][1]
    assert mn2_x in pc_gate_terminals(found)
    assert len(found.bar[BOTTOM][1]) == 5


def test_riser_outside_the_bar_row_is_refused():
    spec = library.cell("flq_xor2n_1")
    spec.riser = "MP1"
    with pytest.raises(DescriptionError, match="riser MP1 must be one PC gate"):
        channel(spec)


def test_riser_with_a_device_above_is_refused():
    spec = library.cell("flq_xor2n_1")
    spec.riser = "MN1"
    with pytest.raises(DescriptionError, match="riser MN1 has a device in the other row"):
        channel(spec)


# PINS ON TRUNKS

@pytest.mark.parametrize("name, pin", [("flq_xor2n_1", "B"), ("flq_xor2n_1", "B_N"), ("flq_and2n_1", "B"), ("flq_and2n_1", "B_N")])
def test_gate_input_pin_is_its_trunk(name, pin):
    layout, cell, plan = built(name)
    spec = library.cell(name)
    x0, x1 = plan.extents[pin]
    y = tp.track_y(plan.tracks[pin])
    trunk = db.Box(x0, y - tp.TRUNK_WIDTH // 2, x1, y + tp.TRUNK_WIDTH // 2)
    assert trunk in qapg.pin_shapes(spec, channel(spec), plan, cell.bbox().width())[pin]
    lef = views.lef(cell, spec).split(f"PIN {pin}\n")[1].split(f"END {pin}\n")[0]
    assert f"RECT {views.um(trunk.left)} {views.um(trunk.bottom)} {views.um(trunk.right)} {views.um(trunk.top)} ;" in lef


@pytest.mark.parametrize("name", ["flq_xor2n_1", "flq_and2n_1"])
def test_every_input_has_labelled_metal(name):
    layout, cell, plan = built(name)
    spec = library.cell(name)
    pins = views.pin_regions(cell, spec)
    for port in spec.inputs + spec.outputs:
        assert not pins[port]["Metal1"].is_empty(), port
        assert not (pins[port]["Metal1"] & region(cell, "Metal1").merged()).is_empty(), port


# DEVICES NARROWER THAN THEIR ROW

@pytest.mark.parametrize("name", ["flq_bufn_1", "flq_bufp_1", "flq_xor2n_1", "flq_and2n_1"])
def test_holding_pullup_is_centred_on_the_contact_line(name):
    layout, cell, plan = built(name)
    spec = library.cell(name)
    placed, width = qapg.place(spec)
    pad_y = qapg.channel_of(spec, placed, width).pad_y[qapg.TOP]
    activ = region(cell, "Activ")
    for p in placed[qapg.TOP]:
        if p.device.name not in ("MPO1", "MPO2"):
            continue
        probe = db.Region(db.Box(p.gate_x - 5, pad_y - 5, p.gate_x + 5, pad_y + 5))
        island = activ.interacting(probe)
        box = island.bbox()
        assert box.height() == p.device.finger_w == 300
        assert box.center().y == pad_y


def test_row_width_is_its_widest_device():
    spec = library.cell("flq_bufn_1")
    assert qapg.row_width(spec, qapg.TOP) == 560
    assert qapg.row_width(spec, qapg.BOTTOM) == 300


@pytest.mark.parametrize("wide", ["MPO1", "MPO2"])
def test_one_diffusion_of_two_widths_is_refused(wide):
    spec = library.cell("flq_xor2n_1")  # MPO1 and MPO2 share VST in one diffusion
    spec.device(wide).w = 560
    placed, _ = qapg.place(spec)
    with pytest.raises(DescriptionError, match="of another width"):
        qapg.runs(placed[qapg.TOP])


def test_one_diffusion_of_one_width_is_one_run():
    spec = library.cell("flq_xor2n_1")
    placed, _ = qapg.place(spec)
    runs = qapg.runs(placed[qapg.TOP])
    assert any({p.device.name for p in run} == {"MPO1", "MPO2"} for run in runs)
