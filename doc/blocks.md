# Routed blocks

## flq_first

flq_first is the routed block of the first release. It places every first-release cell several times among sg13g2_stdcell cells, in flipped and unflipped rows, and OpenROAD routes it from a structural netlist with our own Tcl flow. `signoff run signoff/first.toml` takes it as [routed] and runs the kit's DRC and LVS on its GDS.

The netlist (blocks/flq_first/flq_first.v) holds four lanes of dual-rail chains. In each lane a kit buffer and a kit inverter turn the input d[i] into a rail pair, which passes a P stage, an N stage and a P stage, then flq_xor2n_1 with the pair of the next lane as B, a P stage, flq_and2n_1 with the pair of the lane before as B, and a last P stage. A kit buffer drives q[i] from Y, and sg13g2_xor2_1 compares the two rails on valid[i]. Each lane also holds one flq_tap_1.

| cell | instances |
|---|---|
| flq_bufp_1 | 16 |
| flq_bufn_1 | 4 |
| flq_xor2n_1 | 4 |
| flq_and2n_1 | 4 |
| flq_tap_1 | 4 in the netlist, 113 more as filler |
| sg13g2_buf_1 | 8 |
| sg13g2_inv_1 | 4 |
| sg13g2_xor2_1 | 4 |
| sg13g2_fill_1 | 22, as filler |

| port | direction | use |
|---|---|---|
| d[3:0] | input | data, one lane a bit |
| q[3:0] | output | Y of the last P stage of each lane |
| valid[3:0] | output | high while the last stage holds a legal rail pair |
| PC, PC_N | input | power clock and its complement, pins on the Metal4 stripes |
| VST | inout | static supply of the holding inverters, pins on the Metal4 stripes |
| VDD, VSS | inout | pins on the TopMetal1 and TopMetal2 grid |

## Flow

The flow is one OpenROAD script a step in blocks/flow. Each step reads the database that the step before wrote, and the block's own values come from blocks/flq_first/config.tcl. `make flq_first` runs the steps into build/blocks/flq_first, and `make` runs it before the sign-off of the first release. Nothing routed is committed.

