# Cell template

Every flqgen row cell is 3.78 um high and a whole number of 0.48 um sites wide, with its boundary on prBoundary (189/4). The edges copy those of sg13g2_stdcell, as read from the kit's GDS, so that our cells abut kit cells in any order and flip. Of the kit's 84 cells with an N-well, 72 start it at y = 1.75 um with pSD from 1.76 um, and the template takes that convention. tests/test_template.py compares the frame with sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_1. All figures below are in um from the cell origin, and flqgen/template.py holds them once.

## Frame

| layer | shape | extent |
|---|---|---|
| Metal1 | VSS rail, VDD rail | 0.44 wide, centred on y = 0 and y = 3.78, whole width |
| Activ | substrate tie under VSS, N-well tie under VDD | 0.30 high, centred on the rails, whole width |
| Cont | tie contacts | one a site, at the site centre |
| pSD | over the substrate tie | y = -0.18 to 0.18, 0.07 past each side |
| pSD | over the pmos half | y = 1.76 to 3.60, 0.07 past each side |
| NWell | pmos half | y = 1.75 to 4.17, 0.24 past each side |

## Straps

VST, PC and PC_N run as Metal3 straps across the whole cell, centred on the Metal3 tracks of the technology LEF (y = 0.42 k, offset 0). Each strap is 0.20 um wide, the Metal3 minimum, so that a router wire on the neighbouring track keeps the 0.21 um spacing.

| net | track k | y | track after a flip |
|---|---|---|---|
| VST | 2 | 0.84 | 7 (y = 2.94) |
| PC | 4 | 1.68 | 5 (y = 2.10) |
| PC_N | 6 | 2.52 | 3 (y = 1.26) |

A flipped row carries its straps on tracks 7, 5 and 3, which no unflipped strap uses, so one set of Metal3 stripes a net and flip side can be laid over them. The other Metal3 tracks stay free for routing above the cell.

flq_tap_1 is two sites wide. A one-site tap would leave strap pieces of 0.096 um2 between kit cells, under the Metal3 area rule (M3.d, 0.144 um2). A one-site gap in a QAPG row is filled with a kit fill cell, and the strap is broken there.

## Device rows

