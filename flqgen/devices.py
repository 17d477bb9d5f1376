import klayout.db as db

from .tech import LAYERS, RULES

CONT = RULES["Cnt.a"]
CONT_SPACE = RULES["Cnt.b"]
GATE_TO_CONT = RULES["Cnt.f"]
PAD_WIDE = 210                   # Metal1 over a contact column, wide enough for Via1
PAD_HIGH = 430                   # M1.d


def sd_pitch(length):
    """Centre of a source/drain contact to the centre of the next one, across one gate."""
    return CONT + 2 * GATE_TO_CONT + length


def contacts_across(width):
    usable = width - 2 * RULES["Cnt.c"]
    return max(1, (usable + CONT_SPACE) // (CONT + CONT_SPACE))


def _box(cell, name, left, bottom, right, top):
    cell.shapes(cell.layout().layer(db.LayerInfo(*LAYERS[name]))).insert(db.Box(left, bottom, right, top))


def draw_mos_stack(cell, x, y, width, length, gates):
    """A row of gates on one diffusion, with a contact column and a Metal1 pad at every source and drain.

    x is the centre of the leftmost contact column, y the bottom of the diffusion. Returns the x of each
    contact column and of each gate.
    """
    pitch = sd_pitch(length)
    columns = [x + index * pitch for index in range(gates + 1)]
    centres = [column + pitch // 2 for column in columns[:-1]]
    extension = CONT // 2 + RULES["Cnt.c"]
    _box(cell, "Activ", columns[0] - extension, y, columns[-1] + extension, y + width)
    for centre in centres:
        _box(cell, "GatPoly", centre - length // 2, y - RULES["Gat.c"], centre + length // 2, y + width + RULES["Gat.c"])
    count = contacts_across(width)
    span = count * CONT + (count - 1) * CONT_SPACE
    middle = y + width // 2
    for column in columns:
        for index in range(count):
            bottom = middle - span // 2 + index * (CONT + CONT_SPACE)
            _box(cell, "Cont", column - CONT // 2, bottom, column + CONT // 2, bottom + CONT)
        high = max(PAD_HIGH, span + 2 * RULES["M1.c1"])
        _box(cell, "Metal1", column - PAD_WIDE // 2, middle - high // 2, column + PAD_WIDE // 2, middle + high // 2)
    return columns, centres


def draw_tie(cell, left, right, y, height, pitch):
    """A tie diffusion from left to right, centred on y, with a contact every pitch."""
    _box(cell, "Activ", left, y - height // 2, right, y + height // 2)
    x = left + pitch // 2
    while x + CONT // 2 <= right - RULES["Cnt.c"] + CONT // 2 and x < right:
        _box(cell, "Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
        x += pitch


# PCELLS

class MosStack(db.PCellDeclarationHelper):
    """Gates on one shared diffusion, with a contact column and a Metal1 pad at every source and drain."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Device (nmos or pmos)", default="nmos", choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("w", self.TypeInt, "Width (nm)", default=300)
        self.param("l", self.TypeInt, "Length (nm)", default=130)
        self.param("gates", self.TypeInt, "Gates on the diffusion", default=1)
        self.param("implant", self.TypeBoolean, "Draw pSD over a pmos stack", default=True)

    def display_text_impl(self):
        return f"MosStack({self.kind} {self.gates} x {self.w}/{self.l} nm)"

    def produce_impl(self):
        draw_mos_stack(self.cell, 0, 0, self.w, self.l, self.gates)
        if self.kind == "pmos" and self.implant:
            margin = RULES["pSD.c"]
            box = self.cell.bbox()
            _box(self.cell, "pSD", box.left - margin, -margin, box.right + margin, self.w + margin)


class Tie(db.PCellDeclarationHelper):
    """A tie diffusion with a contact every pitch."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeInt, "Length (nm)", default=480)
        self.param("height", self.TypeInt, "Height (nm)", default=300)
        self.param("pitch", self.TypeInt, "Contact pitch (nm)", default=480)

    def display_text_impl(self):
        return f"Tie({self.length} nm)"

    def produce_impl(self):
        draw_tie(self.cell, 0, self.length, 0, self.height, self.pitch)


def place(cell, pcell, x, y, **params):
    """Draw a PCell variant into cell at (x, y) and return the variant."""
    layout = cell.layout()
    declaration = layout.pcell_declaration(pcell.__name__)
    if declaration is None:
        layout.register_pcell(pcell.__name__, pcell())
        declaration = layout.pcell_declaration(pcell.__name__)
    variant = layout.cell(layout.add_pcell_variant(declaration.id(), params))
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Point(x, y))))
    return variant