| step | does |
|---|---|
| 1_floorplan.tcl | reads the technology LEF, the kit's cell LEF and our LEFs, the kit's typical Liberty and the netlist, sizes die and core, makes the routing tracks |
| 2_pdn.tcl | the VDD and VSS grid, then in a second pass the stripes of VST, PC and PC_N |
| 3_place.tcl | fixes the netlist's taps, global placement at the floorplan's density, pin placement, detailed placement, fill |
| place_report.py | fails if either global placement ran at another target density than the flow's, or raised it (GPL-0302), reading the log |
| 4_route.tcl | global and detailed routing, antenna check |
| route_report.py | fails unless the last detailed-route iteration left no violation and check_antennas found none, reading the log and the violation report |
| 5_output.tcl | writes the odb, the DEF and the routed netlist, and prints the block's size and utilisation |
| gds.py | reads the DEF with the LEFs in KLayout and replaces every cell by the one in its GDS (the kit's sg13g2_stdcell.gds and build/gds) |

The first step stops with a message naming the file when a LEF of the configuration is missing, and with one naming the cells when a cell of the netlist has no LEF. Linking would otherwise turn an unknown cell into a black box. OpenROAD warns that our cells have no Liberty (ORD-2011) and goes on, because placement and routing need only the LEFs. The second step warns that each of its passes creates no shapes for the nets of the other (PDN-0213).

The third step stops with a message giving both areas when the cells that global placement moves do not fit in the core that the fixed taps leave free.

## Settings

| setting | value | reason |
|---|---|---|
| core | 82 sites by 12 rows (39.36 x 45.36 um) | the TopMetal1 and TopMetal2 stripe pairs need 30.9 um of core in each direction (13.6 um offset and 17.3 um of stripes and spacing), and pdngen refused a core of 8 rows and one of 60 sites (PDN-0185). The half latch widened every QAPG cell by 3 or 4 sites, so the core went from 71 to 82 sites to keep the utilisation near 71%. The 12 rows and the netlist are unchanged, and the width alone sets the utilisation |
| core origin | 39 sites and 5 rows from the die origin (18.72, 18.90 um) | the Metal3 tracks, at offset 0 from the die origin, fall on the straps of every row |
| Metal3 tracks | pitch 0.42 um, offset 0 | the technology LEF's pitch, on which the straps and the free tracks between them lie in every row. At the platform's 0.48 um most of those free tracks are off the grid. A probe gave Metal2 spacing errors at the Y and Y_N pins with 0.48 um tracks, but flq_first with its input columns also routed clean on them (112, 90, 64 and 0 violations) |
| other tracks | the platform's | |
| VDD and VSS | the platform's grid: Metal1 rails, TopMetal1 and TopMetal2 stripes of 2.2 um at 75.6 um pitch, ring of 5 um on TopMetal1 and TopMetal2, trimmed | the VSS stripes lie 15.12 um from the VDD stripes, where the platform has 37.8 um, because pdngen divides the pitch among the five nets of the domain. Untrimmed, the VDD rails run on past the VDD ring to the outer edge of the VSS ring |
| Metal3 stripes | 0.20 um, pitch 7.56 um, two sets a net: VST at 0.84 and 6.72 um, PC at 1.68 and 5.88 um, PC_N at 2.52 and 5.04 um from the core edge, the whole core width (a second pdngen pass with -skip_trim) | pdngen lays them exactly over the straps of unflipped and flipped rows. It refuses Metal4 stripes over the cells' Metal3 pins alone (PDN-0112). Strap stripes below gives why they are not trimmed |
| Metal4 stripes | 0.40 um, spacing 0.40 um, VST, PC and PC_N at 1.0, 1.8 and 2.6 um from the core edge, pitch 7.56 um, the core height, with Metal3 to Metal4 vias | at 6.72 um pitch a probe lost 11 rail via stacks under the TopMetal1 columns without a message |
| netlist taps | fixed before global placement. Tap i (from 0) of n goes to row pair (2i + 1) p / 2n of the p pairs, to the pair's lower row for even i and its upper row for odd i, and to site (2i + 1) s / 2n - 1 of the s sites, both rounded down | they connect to PC and PC_N alone, so global placement has nothing to pull on. In flq_first as committed before this change it put the four taps in three rows of two row pairs, near the middle of the core |
| fill | flq_tap_1, then sg13g2_fill_1 | the straps stay unbroken, and no 2-site gap is left empty between wells (NW.b). The kit's decap cells are left out |
| routing layers | Metal2 to Metal5 | the platform's |
| detailed-route iterations | at most 20 | the block converged in 4 |
| placement density | the area of the movable cells over the core area that the fixed taps leave, rounded up to a hundredth (0.71) | global placement raises a lower target density itself (GPL-0302) and then packs the cells tighter than the flow asked. At 0.65 on this core it ran at 0.69 |

### Strap stripes

pdngen trims a stripe to its last via by default. On Metal3 that ends each stripe at the outer edge of its first and last Metal4 column, which is off the site grid for most nets. In flq_first as committed before this change (84 sites), the PC stripes ran from 1.60 to 39.80 um and the PC_N stripes from 2.40 to 33.04 um of the core. A PC stripe thus started 0.16 um past a site edge and ended 0.04 um short of one, and a PC_N stripe ended 0.08 um short of one. A cell strap of the same net that ends or starts on that site edge, with a kit cell under the stripe's end, leaves a gap under the 0.21 um of M3.b. The router does not report it, because both shapes belong to one net, and only the kit's DRC finds it.

The stripes therefore run the whole core width, and every strap lies wholly under the stripe of its net and flip, in any placement. pdngen can skip trimming only for a whole pass, and untrimmed the VDD rails grow past their ring, so the VDD and VSS grid is made in a first, trimmed pass, and the VST, PC and PC_N stripes in a second pass with -skip_trim. The VDD and VSS shapes of the two passes equal those of one trimmed pass, shape for shape.

### Input columns

Every input that lies under a strap carries a Metal2 column to a free Metal3 track (doc/cell_template.md, Input columns). Without them a probe shorted the A inputs of flq_bufn_1 to VSS under the rail via stacks, and this block left one Metal2 short of s0_n[0] to VSS at the A_N pin of an flq_bufn_1. The LEFs also list the cells' Via1 and Via2 cuts, because the router otherwise dropped a Via1 half over a cut of the B pin of flq_and2n_1 and left a V1.a error.

## Results

Measured with `make flq_first THREADS=4` and `signoff run signoff/first.toml`, on the tree of the half-latch landing with its cells, on an 8-core machine shared with other jobs. The frame before it (71 sites, the cells with PC_N transmission gates) gave 70.9%, 113 flq_tap_1 and 22 sg13g2_fill_1, and 65, 27, 40 and 0 violations.

| figure | value |
|---|---|
| die | 76.80 x 83.16 um |
| core | 39.36 x 45.36 um, 1785.37 um2 |
| cells (without filler) | 48, 1262.82 um2 |
| utilisation | 70.7 % |
| placement density | 0.71 (1248.31 um2 of movable cells in the 1770.85 um2 that the four taps leave) |
| filler | 135 flq_tap_1, 18 sg13g2_fill_1 |
| QAPG cells in unflipped / flipped rows | 13 / 15 |
| netlist taps | rows 0, 5, 6 and 11, one in each of row pairs 0, 2, 3 and 5 |
| detailed-route violations after each iteration | 52, 9, 21, 0 |
| antenna violations (check_antennas) | 0 nets, 0 pins |
| routed check of signoff/first.toml | PASS: 504 devices match in LVS, no DRC violation |

The utilisation, counted from the cell sizes: 16 x 38.102 + 4 x 34.474 + 4 x 43.546 + 4 x 47.174 + 4 x 3.629 um2 of QAPG cells and 8 x 7.258 + 4 x 5.443 + 4 x 14.515 um2 of kit cells make 1262.82 um2, which is 70.7 % of 39.36 x 45.36 um. tests/test_blocks.py counts the same from the netlist and the LEF sizes.

With the frame before the half latch and 71 sites, the same block with the stripes trimmed (one pdngen pass) also routed clean (67, 27, 40 and 0 violations) and also passed the routed check (504 devices, no DRC violation). In its placement every trimmed stripe end lay on a strap of its net or had none within 0.64 um, so it did not show the fault. That run was not repeated at 82 sites.

| step | wall (s), 8 threads | CPU (s), 8 threads | wall (s), 2 threads | CPU (s), 2 threads |
|---|---|---|---|---|
| 1_floorplan | 0.6 | 0.5 | 0.5 | 0.5 |
| 2_pdn | 0.3 | 0.3 | 0.3 | 0.3 |
| 3_place | 0.3 | 0.3 | 0.3 | 0.3 |
| 4_route | 22.6 | 110.0 | 51.1 | 93.4 |
| 5_output | 0.3 | 0.3 | 0.3 | 0.3 |
| gds | 0.5 | 0.5 | 0.7 | 0.7 |

CPU is user and system time together, from build/blocks/flq_first/times.txt. The 8-thread column comes from `make flq_first THREADS=8` in a clean clone of commit fc23399 on an idle 8-core machine, and the 2-thread column from the CI run of the same commit held to two cores with taskset. Both wrote the same DEF (md5 7b5a4d72...), as did the CI run on 8 cores and the run with 4 threads that the results above come from.
