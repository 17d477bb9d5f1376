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
| flq_tap_1 | 4 in the netlist, 191 more as filler |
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
| 2_pdn.tcl | the VDD and VSS grid, and the stripes of VST, PC and PC_N |
| 3_place.tcl | global placement, pin placement, detailed placement, fill |
| 4_route.tcl | global and detailed routing, antenna check |
| route_report.py | fails unless the last detailed-route iteration left no violation and check_antennas found none, reading the log and the violation report |
| 5_output.tcl | writes the odb, the DEF and the routed netlist, and prints the block's size and utilisation |
| gds.py | reads the DEF with the LEFs in KLayout and replaces every cell by the one in its GDS (the kit's sg13g2_stdcell.gds and build/gds) |

The first step stops with a message naming the file when a LEF of the configuration is missing, and with one naming the cells when a cell of the netlist has no LEF. Linking would otherwise turn an unknown cell into a black box. OpenROAD warns that our cells have no Liberty (ORD-2011) and goes on, because placement and routing need only the LEFs.

## Settings

| setting | value | reason |
|---|---|---|
| core | 84 sites by 12 rows (40.32 x 45.36 um) | the platform's TopMetal2 stripe starts 13.6 um into the core and needs more height than eight rows |
| core origin | 39 sites and 5 rows from the die origin (18.72, 18.90 um) | the Metal3 tracks, at offset 0 from the die origin, fall on the straps of every row |
| Metal3 tracks | pitch 0.42 um, offset 0 | the technology LEF's pitch, on which the straps and the free tracks between them lie in every row. At the platform's 0.48 um most of those free tracks are off the grid. A probe gave Metal2 spacing errors at the Y and Y_N pins with 0.48 um tracks, but flq_first with its input columns also routed clean on them (112, 90, 64 and 0 violations) |
| other tracks | the platform's | |
| VDD and VSS | the platform's grid: Metal1 rails, TopMetal1 and TopMetal2 stripes at 75.6 um pitch, ring of 5 um on TopMetal1 and TopMetal2 | |
| Metal3 stripes | 0.20 um, pitch 7.56 um, two sets a net: VST at 0.84 and 6.72 um, PC at 1.68 and 5.88 um, PC_N at 2.52 and 5.04 um from the core edge | pdngen lays them exactly over the straps of unflipped and flipped rows. It refuses Metal4 stripes over the cells' Metal3 pins alone (PDN-0112) |
| Metal4 stripes | 0.40 um, spacing 0.40 um, VST, PC and PC_N at 1.0, 1.8 and 2.6 um from the core edge, pitch 7.56 um, with Metal3 to Metal4 vias | at 6.72 um pitch a probe lost 11 rail via stacks under the TopMetal1 columns without a message |
| fill | flq_tap_1, then sg13g2_fill_1 | the straps stay unbroken, and no 2-site gap is left empty between wells (NW.b). The kit's decap cells are left out |
| routing layers | Metal2 to Metal5 | the platform's |
| detailed-route iterations | at most 20 | the block converged in 4 |
| placement density | 0.65 | |

Every input that lies under a strap carries a Metal2 column to a free Metal3 track (doc/cell_template.md, Input columns). Without them a probe shorted the A inputs of flq_bufn_1 to VSS under the rail via stacks, and this block left one Metal2 short of s0_n[0] to VSS at the A_N pin of an flq_bufn_1. The LEFs also list the cells' Via1 and Via2 cuts, because the router otherwise dropped a Via1 half over a cut of the B pin of flq_and2n_1 and left a V1.a error.

## Results

Measured with `make` (THREADS = 8) on an 8-core machine on 2026-12-19, on the tree of this landing. The steps run again with THREADS = 2 wrote the same DEF.

| figure | value |
|---|---|
| die | 77.76 x 83.16 um |
| core | 40.32 x 45.36 um, 1828.92 um2 |
| cells (without filler) | 48, 1095.90 um2 |
| utilisation | 59.9 % |
| filler | 191 flq_tap_1, 22 sg13g2_fill_1 |
| QAPG cells in unflipped / flipped rows | 14 / 14 |
| detailed-route violations after each iteration | 93, 28, 38, 0 |
| antenna violations (check_antennas) | 0 nets, 0 pins |
| routed check of signoff/first.toml | PASS: 504 devices match in LVS, no DRC violation |

The utilisation, counted from the cell sizes: 16 x 32.659 + 4 x 29.030 + 4 x 36.288 + 4 x 39.917 + 4 x 3.629 um2 of QAPG cells and 8 x 7.258 + 4 x 5.443 + 4 x 14.515 um2 of kit cells make 1095.90 um2, which is 59.9 % of 40.32 x 45.36 um. tests/test_blocks.py counts the same from the netlist and the LEF sizes.

| step | wall (s), 8 threads | CPU (s), 8 threads | wall (s), 2 threads | CPU (s), 2 threads |
|---|---|---|---|---|
| 1_floorplan | 0.5 | 0.5 | 0.6 | 0.5 |
| 2_pdn | 0.3 | 0.2 | 0.2 | 0.2 |
| 3_place | 0.3 | 0.3 | 0.3 | 0.3 |
| 4_route | 21.0 | 100.3 | 64.0 | 116.4 |
| 5_output | 0.3 | 0.3 | 0.3 | 0.2 |
| gds | 0.6 | 0.5 | | |

CPU is user and system time together, from build/blocks/flq_first/times.txt.