| row | diffusion | contacts | gate length |
|---|---|---|---|
| nmos | bottom at y = 0.48 (pSD.j from the substrate tie's pSD) | one column at every source and drain | 0.13, or the keeper's length |
| pmos | top at y = 3.30 (pSD.i inside the pmos pSD) | one column at every source and drain | 0.13, or the keeper's length |

A row is as wide as its widest finger. The nmos row is 0.30 um wide, which is also the narrowest device the description accepts (Cnt.a + 2 Cnt.c, a source or drain contact with its enclosure on both sides). The kit's own least diffusion width (Act.a, 0.15 um) holds no contact, so the description refuses anything under 0.30 um. The pmos row is 0.56 um wide, the widest that keeps a gate contact on channel track 6 at Cnt.e (0.14 um) from the pmos diffusion. A wider device is drawn as fingers of the row width (MP1 and MP2 of flq_bufp_1 are two 0.30 um fingers each). A narrower device is centred on the row's contact line, so its contacts meet the same channel terminals (the holding pull-ups MPO1 and MPO2 are 0.30 um in the 0.56 um pmos row). A shared diffusion holds devices of one width only, and the generator refuses an order that would join two widths. Neighbouring devices share a diffusion where the order of the description lets them meet on a common net, and a contact column sits every 0.51 um along a shared diffusion.

The keepers of the half latch are weakened by their length, not their width, because a 0.30 um device is the narrowest that holds a contact. A gate longer than 0.13 um widens its column to Cnt.a + 2 Cnt.f + L (0.68 um for the 0.30 um keepers), and both devices of a column share one poly line, so the generator refuses a column whose two devices differ in length. A length must be a multiple of 10 nm, so that both gate edges stay on the 5 nm grid. Stacks of different lengths that meet on a source or drain share its contact column.

The PC gates of one row are joined by a poly bar just outside the diffusion (above the nmos row in an N-type cell, below the pmos row in a P-type cell), and a riser device carries the bar into the channel. Adding a cell below says which gates the bar joins.

## Routing

The in-cell router (flqgen/route.py) connects the devices through a channel between the two rows.

| layer | use |
|---|---|
| GatPoly | gates, the PC bar, a 0.30 um pad under each gate contact |
| Metal1 | pads over the contacts, trunks in the channel, drops of VSS and VDD to the rails, signal pins |
| Metal2 | a vertical branch from each source or drain to its trunk, the columns of Y and Y_N, the input columns, and drops to the straps |
| Via2 | from a drop or a trunk stack to the Metal3 strap of its net |

| channel track | y | also |
|---|---|---|
| 3 | 1.26 | |
| 4 | 1.68 | under the PC strap |
| 5 | 2.10 | |
| 6 | 2.52 | under the PC_N strap |

Trunks are 0.21 um wide, so that Via1 has its 0.01 um enclosure on both sides. A net takes one track. A gate contact sits on its trunk, and a source or drain reaches its trunk through a Metal2 branch. The router finds the tracks by search, with three orders kept: where a pmos and an nmos source or drain share a column, the upper net's trunk lies above the lower one's; two gate pieces of one column lie two tracks apart; a gate beside the PC bar keeps 0.18 um from it. Each source or drain of PC, PC_N or VST drops on Metal2 straight to its strap, and a trunk of PC or PC_N meets its strap through a Via1 and Via2 stack where Metal2 is free.

Y and Y_N are the two Metal1 pads of the holding inverter's drains, joined by a Metal2 column that the LEF pin includes. An input is either its own trunk or the pad of its one source or drain, as Adding a cell below states.

### Input columns

The block router reaches an input from a free Metal3 track through a Via2, so every input must hold a Via2 landing on track 3, 5 or 7. Tracks 0 and 9 lie over the rails, where the platform drops its rail via stacks, and tracks 1 and 8 lie beside those stacks, so they are not counted. An input whose pin lies under a strap holds no such landing. In a routing probe the router could leave such an input only across the VSS rail, and under the rail via stacks it shorted the input to VSS. Such an input therefore carries a Metal2 column, which the in-cell router adds after the trunks and strap stacks:

- a Via1 on the pin (at the pad centre of a pad input, on the trunk of a trunk input),
- a 0.20 um Metal2 body to the nearest of tracks 3, 5 and 7,
- a 0.29 x 0.20 um Metal2 pad at each end, which encloses the Via1 below and the block router's Via2 above by 0.05 um on the sides (Mn.c1, Vn.c1) and 0.005 um above and below (Mn.c, Vn.c).

A pad input takes its column at its own contact column. A trunk input takes it where Metal2 is free along the trunk, nearest the trunk's middle. Every column keeps Mn.b (0.21 um) from all other Metal2, and the generator refuses a cell in which no column fits. The column joins the pin through its Via1, so the LEF pin includes it. The cells keep their widths.

| cell | input | pin under | column x | column y | track reached |
|---|---|---|---|---|---|
| flq_bufn_1 | A | VST | 4.89 | 0.53 to 1.36 | 3 |
| flq_bufn_1 | A_N | VST | 2.34 | 0.53 to 1.36 | 3 |
| flq_xor2n_1 | A | VST | 10.33 | 0.53 to 1.36 | 3 |
| flq_xor2n_1 | A_N | VST | 9.31 | 0.53 to 1.36 | 3 |
| flq_xor2n_1 | B_N | PC_N (trunk on track 6) | 10.075 | 2.42 to 3.04 | 7 |
| flq_and2n_1 | A | VST | 9.31 | 0.53 to 1.36 | 3 |
| flq_and2n_1 | A_N | VST | 10.84 | 0.53 to 1.36 | 3 |

The other inputs need no column. The pads of A and A_N of flq_bufp_1 lie in the pmos row under track 7, where a stacked Via1 and Via2 lands on the Metal1. B of flq_xor2n_1 and flq_and2n_1 has its trunk on track 5. B_N of flq_and2n_1 has its trunk under PC_N, but the Metal2 branch from the source of MN6 (x = 11.86) already belongs to the pin and crosses tracks 3 and 5 with room for a Via2, so it serves as its column. tests/test_input_columns.py checks every input of every cell for a landing on the generated layout.

## Antenna areas

Each signal and clock pin states in the LEF the device area that its net reaches inside the cell, in the kit's form and order, on the metal of the pin's label (Metal1 for signal pins, Metal3 for PC and PC_N). The areas are traced from the drawn layout through Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2 and Metal3, not taken from the description, and are written in um2 to four decimals.

- ANTENNAGATEAREA, with ANTENNAMODEL OXIDE1, is the GatPoly over Activ on the pin's net. It is written on every input that reaches a gate.
- ANTENNADIFFAREA is the Activ outside GatPoly on the pin's net. It is written on every output and on every input that reaches a source or drain through the pass-gate tree. A diffusion shared by two devices is one piece between their gates and counts once, whole, on its own net. The ties under the rails lie on VDD and VSS, which carry no antenna areas.

An input that reaches diffusion only (A and A_N of every core cell) has no ANTENNAGATEAREA, as the A pin of sg13g2_antennanp has none, rather than a gate area of 0. The generator refuses an input that reaches neither a gate nor a diffusion, an output that reaches no diffusion, a pin whose metal lies on two nets, and a layout that lacks a layer of the stack up to its highest pin metal. flq_tap_1 has no devices, so its straps carry no antenna areas. tests/test_lef_antenna.py compares every figure with KLayout's MOS4 device extraction, which gives each device half of a shared diffusion, so its sums by net count a shared piece once as well.

## Adding a cell

A cell is described in flqgen/library.py: its ports in the kit's order, its devices (the frame of flqgen/description.py around a pass-gate tree), its function stated apart from the devices, its nearest kit cells, and a column order. The column order fixes the layout, and flqgen/qapg.py places and routes the cell from it.

The column order is a list read from left to right:

- A column is a pair (nmos device, pmos device), which share one gate x. None leaves a row empty in that column, which also ends that row's diffusion there.
- A string of bars is a diffusion break, one gate pitch a bar ("|" or "||").
- Neighbouring devices of a row share a diffusion, so they must meet on a common net. The generator turns each device to make them meet and refuses an order in which they can't.
- "@net" on the first device of a shared diffusion names the net on its left side (for example "MNO1@Y"), where the orientation would otherwise be guessed. The generator refuses it on any other device of the diffusion.
- A device with fingers is listed once a finger (MP1 twice in flq_bufp_1).

The riser is one PC gate of the bar row (nmos in an N-type cell, pmos in a P-type cell) with no device in the other row of its column. It carries the poly bar up to the PC trunk. The bar joins only the unbroken run of PC gates around the riser in that row, which a gate on another net ends and a diffusion break does not. A PC gate outside that run takes a gate contact of its own on the PC trunk.

An input gets a Metal1 trunk in the channel when it is a gate only (B and B_N of flq_xor2n_1), or when it reaches more than one source or drain, and the trunk is its pin. Neighbouring devices of a shared diffusion meet on one source or drain, which counts once. An input at exactly one source or drain has no trunk, and its pin is that terminal's pad, stretched towards the channel. A net with no gate at exactly two sources or drains, one above the other in one column, is joined by a Metal2 column instead (Y and Y_N).

The column orders of flq_xor2n_1 and flq_and2n_1 were found by a simulated-annealing search over column orders, which swaps, moves and reverses columns, inserts and removes empty ones, and keeps the narrowest order that the in-cell router completes. The search script is not part of the project, because its only product is the column order that the description records. flq_xor2n_1 routed in 20 sites with its four tree devices in one diffusion (tree, A_N, tree_n, A, tree) beside MN2. The AND tree has no such ring, and no order under 22 sites was found. The half latch put its two pmos keepers, which share their VST contact, in a diffusion of their own at the left end of both cells, which made them 24 and 26 sites wide. The search was not run again.
