# Pre-layout sizing of flq_bufn_1 and flq_bufp_1

We size the buffer pair on a pre-layout P-N-P-N chain (flq_bufp_1, flq_bufn_1, flq_bufp_1, flq_bufn_1) with 2 fF on every output. The first stage is driven by dual-rail ideal sources that step through a 20-bit PRBS7 word (214257, LSB first), one bit a PC cycle, changing in the middle of the high quarter while the first P stage holds. The word is read at every stage output late in its hold quarter. In every evaluation the deck also records the evaluated node that should rise (N-type, maximum over the rise and high quarters) or fall (P-type, minimum over the fall and low quarters), as a percentage of the PC peak. The held outputs are read against VST at the same instants.

The decks include the cell schematics from spice/ (generator output, nmos 0.30/0.13 um, pmos 0.56/0.13 um). The runner copies them into each run folder with the M lines turned into X lines, because the kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits and ngspice cannot read a CDL M line that names one.

| file in benches/prelayout | contents |
|---|---|
| bufn_bufp_chain.sp | chain at the nominal 100 MHz trapezoid, equal quarters of 2.5 ns, PC_N the exact complement |
| bufn_bufp_chain_5ns.sp | the same chain with 5 ns PC edges (50 MHz) and PC_N 0.3 ns late |
| chain_core.inc | sources, chain, loads and the measurements shared by both decks |
| run_prelayout.py | runs the decks at the corners, at most four ngspice processes of one thread each, and prints a table |
| sizing_sweep.py | the chain with one device pair of one cell changed to minimum or double width |

## Results at the generator's sizes

Produced by `python3 benches/prelayout/run_prelayout.py --work build/prelayout` on the schematics that the generator writes, with MP1 and MP2 of flq_bufp_1 as two 0.30 um fingers (w = 0.60 um, ng = 2). Each run takes about 14 s at 100 MHz and 25 s at 50 MHz on one core.

| corner | deck | word out (errors) | swing_bufn_pct | swing_bufp_pct | lowest held high, % of VST | highest held low, % of VST |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | bufn_bufp_chain.sp | 214257 (0) | 99.997 | 0.002 | 99.86 | 0.11 |
| ss, 1.08 V, 125 C | bufn_bufp_chain.sp | 214257 (0) | 99.994 | 0.003 | 99.88 | 0.13 |
| ff, 1.32 V, -40 C | bufn_bufp_chain.sp | 214257 (0) | 99.998 | 0.001 | 99.78 | 0.14 |
| ff, 1.32 V, -40 C | bufn_bufp_chain_5ns.sp | 214257 (0) | 99.999 | 0.000 | 98.54 | 1.19 |

Every evaluation meets the swing limits (at least 90% for N-type, at most 10% for P-type) with a wide margin, and the word is correct at every stage.

A hand estimate agrees at tt. Once eval_n has fallen, boot2 follows it through MB2, so MP2 conducts with its gate near 0 V and its source on PC, and eval settles at the PC peak (100%) with no threshold drop. The bench gives 99.997%. The P-type mirror image settles at 0 V, and the bench gives 0.002%. A held high output is a holding inverter's pull-up to VST, so it should sit at 100% of VST, and the bench gives 99.86%.

tests/test_prelayout_chain.py runs the measurement code of chain_core.inc on ideal latches with chosen evaluated-node levels, in both orders of the stages, and tests/test_prelayout_bench.py tests the runner's limits on printed figures.

## Race at the longest edge

With one 0.30 um nmos in each of MP1 and MP2 of flq_bufp_1 (the first sizes, nmos 0.30 um and pmos 0.56 um throughout), the word passes with 5 ns edges and PC_N 0.3 ns late at ff, but the held high output of the second flq_bufp_1 sags to 78.7% of VST. This happens only when the bit changes. The upstream flq_bufn_1 opens while PC is still near mid-rail, and its output moves before the P stage has closed. The new data then pulls up the low evaluated node of the P stage through its isolation pmos (MN1, MN2), which still conducts, and the transmission gate passes part of that step to the holding node. The first flq_bufp_1 does not sag (99.4%), because its inputs only change in the middle of the high quarter.

An edge sweep shows how little margin this leaves (`run_prelayout.py --decks chain_5ns --quarters 5.5n,6n,7n,7.5n`):

| PC edge, ff, PC_N 0.3 ns late | first sizes | flq_bufp_1 MP1, MP2 0.60 um |
|---|---|---|
| 5 ns | word correct, held high 78.7% | word correct, held high 98.7% |
| 5.5 ns | word correct, held high 53.4% | word correct, held high 98.1% |
| 6 ns | 5 of 20 bits wrong at the second bufp | word correct, held high 97.2%, low 3.3% |
| 7 ns | 5 of 20 bits wrong at the second bufp, swing_bufn_pct 87.6 | word correct, held high 94.4%, low 9.4% |
| 7.5 ns | 4 of 20 bits wrong at the last stage, swing_bufn_pct 83.7 | word correct, held high 92.1%, low 15.9% |

