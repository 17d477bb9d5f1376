import klayout.db as db

from . import devices
from .tech import layer

# ROW FRAME (nm)
HEIGHT = 3780
SITE = 480
RAIL_HALF = 220                  # Metal1 rails 0.44 um wide on both edges
TIE_HALF = 150                   # tie diffusion under each rail
TIE_PSD_HALF = 180
NWELL_BOTTOM = 1750
NWELL_OVER = 390                 # NWell past the top edge
NWELL_SIDE = 240
PSD_BOTTOM = 1760                # pSD over the pmos half
PSD_TOP = 3600
IMPLANT_SIDE = 70

# DEVICE ROWS
NMOS_BOTTOM = 480                # pSD.j from the substrate tie's pSD
PMOS_TOP = 3300                  # pSD.i inside the pSD that ends at 3.6 um
NMOS_MAX_W = 400
PMOS_MAX_W = 560                 # Cnt.e from a gate contact on the highest channel track

# METAL3 STRAPS (track k at y = 0.42 k um)
TRACK_PITCH = 420
STRAP_WIDTH = 200
STRAP_TRACKS = {"VST": 2, "PC": 4, "PC_N": 6}

# Tracks 0 and 9 lie over the rails, where the platform drops its rail via stacks, and 1 and 8 beside them, so an
# input is reached only on the free tracks between the straps and on track 7.
PIN_TRACKS = [3, 5, 7]

# CHANNEL TRACKS OF THE IN-CELL ROUTER (Metal1 trunks)
CHANNEL_TRACKS = [3, 4, 5, 6]
TRUNK_WIDTH = 210                # holds Via1 with V1.c on its sides


def track_y(k):
    return k * TRACK_PITCH


def flipped_track(k):
    return HEIGHT // TRACK_PITCH - k


def strap_y(net):
    return track_y(STRAP_TRACKS[net])


def width_in_sites(span):
    return -(-span // SITE)


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def draw_frame(cell, width, straps=True):
    """Boundary, rails, wells, implants, ties and straps of a row cell of the given width."""
    top = HEIGHT
    box(cell, "prBoundary", 0, 0, width, top)

    # RAILS
    for y in (0, top):
        box(cell, "Metal1", 0, y - RAIL_HALF, width, y + RAIL_HALF)

    # WELLS AND IMPLANTS
    box(cell, "NWell", -NWELL_SIDE, NWELL_BOTTOM, width + NWELL_SIDE, top + NWELL_OVER)
    box(cell, "pSD", -IMPLANT_SIDE, PSD_BOTTOM, width + IMPLANT_SIDE, PSD_TOP)
    box(cell, "pSD", -IMPLANT_SIDE, -TIE_PSD_HALF, width + IMPLANT_SIDE, TIE_PSD_HALF)

    # TIES, one contact a site
    for y in (0, top):
        devices.place(cell, devices.Tie, 0, y, length=width, height=2 * TIE_HALF, pitch=SITE)

    # STRAPS
    if straps:
        for net in STRAP_TRACKS:
            y = strap_y(net)
            box(cell, "Metal3", 0, y - STRAP_WIDTH // 2, width, y + STRAP_WIDTH // 2)


def rail_rects(width):
    return {"VSS": db.Box(0, -RAIL_HALF, width, RAIL_HALF), "VDD": db.Box(0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF)}


def strap_rects(width):
    return {net: db.Box(0, strap_y(net) - STRAP_WIDTH // 2, width, strap_y(net) + STRAP_WIDTH // 2) for net in STRAP_TRACKS}
