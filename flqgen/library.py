from .description import Cell, DescriptionError, Size, frame, ports_in_kit_order

# DEVICE SIZES (nm), from the pre-layout sizing study at ff with 5 ns PC edges
SIZES = {
    "boot": Size(300, 130, "passes the evaluated node to the gate of the pair; narrower lowers the held level on a 5 ns edge"),
    "pair": Size(560, 130, "charges the evaluated node from PC; the widest pmos of the row, and the pair sets the race margin"),
    "isolation": Size(300, 130, "isolation; a wider device lets a racing input through on a 5 ns edge (two fingers raise "
                                "the held low of flq_xor2n_1 at ff from 0.57% to 17.2% of VST)"),
    "pass": Size(300, 130, "writes the held nodes while PC is high"),
    "keeper": Size(300, 300, "pmos keeper from VST, restores the held high node that the nmos writer leaves a threshold "
                             "low; of the lengths swept, 0.30 um gave the lowest counter mix at typ and fast"),
    "keeper_low": Size(300, 300, "nmos keeper to VSS, holds the held low node while PC is low; it shares the poly line "
                                 "of the pmos keeper above it, so it takes the same length"),
    "hold_p": Size(300, 130, "holding inverter pull-up from VST, the least contacted width; against 0.56 um it lowered "
                             "the stage energy at 50 and 100 MHz at every corner"),
    "hold_n": Size(300, 130, "holding inverter pull-down"),
    "tree": Size(300, 130, "pass-gate tree at the nmos row width; two fingers gain under 0.001 points of swing at ss "
                           "and raise the held low at ff with 5 ns edges from 0.57% to 0.69%"),
}

# A P-type gate swaps the frame's types, so each role takes the width of its new type.
SIZES_P = dict(SIZES, **{
    "boot": Size(560, 130, "passes the evaluated node to the gate of the pair, pmos at the row width"),
    "pair": Size(600, 130, "pulls the evaluated node to PC; two 0.30 um fingers, which hold the held output at 98.5% "
                           "of VST on a 5 ns edge at ff where one finger left 78.7%", fingers=2),
    "isolation": Size(560, 130, "isolation, pmos at the row width"),
    "pass": Size(560, 130, "writes the held nodes while PC is low, pmos at the row width"),
    "keeper": Size(300, 130, "nmos keeper to VSS, restores the held low node that the pmos writer leaves a threshold "
                             "high; every longer keeper swept raised the stage energy"),
})


# The retention candidate: N-type gates keep both held nodes, which keeps a stopped counter's state for 10 ms, but
# the nmos keepers of the two-input gates were not written in most mismatch samples at ss and sf, so it stays off
LOW_KEEPERS = False


def sizes_for(kind):
    return SIZES if kind == "N" else SIZES_P


BUFFER_TREE = [("MN1", "eval_n", "PC", "A_N", "isolation"), ("MN2", "eval", "PC", "A", "isolation")]

# COLUMN ORDER: (nmos device, pmos device) a gate column, bars for diffusion breaks
BUFN_COLUMNS = [
    ("MNO1@Y", "MPO1@Y"), "|",
    ("MT2@held_n", None), ("MN1", "MP1@eval_n"), "|",
    ("MB1@boot1", None), "|",
    ("MB2@eval_n", None), "|",
    ("MN2@A", "MP2@PC"), ("MT1", None), "|",
    ("MNO2@VSS", "MPO2@VST"), "|",
    (None, "MK1@held"), (None, "MK2"),
]

BUFP_COLUMNS = [
    ("MNO1@Y", "MPO1@Y"), "|",
    (None, "MT2@held_n"), ("MP1@eval_n", "MN1"), ("MP1", None), "|",
    (None, "MB1@boot1"), "|",
    (None, "MB2@eval_n"), "|",
    ("MP2@eval", None), ("MP2", "MN2@A"), (None, "MT1"), "|",
    ("MNO2@VSS", "MPO2@VST"), "|",
    ("MK1@held", None), ("MK2", None),
]


def buffer(kind, low_keepers=False):
    """A buffer of either type; low_keepers draws the N-type retention candidate with keepers on both held nodes."""
    columns = BUFN_COLUMNS if kind == "N" else BUFP_COLUMNS
    return Cell(
        name=f"flq_buf{kind.lower()}_1",
        kind=kind,
        ports=ports_in_kit_order(["Y", "Y_N"], ["A", "A_N"]),
        devices=frame(kind, sizes_for(kind), BUFFER_TREE, low_keepers),
        columns=with_low_keepers(columns) if low_keepers else columns,
        function={"Y": "A", "Y_N": "!A"},
        inputs=["A", "A_N"],
        outputs=["Y", "Y_N"],
        nearest=["sg13g2_buf_1", "sg13g2_inv_1"],
        sizes=sizes_for(kind),
        riser="MB1",
        through=["PC_N"],
    )


# PASS-GATE TREES (name, drain, gate, source, size), from QAPGXOR2n and QAPGAND2n of the thesis, appendix B
XOR_TREE = [
    ("MN1", "eval_n", "PC", "tree_n", "isolation"),
    ("MN2", "eval", "PC", "tree", "isolation"),
    ("MN3", "tree", "B_N", "A", "tree"),
    ("MN4", "tree", "B", "A_N", "tree"),
    ("MN5", "tree_n", "B", "A", "tree"),
    ("MN6", "tree_n", "B_N", "A_N", "tree"),
]