At 5 ns a held output already sits a quarter of the way to the inverter threshold, and the chain fails 20% beyond the specified edge, before mismatch and parasitics are added. The width sweep at ff with 5 ns edges (`sizing_sweep.py --deck chain_5ns --corner ff`) shows that the cross-coupled pairs of both cells and the isolation devices set the margin. A stronger pair holds the evaluated nodes against the racing input, and a wider isolation device lets more of it in.

Lowest held high output, % of VST, at ff with 5 ns edges, one pair changed at a time from the first sizes (78.7%):

| pair | flq_bufn_1 at 0.15 um | flq_bufn_1 doubled | flq_bufp_1 at 0.15 um | flq_bufp_1 doubled |
|---|---|---|---|---|
| MB1, MB2 | 75.1 | 84.3 (0.6u) | 65.3 | 92.9 (1.2u) |
| MP1, MP2 | 50.7, 9 errors | 95.3 (1.2u) | 82.5 | 98.7 (0.6u) |
| MN1, MN2 | 56.2 | 41.9, 18 errors (0.6u) | 97.4 | 24.2, 9 errors (1.2u) |
| MT1, MT2 | 67.7 | 69.2 (0.6u) | 91.6 | 51.4 (1.2u) |
| MTB1, MTB2 | 66.7 | 88.7 (1.2u) | 58.5 | 95.5 (0.6u) |
| MPO1, MPO2 | 87.3 | 86.7 (1.2u) | 42.7, 9 errors | 97.6 (1.2u) |
| MNO1, MNO2 | 67.7 | 92.0 (0.6u) | 66.5 | 79.7 (0.6u) |

We therefore widen MP1 and MP2 of flq_bufp_1 (nmos, gates boot1 and boot2, sources on PC) from 0.30 to 0.60 um. They tie the low evaluated node to PC while PC rises, which is the node the racing input pulls up. At 100 MHz the change costs nothing measurable: the word is correct at every corner, swing_bufn_pct is 99.997 (tt), 99.994 (ss) and 99.998 (ff), swing_bufp_pct is 0.002, 0.004 and 0.001, and the lowest held high is 99.82, 99.82 and 99.78% (`run_prelayout.py --width flq_bufp_1:MP1,MP2=0.6u`, one 0.60 um device each). The generator draws each as two 0.30 um fingers, because a row holds one device width, and the results table above comes from that netlist. Shrinking MN1 and MN2 of flq_bufp_1 to 0.15 um helps as well (97.4% at 5 ns) but leaves a held high of 78.5% and a held low of 10.2% at 7 ns, so we did not take it.

## Recommended sizes

| device | flq_bufn_1 | flq_bufp_1 | reason |
|---|---|---|---|
| MB1, MB2 | nmos 0.30/0.13 | pmos 0.56/0.13 | pass the evaluated node to the cross-coupled gate; the swing does not depend on them at 100 MHz, and the narrower size lowered the 5 ns held level (see the sweep) |
| MP1, MP2 | pmos 0.56/0.13 | nmos 0.60/0.13 in two fingers (was 0.30) | charge (N) or discharge (P) the evaluated node from PC; 99.994% and 0.004% at ss; the wider P-type nmos holds the race at ff up to 7.5 ns edges |
| MN1, MN2 | nmos 0.30/0.13 | pmos 0.56/0.13 | isolation; a wider P-type device lets the racing input through (failures at 1.2 um) |
| MT1, MT2 | nmos 0.30/0.13 | pmos 0.56/0.13 | transmission gate on PC |
| MTB1, MTB2 | pmos 0.56/0.13 | nmos 0.30/0.13 | transmission gate on PC_N |
| MPO1, MPO2 | pmos 0.56/0.13 | pmos 0.56/0.13 | holding inverter from VST; held high at least 99.78% at 100 MHz at every corner |
| MNO1, MNO2 | nmos 0.30/0.13 | nmos 0.30/0.13 | holding inverter; held low at most 0.14% at 100 MHz at every corner |

## Limits of this study

- Every figure is pre-layout. The race must be re-run on the extracted netlist, where the holding and evaluated nodes carry more wiring capacitance.
- The chain holds only buffers. The specification row also has XOR and AND stages, whose trees load the evaluated nodes.
- No mismatch was run. A held output at 78.7% of VST at 5 ns would be the first victim.
- The 100 MHz width sweep at ss and the floating-gate check ran on a stand-in schematic with 0.60 um pmos, written before spice/ existed. The race sweep and the width sweep at 5 ns used the generator's first netlists (one 0.30 um finger in the P-type pair), and the results table uses its present ones.
