import klayout.db as db

from .devices import MosStack, Tie
from .library import cell, names
from .qapg import build


class QapgCell(db.PCellDeclarationHelper):
    """A whole flqgen cell, drawn from its description, for placing in the KLayout editor."""

    def __init__(self):
        super().__init__()
        self.param("name", self.TypeString, "Cell", default=names()[0], choices=[[name, name] for name in names()])

    def display_text_impl(self):
        return self.name

    def produce_impl(self):
        scratch = db.Layout()
        scratch.dbu = self.layout.dbu
        drawn, _ = build(scratch, cell(self.name))
        drawn.flatten(True)
        for index in scratch.layer_indexes():
            target = self.layout.layer(scratch.get_info(index))
            self.cell.shapes(target).insert(drawn.shapes(index))


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "flqgen devices and cells for IHP SG13G2"
        for pcell in (MosStack, Tie, QapgCell):
            self.layout().register_pcell(pcell.__name__, pcell())
        self.register("flqgen")


def register_library():
    """Make the PCells placeable from the KLayout editor as library flqgen."""
    return Library()
