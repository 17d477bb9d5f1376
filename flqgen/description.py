import dataclasses

from .tech import MIN_L, MIN_W, NMOS, PMOS

BOTTOM, TOP = "n", "p"           # device rows: nmos at the bottom, pmos at the top
CLOCK_PORTS = ["PC", "PC_N"]
SUPPLY_PORTS = ["VST", "VDD", "VSS"]


class DescriptionError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int                        # nm, all fingers together
    l: int = MIN_L
    fingers: int = 1

    @property
    def finger_w(self):
        return self.w // self.fingers

    @property
    def row(self):
        return BOTTOM if self.model == NMOS else TOP


@dataclasses.dataclass
class Size:
    w: int
    l: int
    reason: str
    fingers: int = 1


@dataclasses.dataclass
class Cell:
    name: str
    kind: str                     # "N", "P" or "tap"
    ports: list
    devices: list
    columns: list                 # (bottom device, top device) a gate column; a string of bars is a diffusion break, a pitch a bar
    function: dict                # output: Verilog expression of the inputs, stated apart from the devices
    inputs: list
    outputs: list
    nearest: list                 # sg13g2_stdcell cells it is compared with
    sizes: dict = dataclasses.field(default_factory=dict)
    riser: str = ""               # the device whose gate carries the poly bar up to the PC trunk
    sites: int = 0                # width in sites, for cells without devices
    tree_reason: str = ""         # why the pass-gate tree has the shape it has
    through: list = dataclasses.field(default_factory=list)   # ports that only run through the cell on their strap

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DescriptionError(f"{self.name}: no device {name}")


def ports_in_kit_order(outputs, inputs):
    """Outputs, then data inputs, then the power clock pair and the supplies, as sg13g2_stdcell orders them."""
    return list(outputs) + list(inputs) + CLOCK_PORTS + SUPPLY_PORTS


# FRAME OF A QAPG OUTPUT

def frame(kind, sizes, tree, low_keepers=False):
    """The devices of one dual-rail output: pair, isolation, tree, half latch and holding inverters.

    tree lists (name, drain, gate, source, role) of the isolation and evaluation devices, whose type follows the
    gate type, and role names their entry in sizes. The device on PC that opens the gate writes the held nodes, and
    a cross-coupled keeper pair restores the rail that it passes poorly: VST through pmos keepers in an N-type gate,
    VSS through nmos keepers in a P-type gate. low_keepers adds nmos keepers to VSS in an N-type gate as well, so
    that both held nodes are restored while the writers are off.
    """
    if kind not in ("N", "P"):
        raise DescriptionError(f"unknown gate type {kind}")
    evaluate, pair = (NMOS, PMOS) if kind == "N" else (PMOS, NMOS)
    keeper, rail = (PMOS, "VST") if kind == "N" else (NMOS, "VSS")
    if low_keepers and kind != "N":
        raise DescriptionError("low keepers stand only in an N-type gate, whose own keepers restore the high rail")

    def bulk(model):
        return "VSS" if model == NMOS else "VDD"

    def make(name, model, drain, gate, source, role):
        size = sizes[role]
        return Device(name, model, drain, gate, source, bulk(model), size.w, size.l, size.fingers)

    devices = [
        make("MB1", evaluate, "boot1", "PC", "eval", "boot"),
        make("MB2", evaluate, "boot2", "PC", "eval_n", "boot"),
        make("MP1", pair, "eval_n", "boot1", "PC", "pair"),
        make("MP2", pair, "eval", "boot2", "PC", "pair"),
    ]
    devices += [make(name, evaluate, drain, gate, source, role) for name, drain, gate, source, role in tree]
    devices += [
        make("MT1", evaluate, "eval", "PC", "held", "pass"),
        make("MT2", evaluate, "eval_n", "PC", "held_n", "pass"),
        make("MK1", keeper, "held", "held_n", rail, "keeper"),
        make("MK2", keeper, "held_n", "held", rail, "keeper"),
    ]
    if low_keepers:
        devices += [
            make("MKL1", NMOS, "held", "held_n", "VSS", "keeper_low"),
            make("MKL2", NMOS, "held_n", "held", "VSS", "keeper_low"),
        ]
    devices += [
        make("MPO1", PMOS, "Y", "held_n", "VST", "hold_p"),
        make("MNO1", NMOS, "Y", "held_n", "VSS", "hold_n"),
        make("MPO2", PMOS, "Y_N", "held", "VST", "hold_p"),
        make("MNO2", NMOS, "Y_N", "held", "VSS", "hold_n"),
    ]
    return devices


def check(cell):
    """Reject a description that the kit or the generator cannot build, with a message that names the fault."""
    names = [device.name for device in cell.devices]
    if len(set(names)) != len(names):
        raise DescriptionError(f"{cell.name}: device names repeat")
    for device in cell.devices:
        if device.model not in (NMOS, PMOS):
            raise DescriptionError(f"{cell.name}: {device.name} has the unknown model {device.model}")
        if device.fingers < 1 or device.w % device.fingers:
            raise DescriptionError(f"{cell.name}: {device.name} is {device.w} nm wide, which {device.fingers} fingers can't share equally")
        if device.finger_w < MIN_W:
            raise DescriptionError(f"{cell.name}: {device.name} is {device.finger_w} nm wide a finger, under the least width of "
                                   f"{MIN_W} nm that holds a source or drain contact (Cnt.a + 2 Cnt.c)")
        if device.l < MIN_L:
            raise DescriptionError(f"{cell.name}: {device.name} is {device.l} nm long, under the kit's least length of {MIN_L} nm")
    placed = [name.split("@")[0] for column in cell.columns if not isinstance(column, str) for name in column if name]
    wanted = [device.name for device in cell.devices for _ in range(device.fingers)]
    if sorted(placed) != sorted(wanted):
        missing = {name for name in names if placed.count(name) < wanted.count(name)}
        extra = [name for name in placed if placed.count(name) > wanted.count(name)]
        raise DescriptionError(f"{cell.name}: the columns place {sorted(set(extra))} wrongly and leave out {sorted(missing)}")
    nets = {net for device in cell.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in cell.through:
        if port in nets:
            raise DescriptionError(f"{cell.name}: {port} runs through the cell, yet a device takes it")
    for port in cell.ports:
        if port not in nets and cell.devices and port not in cell.through:
            raise DescriptionError(f"{cell.name}: port {port} reaches no device")