AND_TREE = [
    ("MN1", "eval_n", "PC", "tree_n", "isolation"),
    ("MN2", "eval", "PC", "tree", "isolation"),
    ("MN3", "tree", "B", "A", "tree"),
    ("MN4", "tree", "B_N", "B", "tree"),
    ("MN5", "tree_n", "B", "A_N", "tree"),
    ("MN6", "tree_n", "B_N", "B_N", "tree"),
]

AND_TREE_REASON = ("With B low the only input at 1 is B_N, so MN6 passes B_N on its own gate, as the thesis's MN16 does. "
                   "The pair charges the high evaluated node from PC, so the threshold drop that MN6 leaves on tree_n "
                   "does not reach the held level.")

XOR2N_COLUMNS = [
    (None, "MK2@held_n"), (None, "MK1"), "|",
    ("MNO1@Y", "MPO1@Y"), ("MNO2", "MPO2"), "|",
    ("MT2", None), "||",
    ("MT1", None), ("MB1", None), "|",
    ("MB2", None), ("MN1", "MP1"), (None, "MP2"),
    ("MN2", None), ("MN4", None), ("MN6", None), ("MN5", None), ("MN3", None),
]

AND2N_COLUMNS = [
    (None, "MK2@held_n"), (None, "MK1"), "|",
    ("MNO1@Y", "MPO1@Y"), ("MNO2", "MPO2"), "|",
    ("MT2", None), "||",
    ("MT1", None), ("MB1", None), "|",
    ("MB2", None), ("MN1", "MP1"), (None, "MP2"),
    ("MN2", None), ("MN3", None), "|",
    ("MN4@B", None), "|",
    ("MN5@A_N", None), ("MN6", None),
]


def with_low_keepers(columns):
    """The column order of the retention candidate: an nmos keeper under each pmos keeper, on the same poly line."""
    stacked = {"MK1@held": ("MKL1@held", "MK1@held"), "MK2@held_n": ("MKL2@held_n", "MK2@held_n"),
               "MK1": ("MKL1", "MK1"), "MK2": ("MKL2", "MK2")}
    return [stacked[column[1]] if isinstance(column, tuple) and column[0] is None and column[1] in stacked else column
            for column in columns]


def gate2(name, tree, columns, function, nearest, reason="", low_keepers=False):
    return Cell(
        name=name,
        kind="N",
        ports=ports_in_kit_order(["Y", "Y_N"], ["A", "A_N", "B", "B_N"]),
        devices=frame("N", SIZES, tree, low_keepers),
        columns=with_low_keepers(columns) if low_keepers else columns,
        function=function,
        inputs=["A", "A_N", "B", "B_N"],
        outputs=["Y", "Y_N"],
        nearest=nearest,
        sizes=SIZES,
        riser="MB1",
        tree_reason=reason,
        through=["PC_N"],
    )


def tap():
    return Cell(name="flq_tap_1", kind="tap", ports=ports_in_kit_order([], []), devices=[], columns=[],
                function={}, inputs=[], outputs=[], nearest=["sg13g2_fill_2"], sites=2)


CELLS = {
    "flq_bufn_1": lambda: buffer("N", LOW_KEEPERS),
    "flq_bufp_1": lambda: buffer("P"),
    "flq_xor2n_1": lambda: gate2("flq_xor2n_1", XOR_TREE, XOR2N_COLUMNS, {"Y": "A ^ B", "Y_N": "!(A ^ B)"}, ["sg13g2_xor2_1"],
                                 low_keepers=LOW_KEEPERS),
    "flq_and2n_1": lambda: gate2("flq_and2n_1", AND_TREE, AND2N_COLUMNS, {"Y": "A & B", "Y_N": "!(A & B)"},
                                 ["sg13g2_and2_1", "sg13g2_nand2_1"], AND_TREE_REASON, LOW_KEEPERS),
    "flq_tap_1": tap,
}


# CELLS AND BLOCKS NOT BUILT YET, with the rules they must take on
PLANNED = {
    "flq_xor2p_1": "Y = A ^ B, P-type",
    "flq_cntbit_1": "carry-save counter bit; its internal N-P loop must hold at 50 MHz with 5 ns PC edges at every corner",
    "flq_fan_1": "full adder, N-type",
    "flq_pgn_1": "P = A ^ B, G = A & B, N-type",
    "flq_copn_1": "carry operator G = G1 + P1 G0, P = P1 P0, N-type",
    "flq_copp_1": "carry operator, P-type",
    "flq_pcdrv_1": "1N1P power-clock driver switches",
    "flq_nand2t_1": "three-transistor NAND with stated output levels",
    "flq_nor2t_1": "three-transistor NOR with stated output levels",
    "flq_pff_1": "pulse-triggered capture flip-flop; as the read-out register it captures bit k exactly k cycles after bit 0",
    "flq_demo": "sign-off block with every row cell, flipped rows and kit cells",
    "flq_counter8": "hit counter; two flq_bufp_1 and flq_bufn_1 sampling pairs stand ahead of the branch to the edge detector",
    "kit_counter8": "clock-gated sg13g2_stdcell counter with the same synchroniser depth and edge detector",
    "kit_ripple8": "ripple counter of sg13g2_dfrbp_1, bit 0 clocked by the hit, the sparse-hit reference",
    "flq_ksa8": "8-bit Kogge-Stone adder",
}


def cell(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise DescriptionError(f"unknown cell {name}; the library holds {', '.join(CELLS)}") from None


def names():
    return list(CELLS)
