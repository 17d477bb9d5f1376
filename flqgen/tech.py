import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001  # um per database unit

# LAYERS (GDS number, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "prBoundary": (189, 4),
}

# RULES (nm), named as in the SG13G2 layout rules
RULES = {
    "NW.b1": 1800,
    "NW.c": 310,
    "NW.d": 310,
    "Act.a": 150,
    "Act.b": 210,
    "Act.c": 230,
    "Gat.a": 130,
    "Gat.b": 180,
    "Gat.c": 180,
    "Gat.d": 70,
    "pSD.c": 180,
    "pSD.i": 300,
    "pSD.j": 300,
    "Cnt.a": 160,
    "Cnt.b": 180,
    "Cnt.c": 70,
    "Cnt.d": 70,
    "Cnt.e": 140,
    "Cnt.f": 110,
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,
    "M1.d": 90000,  # nm2
    "V1.a": 190,
    "V1.b": 220,
    "V1.c": 10,
    "V1.c1": 50,
    "Mn.a": 200,
    "Mn.b": 210,
    "Mn.c": 5,
    "Mn.c1": 50,
    "Mn.d": 144000,  # nm2
    "Vn.a": 190,
    "Vn.b": 220,
    "Vn.c": 5,
    "Vn.c1": 50,
}

# DEVICE MODELS
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIN_L = RULES["Gat.a"]

# The kit accepts 0.15 um (Act.a), but a source or drain contact needs Cnt.c of diffusion on both sides.
MIN_W = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype))
