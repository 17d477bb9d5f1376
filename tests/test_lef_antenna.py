import re

import klayout.db as db
import pytest

from conftest import ROOT, built
from flqgen import description, library, views
from flqgen.tech import DBU, LAYERS, NMOS

CORE_CELLS = [name for name in library.names() if library.cell(name).devices]


def pins_of(text):
    """Direction, antenna statements and their order of each PIN of a LEF macro."""
    result = {}
    for port, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        head = body.split("    PORT\n")[0].splitlines()
        result[port] = {
            "direction": re.search(r"DIRECTION (\S+) ;", body)[1],
            "gate": [(float(value), metal) for value, metal in re.findall(r"ANTENNAGATEAREA (\S+) LAYER (\S+) ;", body)],
            "diffusion": [(float(value), metal) for value, metal in re.findall(r"ANTENNADIFFAREA (\S+) LAYER (\S+) ;", body)],
            "head": [line.split()[0] for line in head],
            "antenna": body.count("ANTENNA"),
        }
    return result


# SECOND ROUTE: KLAYOUT DEVICE EXTRACTION

def extracted_areas(layout, cell):
    """Gate area (W L) and source/drain area (AS, AD) in um2 summed by net name from KLayout's MOS4 extractor.

    The extractor gives each device half of a diffusion it shares, so the sums by net count a shared piece once.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        return extractor.make_polygon_layer(layout.layer(db.LayerInfo(*LAYERS[name])), name)

    activ, poly, well, boundary = drawn("Activ"), drawn("GatPoly"), drawn("NWell"), drawn("prBoundary")
    wires = [drawn(name) for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    gate, diffusion = activ & poly, activ - poly
    nsd, psd = diffusion - well, diffusion & well
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": gate - well, "P": poly, "W": boundary})
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": gate & well, "P": poly, "W": well})

    for layer in [nsd, psd, poly, well, boundary] + wires:
        extractor.connect(layer)
    for layer in (nsd, psd, poly):
        extractor.connect(layer, wires[0])
    for lower, upper in zip(wires, wires[1:]):
        extractor.connect(lower, upper)
    for metal, wire in (("Metal1", wires[1]), ("Metal3", wires[5])):
        extractor.connect(wire, extractor.make_text_layer(layout.layer(db.LayerInfo(*LAYERS[metal + ".text"])), metal + ".text"))
    extractor.extract_netlist()

    areas = {}
    for device in extractor.netlist().circuit_by_name(cell.name).each_device():
        for terminal, value in (("G", device.parameter("W") * device.parameter("L")), ("S", device.parameter("AS")), ("D", device.parameter("AD"))):
            net = device.net_for_terminal(terminal).expanded_name()
            areas.setdefault(net, [0.0, 0.0])[terminal != "G"] += value
    return areas


@pytest.mark.parametrize("name", CORE_CELLS)
def test_antenna_areas_match_device_extraction(name):
    layout, cell, _ = built(name)
    spec = library.cell(name)
    pins = pins_of(views.lef(cell, spec))
    extracted = extracted_areas(layout, cell)
    for port in spec.inputs + spec.outputs + description.CLOCK_PORTS:
        gate, diffusion = extracted.get(port, [0.0, 0.0])
        written_gate = sum(value for value, _ in pins[port]["gate"])
        written_diffusion = sum(value for value, _ in pins[port]["diffusion"])
        assert written_gate == pytest.approx(gate if port not in spec.outputs else 0.0, abs=1e-4), port
        assert written_diffusion == pytest.approx(diffusion, abs=1e-4), port
        assert len(pins[port]["gate"]) <= 1 and len(pins[port]["diffusion"]) <= 1, port


def test_extraction_splits_a_shared_diffusion():
    layout, cell, _ = built("flq_xor2n_1")
    extracted = extracted_areas(layout, cell)
    assert extracted["A"][1] == pytest.approx(0.38 * 0.3)
    assert extracted["A_N"][1] == pytest.approx(0.38 * 0.3)


# EVERY CELL

@pytest.mark.parametrize("name", library.names())
def test_committed_lef_states_the_areas_of_every_signal_pin(name):
    spec = library.cell(name)
    pins = pins_of((ROOT / "lef" / f"{name}.lef").read_text())
    gates = {device.gate for device in spec.devices}
    terminals = {net for device in spec.devices for net in (device.source, device.drain)}
    for port, pin in pins.items():
        metal = "Metal3" if port in description.CLOCK_PORTS else "Metal1"
        if port in description.SUPPLY_PORTS or not spec.devices:
            assert pin["antenna"] == 0, port
            continue
        assert all(layer == metal for _, layer in pin["gate"] + pin["diffusion"]), port
        assert all(value > 0 for value, _ in pin["gate"] + pin["diffusion"]), port
        if pin["direction"] == "OUTPUT":
            assert len(pin["diffusion"]) == 1 and not pin["gate"], port
            assert pin["head"] == ["DIRECTION", "USE", "ANTENNADIFFAREA"], port
            continue
        assert pin["direction"] == "INPUT", port
        assert len(pin["gate"]) == (port in gates), port
        assert len(pin["diffusion"]) == (port in terminals), port
        expected = ["DIRECTION", "USE"] + ["ANTENNADIFFAREA"] * (port in terminals) + ["ANTENNAMODEL", "ANTENNAGATEAREA"] * (port in gates)
        assert pin["head"] == expected, port


def test_tap_has_no_antenna_areas():
    layout, cell, _ = built("flq_tap_1")
    spec = library.cell("flq_tap_1")
    assert views.antenna_areas(cell, spec, views.pin_regions(cell, spec)) == {}
    assert "ANTENNA" not in views.lef(cell, spec)
    assert extracted_areas(layout, cell) == {}


# HAND COUNT

def test_bufn_areas_by_hand():
    layout, cell, _ = built("flq_bufn_1")
    spec = library.cell("flq_bufn_1")
    assert views.antenna_areas(cell, spec, views.pin_regions(cell, spec)) == {
        "Y": (0, 340 * 300 + 340 * 300),
        "Y_N": (0, 340 * 300 + 340 * 300),
        "A": (0, 340 * 300),
        "A_N": (0, 340 * 300),
        "PC": (6 * 300 * 130, 2 * 340 * 560),
        "PC_N": (0, 0),
    }


@pytest.mark.parametrize("value, written", [(39000, "0.039"), (61500, "0.0615"), (61449, "0.0614"), (61450, "0.0615"),
                                            (292400, "0.2924"), (1234567, "1.2346"), (2000000, "2")])
def test_areas_written_to_four_decimals(value, written):
    assert views.area_um2(value) == written


# SMALL CELLS

def small_cell(extra_inputs=(), omit=(), unlabelled=(), stray_labels=(), diode=False):
    """One nmos: gate A, source C, drain Y, and a Metal1 stub for every extra input, over a contacted diffusion with diode."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("tst_pass_1")

    def draw(name, left, bottom, right, top):
        if name not in omit:
            cell.shapes(layout.layer(db.LayerInfo(*LAYERS[name]))).insert(db.Box(left, bottom, right, top))

    def label(metal, port, x, y):
        if port not in unlabelled:
            cell.shapes(layout.layer(db.LayerInfo(*LAYERS[metal + ".text"]))).insert(db.Text(port, db.Trans(db.Point(x, y))))

    draw("prBoundary", 0, 0, 1440, 3780)
    draw("Metal1", 0, -220, 1440, 220)
    draw("Metal1", 0, 3560, 1440, 4000)
    label("Metal1", "VSS", 720, 0)
    label("Metal1", "VDD", 720, 3780)

    draw("Activ", 200, 480, 740, 780)
    draw("GatPoly", 405, 300, 535, 1300)
    draw("GatPoly", 320, 1000, 620, 1300)
    for left, bottom in ((225, 550), (555, 550), (390, 1070)):
        draw("Cont", left, bottom, left + 160, bottom + 160)
    for port, box in (("C", (195, 480, 405, 900)), ("Y", (545, 480, 755, 900)), ("A", (360, 1000, 580, 1300))):
        draw("Metal1", *box)
        label("Metal1", port, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    for index, port in enumerate(list(extra_inputs) + list(stray_labels)):
        bottom = 1500 + 500 * index
        draw("Metal1", 1000, bottom, 1200, bottom + 400)
        label("Metal1", port, 1100, bottom + 200)
        if diode:
            draw("Activ", 1000, bottom, 1200, bottom + 400)
            draw("Cont", 1020, bottom + 120, 1180, bottom + 280)

    inputs = ["A", "C", *extra_inputs]
    spec = description.Cell(name="tst_pass_1", kind="N", ports=["Y", *inputs, "VDD", "VSS"],
                            devices=[description.Device("MN", NMOS, "Y", "A", "C", "VSS", 300)], columns=[("MN", None)],
                            function={"Y": "A"}, inputs=inputs, outputs=["Y"], nearest=[])
    return layout, cell, spec


def test_small_cell_areas():
    layout, cell, spec = small_cell()
    pins = pins_of(views.lef(cell, spec))
    assert pins["A"]["gate"] == [(0.039, "Metal1")] and pins["A"]["diffusion"] == []
    assert pins["C"]["diffusion"] == [(0.0615, "Metal1")] and pins["C"]["gate"] == []
    assert pins["Y"]["diffusion"] == [(0.0615, "Metal1")] and pins["Y"]["gate"] == []
    assert pins["C"]["head"] == ["DIRECTION", "USE", "ANTENNADIFFAREA"]
    assert extracted_areas(layout, cell) == {"A": [pytest.approx(0.039), 0.0], "C": [0.0, pytest.approx(0.0615)],
                                             "Y": [0.0, pytest.approx(0.0615)]}


def test_an_input_that_reaches_nothing_is_refused():
    layout, cell, spec = small_cell(extra_inputs=["B"])
    with pytest.raises(ValueError, match="input B reaches no gate and no diffusion"):
        views.lef(cell, spec)


def test_a_diffusion_without_gate_counts_on_its_input():
    layout, cell, spec = small_cell(extra_inputs=["B"], diode=True)
    pins = pins_of(views.lef(cell, spec))
    assert pins["B"]["diffusion"] == [(0.08, "Metal1")] and pins["B"]["gate"] == []


def test_an_output_without_diffusion_is_refused():
    layout, cell, spec = small_cell()
    cont = layout.layer(db.LayerInfo(*LAYERS["Cont"]))
    cell.shapes(cont).erase(next(shape for shape in cell.shapes(cont).each() if shape.box.left == 555))
    with pytest.raises(ValueError, match="output Y reaches no diffusion"):
        views.lef(cell, spec)


def test_a_cell_without_contacts_is_refused():
    layout, cell, spec = small_cell(omit=["Cont"])
    with pytest.raises(ValueError, match="no Cont drawn"):
        views.lef(cell, spec)


def test_an_unlabelled_port_is_refused():
    layout, cell, spec = small_cell(unlabelled=["Y"])
    with pytest.raises(ValueError, match="no labelled metal for Y"):
        views.lef(cell, spec)


def test_a_pin_on_two_nets_is_refused():
    layout, cell, spec = small_cell(stray_labels=["A"])
    with pytest.raises(ValueError, match="pin A lies on 2 nets"):
        views.lef(cell, spec)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_highest_pin_metal_sets_the_layers_needed(reverse):
    layout, cell, _ = built("flq_bufn_1")
    spec = library.cell("flq_bufn_1")
    if reverse:
        spec.ports.reverse()
    layout.delete_layer(layout.find_layer(db.LayerInfo(*LAYERS["Via2"])))
    with pytest.raises(ValueError, match="no Via2 drawn"):
        views.lef(cell, spec)
