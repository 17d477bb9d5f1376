# flqgen

flqgen is a standard-cell library for IHP SG13G2 in the single-power-clock quasi-adiabatic pass-gate (QAPG) family. It is meant for detector read-out teams who want low-energy hit counters in the pixel periphery. Every QAPG cell is a level-sensitive latch on the power clock PC: an N-type cell is transparent while PC is high, a P-type cell while PC is low, and data flows N to P to N.

Each cell is generated from its description by the Python package `flqgen`, which draws the layout with its own klayout.db PCells and writes the CDL schematic, the LEF abstract and the Verilog model. The cells sit in 3.78 um rows of 0.48 um sites and abut sg13g2_stdcell cells. PC, its complement PC_N and the static supply VST of the holding inverters run as Metal3 straps across every cell. doc/cell_template.md gives the row template.

## Cells

| cell | function | width |
|---|---|---|
| flq_bufn_1 | buffer/inverter, N-type: Y = A, Y_N = !A | 16 sites |
| flq_bufp_1 | buffer/inverter, P-type | 18 sites |
| flq_tap_1 | rails, ties and the three straps, to fill gaps in QAPG rows | 2 sites |

The cells, rows and faults of the specification that are not built yet are listed in signoff/pending.

## Documents

| document | contents |
|---|---|
| doc/cell_template.md | the row template, straps, device rows and in-cell routing |
| doc/design_review.rst | the project's review table, with what covers each finding |
| doc/studies/prelayout_sizing.md | pre-layout sizing of the buffers and the race at the longest PC edge |

## Commands

| command | does |
|---|---|
| `make` | builds every cell and view into build/, extracts them and runs `signoff run` on signoff/qapg.toml and signoff/blocks.toml |
| `make test` | runs the unit tests (pytest) |
| `make views` | copies the views just built over the committed ones in spice/, lef/ and verilog/ |

To place the device PCells (MosStack, Tie) or a whole cell (QapgCell) in the KLayout editor, start KLayout with `klayout -rm klayout/flqgen_library.py`, which registers them as the library flqgen.

The build needs Python 3.10 or newer with the `klayout` module, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the rest and runs both commands.

## Sign-off

The project needs the sign-off command `signoff`, which judges the layouts against the kit's DRC and LVS, the LEF abstracts, abutment with kit cells, the logic on the extracted netlists and the rows of the specification. Its configurations are signoff/qapg.toml (the cell library) and signoff/blocks.toml (the blocks). The limits files signoff/qapg.limits.toml and signoff/blocks.limits.toml are the specification's part and are kept equal to the locked copies (`make lock`).

A result is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, which CI prints at the end of every run.
