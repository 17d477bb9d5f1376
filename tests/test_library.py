import pytest

from conftest import ROOT

from flqgen import description, library, qapg
from flqgen.tech import NMOS, PMOS


def roles(name):
    return {device.name: device for device in library.cell(name).devices}


def test_n_type_half_latch():
    devices = roles("flq_bufn_1")
    for name in ("MT1", "MT2"):
        assert (devices[name].model, devices[name].gate) == (NMOS, "PC")
    assert [(devices[name].model, devices[name].drain, devices[name].gate, devices[name].source) for name in ("MK1", "MK2")] == [
        (PMOS, "held", "held_n", "VST"), (PMOS, "held_n", "held", "VST")]


def test_p_type_half_latch_keeps_to_vss():
    devices = roles("flq_bufp_1")
    for name in ("MT1", "MT2"):
        assert (devices[name].model, devices[name].gate) == (PMOS, "PC")
    assert [(devices[name].model, devices[name].drain, devices[name].gate, devices[name].source) for name in ("MK1", "MK2")] == [
        (NMOS, "held", "held_n", "VSS"), (NMOS, "held_n", "held", "VSS")]


@pytest.mark.parametrize("name", ["flq_bufn_1", "flq_bufp_1", "flq_xor2n_1", "flq_and2n_1"])
def test_no_device_takes_pc_n(name):
    spec = library.cell(name)
    assert "PC_N" in spec.ports and spec.through == ["PC_N"]
    assert not [device.name for device in spec.devices if "PC_N" in (device.drain, device.gate, device.source)]


def test_low_keepers_only_in_an_n_type_gate():
    devices = {device.name: device for device in description.frame("N", dict(library.SIZES), library.BUFFER_TREE, low_keepers=True)}
    assert [(devices[name].model, devices[name].source) for name in ("MKL1", "MKL2")] == [(NMOS, "VSS"), (NMOS, "VSS")]
    with pytest.raises(description.DescriptionError, match="low keepers stand only in an N-type gate"):
        description.frame("P", library.SIZES_P, library.BUFFER_TREE, low_keepers=True)


def test_port_that_runs_through_yet_reaches_a_device():
    spec = library.cell("flq_bufn_1")
    spec.through = ["PC"]
    with pytest.raises(description.DescriptionError, match="PC runs through the cell, yet a device takes it"):
        description.check(spec)


def test_port_that_reaches_nothing_and_is_not_listed():
    spec = library.cell("flq_bufn_1")
    spec.through = []
    with pytest.raises(description.DescriptionError, match="port PC_N reaches no device"):
        description.check(spec)


def test_p_type_swaps_pair_and_isolation_but_keeps_holding_inverters():
    n, p = roles("flq_bufn_1"), roles("flq_bufp_1")
    for name in ("MB1", "MB2", "MP1", "MP2", "MN1", "MN2"):
        assert n[name].model != p[name].model, name
    for name in ("MPO1", "MPO2"):
        assert n[name].model == p[name].model == PMOS and n[name].source == p[name].source == "VST"
    for name in ("MNO1", "MNO2"):
        assert n[name].model == p[name].model == NMOS


def test_bulks_on_the_rails():
    for name in ("flq_bufn_1", "flq_bufp_1"):
        for device in library.cell(name).devices:
            assert device.bulk == ("VSS" if device.model == NMOS else "VDD"), f"{name} {device.name}"


def test_frame_is_fourteen_devices():
    assert len(library.cell("flq_bufn_1").devices) == 14


def test_column_of_two_lengths_is_refused():
    spec = library.cell("flq_bufn_1")
    spec.device("MPO1").l = 300
    with pytest.raises(description.DescriptionError, match=r"column \('MNO1@Y', 'MPO1@Y'\) differ in length"):
        qapg.place(spec)


