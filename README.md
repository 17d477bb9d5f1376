# flqgen

flqgen is a standard-cell library for IHP SG13G2 in the single-power-clock quasi-adiabatic pass-gate (QAPG) family. It is meant for detector read-out teams who want low-energy hit counters in the pixel periphery. Every QAPG cell is a level-sensitive latch on the power clock PC: an N-type cell is transparent while PC is high, a P-type cell while PC is low, and data flows N to P to N.

Each cell is generated from its description by the Python package `flqgen`, which draws the layout with its own klayout.db PCells and writes the schematic, the LEF abstract and the Verilog model. The cells sit in 3.78 um rows of 0.48 um sites and abut sg13g2_stdcell cells. PC, its complement PC_N and the static supply VST of the holding inverters run as Metal3 straps across every cell. The held nodes are half latches, written by the device on PC and restored by a keeper pair, so no device takes PC_N, which only runs through on its strap until it leaves the library. doc/cell_template.md gives the row template.

## Cells

| cell | function | width (sites) | area (um2) | nearest kit cells, area (um2) |
|---|---|---|---|---|
| flq_bufn_1 | buffer/inverter, N-type: Y = A, Y_N = !A | 19 | 34.47 | sg13g2_buf_1 7.26, sg13g2_inv_1 5.44 |
| flq_bufp_1 | buffer/inverter, P-type | 21 | 38.10 | sg13g2_buf_1 7.26, sg13g2_inv_1 5.44 |
| flq_xor2n_1 | Y = A ^ B, Y_N = !(A ^ B), N-type | 24 | 43.55 | sg13g2_xor2_1 14.52 |
| flq_and2n_1 | Y = A & B, Y_N = !(A & B), N-type | 26 | 47.17 | sg13g2_and2_1 9.07, sg13g2_nand2_1 7.26 |
| flq_tap_1 | rails, ties and the three straps, to fill gaps in QAPG rows | 2 | 3.63 | sg13g2_fill_2 3.63 |

A cell's area is the SIZE of its LEF, and a kit cell's area is the SIZE of its MACRO in the kit's sg13g2_stdcell.lef. A QAPG cell is a latch stage as well as a gate, and the kit areas beside it are those of the gate alone. tests/test_readme.py compares the table with both LEFs.

The cells, rows and faults of the specification that are not built yet are listed in signoff/pending.

## Blocks

flq_first places every first-release cell several times among sg13g2_stdcell cells in twelve flipped and unflipped rows, and OpenROAD routes it with the project's own Tcl flow (blocks/flow). Its GDS, merged with the cells' own GDS, is the routed block of signoff/first.toml. doc/blocks.md gives the flow, its settings and the block's figures.

## Documents

| document | contents |
|---|---|
| doc/cell_template.md | the row template, straps, device rows, in-cell routing and how a cell is added |
| doc/blocks.md | the routed block flq_first, the OpenROAD flow and its settings |
| doc/design_review.rst | the project's review table, with what covers each finding |
| doc/studies/prelayout_sizing.md | pre-layout sizing of the buffers and the two-input gates, and the race at the longest PC edge |
| doc/studies/stage_energy.md | energy of one stage by source and quarter against the kit latch stage, the holding-stage candidates and the keeper sweep, and the held-node levels |
| doc/studies/retention.md | how long a ring of two N-P pairs keeps its state with PC stopped low or high, and its VST current meanwhile |

## Views

| view | file | contents |
|---|---|---|
| layout | build/gds/CELL.gds | drawn by the generator, never committed |
| schematic | cdl/CELL.cdl | CDL with M devices, the schematic that LVS reads |
| netlist | spice/CELL.spice | the same circuit with X devices, for ngspice, which reads the kit's sg13_lv_nmos and sg13_lv_pmos as subcircuits |
| abstract | lef/CELL.lef | size, pins and obstructions for placement and routing |
| model | verilog/CELL.v | a latch model on PC, and for flq_tap_1 its two clock inputs and no logic |

Both netlists give the ports in the kit's order: outputs, data inputs, PC, PC_N, VST, VDD, VSS (for flq_bufn_1: Y Y_N A A_N PC PC_N VST VDD VSS). Every committed view is generated, says so in its first line, and is compared with the rebuilt one by `signoff run`.

## Commands

| command | does |
|---|---|
| `make` | builds every cell and view into build/, extracts them, routes flq_first and runs `signoff run` on signoff/first.toml, signoff/second.toml and signoff/blocks.toml in that order |
| `make flq_first` | places and routes flq_first into build/blocks/flq_first and streams out its GDS |
| `make test` | runs the unit tests (pytest) |
| `make views` | copies the views just built over the committed ones in cdl/, spice/, lef/ and verilog/ |
| `make lock` | copies the locked limits files into signoff/ |
| `make study-chain` | runs the P-N buffer chain of signoff/studies/chain_ff.toml in 50 mismatch samples at fast_1p32V_m40C (`CHAIN_CORNER`, `CHAIN_SAMPLES` and `STUDY_CORES` change the corner, the count and the runs side by side) and lists the failing seeds; neither `make` nor CI runs it |
| `make study-keeper-write` | runs the keeper write bench of signoff/studies/keeper_write.toml in 50 mismatch samples at ff, ss and the skewed corners sf and fs at both ends of supply, and lists each cell's yield and failing seeds; neither `make` nor CI runs it |
| `make study-retention` | runs the retention study of signoff/studies/retention.toml at every corner and prints its table; neither `make` nor CI runs it |

`make` starts a configuration only after the one before ended in SIGNOFF PASS or SIGNOFF OPEN, and stops on any other verdict.

To place the device PCells (MosStack, Tie) or a whole cell (QapgCell) in the KLayout editor, start KLayout with `klayout -rm klayout/flqgen_library.py`. The script calls flqgen/editor_library.py, which registers them as the library flqgen.

The build needs Python 3.11 or newer with the `klayout` module, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, OpenROAD (`openroad`), the layer map of the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME/platforms`, and `signoff`. `.ci/run` installs the rest and runs `make test` and `make`.

## Sign-off

The project needs the sign-off command `signoff`, which judges the layouts against the kit's DRC and LVS, the LEF abstracts, abutment with kit cells, the logic on the extracted netlists and the rows of the specification. It runs three configurations, each with its own locked limits file.

| configuration | contents | limits |
|---|---|---|
| signoff/first.toml | the first release: flq_bufn_1, flq_bufp_1, flq_xor2n_1, flq_and2n_1 and flq_tap_1, the routed block flq_first, and the planted faults | signoff/first.limits.toml |
| signoff/second.toml | the later row cells (none yet) | signoff/second.limits.toml |
| signoff/blocks.toml | the blocks | signoff/blocks.limits.toml |

The limits files are the specification's part and are kept equal to the locked copies (`make lock`).

A result is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, which CI prints at the end of every run.