@pytest.mark.parametrize("length, fits", [(300, True), (305, False), (310, True)])
def test_keeper_length_on_the_grid(length, fits):
    spec = library.cell("flq_bufn_1")
    spec.device("MK1").l = spec.device("MK2").l = length
    if fits:
        qapg.place(spec)
    else:
        with pytest.raises(description.DescriptionError, match="305 nm puts the gate edges off the 5 nm grid"):
            qapg.place(spec)


def test_longer_keepers_widen_the_cell_by_their_length():
    short = qapg.place(library.cell("flq_bufn_1"))[1]
    spec = library.cell("flq_bufn_1")
    spec.device("MK1").l = spec.device("MK2").l = 130 + 960
    assert qapg.place(spec)[1] == short + 4 * 480


def test_unknown_cell_name():
    with pytest.raises(description.DescriptionError, match="unknown cell flq_nokit_9.*flq_bufn_1"):
        library.cell("flq_nokit_9")


def narrowed(width):
    spec = library.cell("flq_bufn_1")
    spec.device("MN1").w = width
    return spec


def test_device_narrower_than_a_contact_allows():
    with pytest.raises(description.DescriptionError, match=r"MN1 is 295 nm wide a finger, under the least width of 300 nm .*\(Cnt.a \+ 2 Cnt.c\)"):
        description.check(narrowed(295))


def test_device_at_the_kit_minimum_is_refused():
    with pytest.raises(description.DescriptionError, match="MN1 is 150 nm wide a finger"):
        description.check(narrowed(150))


def test_device_at_the_least_drawn_width_passes_the_description_check():
    description.check(narrowed(300))


def test_device_shorter_than_the_kit_minimum():
    spec = library.cell("flq_bufn_1")
    spec.device("MT1").l = 120
    with pytest.raises(description.DescriptionError, match="MT1 is 120 nm long"):
        description.check(spec)


def test_device_left_out_of_the_columns():
    spec = library.cell("flq_bufn_1")
    spec.columns = [column for column in spec.columns if column != ("MT1", None)]
    with pytest.raises(description.DescriptionError, match="leave out.*MT1"):
        description.check(spec)


def test_unknown_device_model():
    spec = library.cell("flq_bufn_1")
    spec.device("MT1").model = "sg13_nokit_nmos"
    with pytest.raises(description.DescriptionError, match="unknown model sg13_nokit_nmos"):
        description.check(spec)


def test_unknown_gate_type():
    with pytest.raises(description.DescriptionError, match="unknown gate type X"):
        description.frame("X", library.SIZES, library.BUFFER_TREE)


def test_order_that_shares_no_diffusion():
    spec = library.cell("flq_bufn_1")
    spec.columns = [("MNO1@Y", "MPO1@Y"), ("MT2", None)] + spec.columns[3:]
    with pytest.raises(description.DescriptionError, match="share no diffusion net"):
        qapg.place(spec)


def test_function_stated_apart_from_the_devices():
    spec = library.cell("flq_bufp_1")
    assert spec.function == {"Y": "A", "Y_N": "!A"}


def test_orientation_only_on_the_first_device_of_a_diffusion():
    spec = library.cell("flq_bufn_1")
    spec.columns = [("MN1@eval_n", "MP1@eval_n") if column == ("MN1", "MP1@eval_n") else column for column in spec.columns]
    with pytest.raises(qapg.DescriptionError, match="MN1@eval_n shares the diffusion of the device before it"):
        qapg.place(spec)


def test_and_tree_states_why_b_n_passes_on_its_own_gate():
    spec = library.cell("flq_and2n_1")
    assert spec.device("MN6").gate == spec.device("MN6").source == "B_N"
    assert "MN6" in spec.tree_reason and "B_N" in spec.tree_reason


@pytest.mark.parametrize("name, function", [
    ("flq_xor2n_1", {"Y": "A ^ B", "Y_N": "!(A ^ B)"}),
    ("flq_and2n_1", {"Y": "A & B", "Y_N": "!(A & B)"}),
])
def test_two_input_functions_stated_apart_from_the_trees(name, function):
    assert library.cell(name).function == function
