# Pre-layout sizing of the first cells

We size the first QAPG cells on pre-layout chains that pass pseudo-random words at the kit's three corners, with the nominal 100 MHz trapezoid and with the longest specified PC edge. The buffers come first, because the two-input gates are measured between flq_bufp_1 stages of the sizes chosen for them.

The decks include the cell schematics of spice/ as the generator writes them. Their devices are X lines, because the kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, and their ports are in the kit's order (outputs, data inputs, PC, PC_N, VST, VDD, VSS). The runner copies them into each run folder unchanged, apart from any width override, and refuses a schematic that still holds M lines.

The frame now holds the half latch in both gate types. The transmission gate keeps only its device on PC (MT1, MT2), which writes the held nodes held and held_n, and a cross-coupled keeper pair (MK1, MK2) restores the level that this writer passes poorly. The keepers are pmos 0.30/0.30 um from VST in an N-type gate and nmos 0.30/0.13 um to VSS in a P-type gate. The PC_N devices MTB1 and MTB2 are gone. PC_N is still a port, and the decks still drive it (0.3 ns late with 5 ns edges), but it reaches no device. The figures measured on the frame before the half latch are kept below as history, under headings that say so.

| file in benches/prelayout | contents |
|---|---|
| bufn_bufp_chain.sp | buffer chain at the nominal 100 MHz trapezoid, equal quarters of 2.5 ns, PC_N the exact complement |
| bufn_bufp_chain_5ns.sp | the same chain with 5 ns PC edges (50 MHz) and PC_N 0.3 ns late |
| chain_core.inc | sources, chain, loads and the measurements shared by both buffer decks |
| xor2n_chain.sp, and2n_chain.sp | gate chain of flq_xor2n_1 or flq_and2n_1 at the nominal 100 MHz trapezoid |
| xor2n_chain_5ns.sp, and2n_chain_5ns.sp | the same gate chains with 5 ns PC edges (50 MHz) and PC_N 0.3 ns late |
| gate_core.inc | sources, P stages, loads and the measurements shared by the four gate decks |
| run_prelayout.py | runs the decks at the corners, at most three ngspice processes of one thread each, and prints a table |
| sizing_sweep.py | a deck with one device group of one cell changed to minimum or double width, in whole fingers |

## flq_bufn_1 and flq_bufp_1

We size the buffer pair on a pre-layout P-N-P-N chain (flq_bufp_1, flq_bufn_1, flq_bufp_1, flq_bufn_1) with 2 fF on every output. The first stage is driven by dual-rail ideal sources that step through a 20-bit PRBS7 word (214257, LSB first), one bit a PC cycle, changing in the middle of the high quarter while the first P stage holds. The word is read at every stage output late in its hold quarter. In every evaluation the deck also records the evaluated node that should rise (N-type, maximum over the rise and high quarters) or fall (P-type, minimum over the fall and low quarters), as a percentage of the PC peak. The held outputs are read against VST at the same instants.

The held nodes are read as well. Over the two quarters in which a stage holds a bit (fall and low for an N stage, the next rise and high for a P stage) the deck records the lowest level of the held node that should be high and the highest level of the one that should be low, as a percentage of VST (held_high_min_pct, held_low_max_pct, and the same for each stage). The keepers restore a disturbed held node before the output is read, so the outputs show a disturbance only once it has flipped the latch, and these figures carry the race margin of the half latch. Neither they nor the held outputs set the verdict.

### Results on the half latch frame

Produced by `python3 benches/prelayout/run_prelayout.py --decks chain,chain_5ns,xor2n,and2n,xor2n_5ns,and2n_5ns --corners tt,ss,ff --corners-5ns ff --jobs 3 --work build/halflatch/race2` on the tree of commit 14979ee with the half latch uncommitted. The buffer runs took 40 to 44 s at 100 MHz and 66 s with 5 ns edges on a machine shared with other jobs. The same command before the held-node figures were added to the decks (`--work build/halflatch/race`) printed every other figure again to the last digit.

| corner | deck | word out (errors) | swing_bufn_pct | swing_bufp_pct | lowest held high output, % of VST | highest held low output, % of VST | held nodes, lowest high and highest low, % of VST |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | bufn_bufp_chain.sp | 214257 (0) | 99.997 | 0.002 | 99.76 | 0.10 | 99.65, 0.21 |
| ss, 1.08 V, 125 C | bufn_bufp_chain.sp | 214257 (0) | 99.994 | 0.003 | 99.79 | 0.13 | 99.68, 0.26 |
| ff, 1.32 V, -40 C | bufn_bufp_chain.sp | 214257 (0) | 99.998 | 0.001 | 99.72 | 0.13 | 99.57, 0.26 |
| ff, 1.32 V, -40 C | bufn_bufp_chain_5ns.sp | 214257 (0) | 99.999 | 0.000 | 99.83 | 0.09 | 99.75, 0.18 |

Every evaluation meets the swing limits with the margin of the frame before, and the word is correct at every stage. Against the results of the frame before (further below), figure by figure:

| corner | deck | swing_bufn_pct, before and now | swing_bufp_pct, before and now | lowest held high output, before and now | highest held low output, before and now |
|---|---|---|---|---|---|
| tt | bufn_bufp_chain.sp | 99.997, 99.997 | 0.002, 0.002 | 99.86, 99.76 | 0.11, 0.10 |
| ss | bufn_bufp_chain.sp | 99.994, 99.994 | 0.003, 0.003 | 99.88, 99.79 | 0.13, 0.13 |
| ff | bufn_bufp_chain.sp | 99.998, 99.998 | 0.001, 0.001 | 99.78, 99.72 | 0.14, 0.13 |
| ff | bufn_bufp_chain_5ns.sp | 99.999, 99.999 | 0.000, 0.000 | 98.54, 99.83 | 1.19, 0.09 |

The swings agree to the printed digit. At 100 MHz the held high output is 0.06 to 0.10 points lower, and with 5 ns edges it is 1.29 points higher and the held low 1.10 points lower, so the long edge no longer costs the outputs anything. The results of the frame before were taken with the holding pull-ups MPO1 and MPO2 at 0.56 um, which the stage energy study later narrowed to 0.30 um (Stage energy of the first QAPG cells, Holding pull-up at 0.30 um: adopted), so the two tables differ in more than the half latch. The netlists of commit 14979ee (pull-ups at 0.30 um, PC_N devices in place) were therefore run with the present decks at ff with 5 ns edges, by `python3 benches/prelayout/run_prelayout.py --decks chain_5ns,xor2n_5ns,and2n_5ns --corners-5ns ff --jobs 1` in build/frame_14979ee, an export of that commit's benches/prelayout, spice/ and signoff/first.limits.toml with the present benches/prelayout copied over it, and with its run folders in build/halflatch/frame_14979ee_race. The word was correct, the lowest held high output was 97.64% and the highest held low 0.84%, and the held nodes reached 60.25% (flq_bufn_1 holding high) and 39.29% (flq_bufp_1 holding low). That is the droop of the transmission-gate frame (flqgen architecture, Held nodes and where a stage's energy goes), which the half latch removes.

### Race at the longest edge on the half latch frame

At ff with 5 ns edges the held nodes stay within 0.25% of VST of their rails through every hold. The lowest held high is at the second flq_bufp_1 (99.75%), as the sag was in the frame before, and the highest held low at the flq_bufn_1 stages (0.18%). Both are nearer the rails than at 100 MHz (99.57% and 0.26% at ff), so the race that sagged the held output of the second flq_bufp_1 in the frame before does not reach the held nodes. In that frame the P stage's transmission gate held a device on PC_N, which ran 0.3 ns late, and the mismatch probe of that frame named this device of the second P stage first among the devices whose threshold shift failed samples (flqgen architecture, Mismatch). The device is gone, and the remaining writer turns off with PC, as the isolation device does.

An edge sweep at ff (`python3 benches/prelayout/run_prelayout.py --decks chain_5ns --corners-5ns ff --quarters 7.5n,10n,15n --jobs 3 --work build/halflatch/edges`, same tree) shows where the race comes back. The word is correct at every edge, and the swings stay at 99.999% and below 0.001%.

| PC edge, ff | lowest held high output, % of VST | held nodes, lowest high and highest low, % of VST | stage of the lowest held high |
|---|---|---|---|
| 5 ns | 99.83 | 99.75, 0.18 | second flq_bufp_1 |
| 7.5 ns | 99.88 | 99.82, 0.14 | second flq_bufp_1 |
| 10 ns | 99.91 | 99.86, 0.11 | second flq_bufp_1 |
| 15 ns | 99.93 | 98.23, 0.09 | second flq_bufp_1 |

Up to 10 ns the held nodes come nearer the rails as the edge grows. At 15 ns the held high node of the second flq_bufp_1 dips to 98.23%, the first sign of the race. The frame before, with MP1 and MP2 of flq_bufp_1 at 0.60 um, had lowered its held high output to 92.1% at 7.5 ns.

### Width sweep on the half latch frame

The sweep was produced by `python3 benches/prelayout/sizing_sweep.py --deck chain_5ns --corner ff --scales min,2 --jobs 3 --work build/halflatch/sweep2_chain_5ns_ff` on the same tree, with every group of both cells (MB, MP, MN, MT, MK, MPO, MNO). It is 20 runs, the nominal included, because a group already at the minimum of 0.30 um has no minimum case. That leaves MK with its doubled case only, in both cells. A width change keeps the device length, so the doubled keepers are 0.60/0.30 um in flq_bufn_1 and 0.60/0.13 um in flq_bufp_1, each as two fingers. The runs took 54 to 69 s each and 7 min in all. An earlier run of the same command before the held-node figures were added gave the same output figures.

Every case passed the word with no errors, swing_bufn_pct stayed at 99.999 and swing_bufp_pct below 0.001. In % of VST, with the present size first:

| devices | case | lowest held high output | highest held low output | held nodes, lowest high | held nodes, highest low |
|---|---|---|---|---|---|
| none | nominal | 99.83 | 0.09 | 99.75 | 0.18 |
| flq_bufn_1 MB1, MB2 (nmos 0.30) | 0.60 um | 99.83 | 0.06 | 99.75 | 0.12 |
| flq_bufn_1 MP1, MP2 (pmos 0.56) | 0.30 um | 99.83 | 0.03 | 99.75 | 0.07 |
| flq_bufn_1 MP1, MP2 | 1.12 um | 99.83 | 0.24 | 99.75 | 0.47 |
| flq_bufn_1 MN1, MN2 (nmos 0.30) | 0.60 um | 99.83 | 0.09 | 99.75 | 0.13 |
| flq_bufn_1 MT1, MT2 (nmos 0.30) | 0.60 um | 99.84 | 0.09 | 99.76 | 0.18 |
| flq_bufn_1 MK1, MK2 (pmos 0.30/0.30) | 0.60 um | 99.83 | 0.09 | 99.75 | 0.17 |
| flq_bufn_1 MPO1, MPO2 (pmos 0.30) | 0.60 um | 99.92 | 0.09 | 99.83 | 0.18 |
| flq_bufn_1 MNO1, MNO2 (nmos 0.30) | 0.60 um | 99.83 | 0.09 | 99.75 | 0.18 |
| flq_bufp_1 MB1, MB2 (pmos 0.56) | 0.30 um | 99.77 | 0.09 | 99.65 | 0.18 |
| flq_bufp_1 MB1, MB2 | 1.12 um | 99.89 | 0.09 | 99.84 | 0.17 |
| flq_bufp_1 MP1, MP2 (nmos 0.60, two fingers) | 0.30 um | 99.94 | 0.09 | 99.90 | 0.18 |
| flq_bufp_1 MP1, MP2 | 1.20 um | 99.52 | 0.09 | 99.28 | 0.17 |
| flq_bufp_1 MN1, MN2 (pmos 0.56) | 0.30 um | 99.83 | 0.09 | 99.68 | 0.17 |
| flq_bufp_1 MN1, MN2 | 1.12 um | 99.83 | 0.09 | 99.80 | 0.18 |
| flq_bufp_1 MT1, MT2 (pmos 0.56) | 0.30 um | 99.83 | 0.09 | 99.75 | 0.18 |
| flq_bufp_1 MT1, MT2 | 1.12 um | 99.83 | 0.09 | 99.75 | 0.17 |
| flq_bufp_1 MK1, MK2 (nmos 0.30/0.13) | 0.60 um | 99.83 | 0.09 | 99.75 | 0.18 |
| flq_bufp_1 MPO1, MPO2 (pmos 0.30) | 0.60 um | 99.83 | 0.09 | 99.75 | 0.18 |
| flq_bufp_1 MNO1, MNO2 (nmos 0.30) | 0.60 um | 99.83 | 0.05 | 99.75 | 0.13 |

No group at its minimum or at double width breaks the race, and no held node moves more than 0.5 points from the nominal case. The pairs that charge the evaluated node from PC now set what margin is left. MP1 and MP2 of flq_bufp_1 set the lowest held high (99.28% at 1.20 um, 99.90% at 0.30 um), and MP1 and MP2 of flq_bufn_1 the highest held low (0.47% at 1.12 um, 0.07% at 0.30 um), followed by MB1 and MB2 of flq_bufp_1. The isolation devices, which set the margin of the frame before, the writers and the keepers move the held nodes by at most 0.07 points. The 0.60 um P-type MP1 and MP2 were chosen for the race of the frame before, and the half latch frame would hold its nodes slightly better at 0.30 um. We keep 0.60 um until the mismatch run on this frame has been made.

### Recommended sizes of the buffers

| device | flq_bufn_1 | flq_bufp_1 | reason |
|---|---|---|---|
| MB1, MB2 | nmos 0.30/0.13 | pmos 0.56/0.13 | pass the evaluated node to the cross-coupled gate; the swing does not depend on them at 100 MHz, and the narrower size lowered the 5 ns held level of the frame before (see its sweep) |
| MP1, MP2 | pmos 0.56/0.13 | nmos 0.60/0.13 in two fingers (was 0.30) | charge (N) or discharge (P) the evaluated node from PC; 99.994% and 0.003% at ss; the wider P-type nmos held the race of the frame before at ff up to 7.5 ns edges |
| MN1, MN2 | nmos 0.30/0.13 | pmos 0.56/0.13 | isolation; in the frame before a wider P-type device let the racing input through (failures at 1.2 um) |
| MT1, MT2 | nmos 0.30/0.13 | pmos 0.56/0.13 | writer of the half latch on PC |
| MK1, MK2 | pmos 0.30/0.30 | nmos 0.30/0.13 | cross-coupled keepers of the half latch, from VST (N) and to VSS (P); held nodes within 0.43% of VST of their rails at every corner at the present sizes |
| MPO1, MPO2 | pmos 0.30/0.13 | pmos 0.30/0.13 | holding inverter from VST; held high output at least 99.72% at 100 MHz at every corner |
| MNO1, MNO2 | nmos 0.30/0.13 | nmos 0.30/0.13 | holding inverter; held low output at most 0.13% at 100 MHz at every corner |

MPO1 and MPO2 were 0.56 um in the frame before, and the stage energy study narrowed them to 0.30 um in every cell. The keeper sizes come from the holding-stage choice (Stage energy of the first QAPG cells, Candidates), and this study only checks them in the race.

### Results of the frame before the half latch

These figures are history. They were measured on the frame with the transmission gate pair (MT on PC, MTB on PC_N) and the holding pull-ups MPO1 and MPO2 at 0.56 um, before the half latch. Produced by `python3 benches/prelayout/run_prelayout.py --work build/prelayout` on the schematics that the generator then wrote, with MP1 and MP2 of flq_bufp_1 as two 0.30 um fingers (w = 0.60 um, ng = 2). Each run takes about 14 s at 100 MHz and 25 s at 50 MHz on one core. The same command on the split views of spice/ (X lines, kit port order, `--work build/prelayout_buffers`) gave every figure of the table again to the printed digit, because the devices are the same. Those runs took 46 to 71 s on a machine shared with other jobs.

| corner | deck | word out (errors) | swing_bufn_pct | swing_bufp_pct | lowest held high, % of VST | highest held low, % of VST |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | bufn_bufp_chain.sp | 214257 (0) | 99.997 | 0.002 | 99.86 | 0.11 |
| ss, 1.08 V, 125 C | bufn_bufp_chain.sp | 214257 (0) | 99.994 | 0.003 | 99.88 | 0.13 |
| ff, 1.32 V, -40 C | bufn_bufp_chain.sp | 214257 (0) | 99.998 | 0.001 | 99.78 | 0.14 |
| ff, 1.32 V, -40 C | bufn_bufp_chain_5ns.sp | 214257 (0) | 99.999 | 0.000 | 98.54 | 1.19 |

Every evaluation meets the swing limits (at least 90% for N-type, at most 10% for P-type) with a wide margin, and the word is correct at every stage.

A hand estimate agrees at tt. Once eval_n has fallen, boot2 follows it through MB2, so MP2 conducts with its gate near 0 V and its source on PC, and eval settles at the PC peak (100%) with no threshold drop. The bench gives 99.997%. The P-type mirror image settles at 0 V, and the bench gives 0.002%. A held high output is a holding inverter's pull-up to VST, so it should sit at 100% of VST, and the bench gives 99.86%.

tests/test_prelayout_chain.py runs the measurement code of chain_core.inc on ideal latches with chosen evaluated-node levels, in both orders of the stages, and tests/test_prelayout_bench.py tests the runner's limits on printed figures.

### Race at the longest edge in the frame before the half latch

With one 0.30 um nmos in each of MP1 and MP2 of flq_bufp_1 (the first sizes, nmos 0.30 um and pmos 0.56 um throughout), the word passes with 5 ns edges and PC_N 0.3 ns late at ff, but the held high output of the second flq_bufp_1 sags to 78.7% of VST. This happens only when the bit changes. The upstream flq_bufn_1 opens while PC is still near mid-rail, and its output moves before the P stage has closed. The new data then pulls up the low evaluated node of the P stage through its isolation pmos (MN1, MN2), which still conducts, and the transmission gate passes part of that step to the holding node. The first flq_bufp_1 does not sag (99.4%), because its inputs only change in the middle of the high quarter.

An edge sweep shows how little margin this leaves (`run_prelayout.py --decks chain_5ns --quarters 5.5n,6n,7n,7.5n`):

| PC edge, ff, PC_N 0.3 ns late | first sizes | flq_bufp_1 MP1, MP2 0.60 um |
|---|---|---|
| 5 ns | word correct, held high 78.7% | word correct, held high 98.7% |
| 5.5 ns | word correct, held high 53.4% | word correct, held high 98.1% |
| 6 ns | 5 of 20 bits wrong at the second bufp | word correct, held high 97.2%, low 3.3% |
| 7 ns | 5 of 20 bits wrong at the second bufp, swing_bufn_pct 87.6 | word correct, held high 94.4%, low 9.4% |
| 7.5 ns | 4 of 20 bits wrong at the last stage, swing_bufn_pct 83.7 | word correct, held high 92.1%, low 15.9% |

At 5 ns a held output already sits a quarter of the way to the inverter threshold, and the chain fails 20% beyond the specified edge, before mismatch and parasitics are added. The width sweep at ff with 5 ns edges (`sizing_sweep.py --deck chain_5ns --corner ff`, in its first form, whose minimum was 0.15 um) shows that the cross-coupled pairs of both cells and the isolation devices set the margin. A stronger pair holds the evaluated nodes against the racing input, and a wider isolation device lets more of it in.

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

### Limits of this study

- Every figure is pre-layout. The race must be re-run on the extracted netlist, where the holding and evaluated nodes carry more wiring capacitance.
- The width sweep on the half latch frame ran at ff with 5 ns edges only. The keepers are restoring devices, and their sweep at ss at 100 MHz, where the frame is slowest, was not run.
- The held-node figures are a minimum and a maximum over whole hold quarters. They say how near a held node came to its rail, not how near the latch came to flipping, which depends on the keeper's trip point and was not measured.
- The chain holds only buffers. The XOR and AND gates are studied below in a chain of their own, and the specification row, with XOR and AND among the N stages of one chain, is still to be run.
- No mismatch was run. In the frame before, a held output at 78.7% of VST at 5 ns would have been the first victim. On the half latch frame the write margin of the keepers at ff, ss and the skewed corners is the open question, and the held nodes of the second flq_bufp_1 are where a disturbance shows first.
- The 100 MHz width sweep at ss and the floating-gate check ran on a stand-in schematic with 0.60 um pmos, written before spice/ existed. In the frame before, the race sweep and the width sweep at 5 ns used the generator's first netlists (one 0.30 um finger in the P-type pair), and its results table used the netlists with two fingers.
- The 0.15 um cases of the sweep cannot be drawn. The generator refuses a device narrower than one contact's diffusion (0.30 um), and sizing_sweep.py now takes that as its minimum.

## flq_xor2n_1 and flq_and2n_1

The two-input gates are N-type and keep the buffer's frame with its half latch. The isolation devices MN1 and MN2 now end on the tree nodes tree_n and tree, and a tree of four nmos (MN3 to MN6) connects those to the inputs. Every tree and isolation device starts at the generator's size, nmos 0.30/0.13 um in one finger.

| device | flq_xor2n_1 (drain, gate, source) | flq_and2n_1 (drain, gate, source) |
|---|---|---|
| MN1 | eval_n, PC, tree_n | eval_n, PC, tree_n |
| MN2 | eval, PC, tree | eval, PC, tree |
| MN3 | tree, B_N, A | tree, B, A |
| MN4 | tree, B, A_N | tree, B_N, B |
| MN5 | tree_n, B, A | tree_n, B, A_N |
| MN6 | tree_n, B_N, A_N | tree_n, B_N, B_N |

### Decks

Two flq_bufp_1 stages (bufpa, bufpb) drive A and B of the gate, and a third (bufpy) loads its output, with 2 fF on every output as in the buffer chain. The first two are driven by dual-rail ideal sources that change in the middle of the high quarter. A steps through bits 20 to 43 of the buffer chain's PRBS7 (7554289, whose low 20 bits are the buffer word) and B through bits 51 to 74 (6589975), LSB first. Over these 24 cycles every (A, B) combination follows every combination, itself included, at least once, so the gate sees all 16 input changes. With A on the buffer word, no 20-bit slice of B does.

Every stage's word is checked against the function that the deck names as a truth table (truth, bit a + 2b), and the word errors count Y and Y_N separately. The deck records the figures of the buffer chain for every stage: the gate's evaluated node that should rise (maximum over its rise and high quarters), the P stages' node that should fall (minimum over the fall and low quarters), both as a percentage of the PC peak, and the held outputs late in each hold quarter as a percentage of VST. For the gate it also splits them by input combination and records the tree node on the high side (tree when Y is high, tree_n when Y is low), maximum over the rise and high quarters. The held nodes of every stage are read as in the buffer chain.

tests/test_prelayout_gate.py runs the measurement code of gate_core.inc on ideal latches whose levels are set for each stage and each input combination, and checks the worst picks in both orders, the words for both truth tables, and that a missing node fails the run.

### Results on the half latch frame

Produced by the race command of the buffers (`run_prelayout.py --decks chain,chain_5ns,xor2n,and2n,xor2n_5ns,and2n_5ns --corners tt,ss,ff --corners-5ns ff --jobs 3 --work build/halflatch/race2`) on the tree of commit 14979ee with the half latch uncommitted. Each gate run took 44 to 49 s at 100 MHz and 82 s with 5 ns edges on a shared machine. Both words were correct at every stage in every run. The held levels are the lowest held high and the highest held low as a percentage of VST, at the outputs of the gate and of bufpy, and at the held nodes of the gate and of every stage.

| cell | corner | PC | word errors, gate and bufpy | swing_gate_pct | swing_bufp_pct | gate output high, low | bufpy output high, low | gate held nodes | held nodes of every stage |
|---|---|---|---|---|---|---|---|---|---|
| flq_xor2n_1 | tt, 1.20 V, 25 C | 100 MHz | 0, 0 | 99.996 | 0.002 | 99.76, 0.00 | 100.00, 0.00 | 99.85, 0.33 | 99.65, 0.33 |
| flq_xor2n_1 | ss, 1.08 V, 125 C | 100 MHz | 0, 0 | 99.991 | 0.003 | 99.79, 0.00 | 100.00, 0.00 | 99.80, 0.43 | 99.68, 0.43 |
| flq_xor2n_1 | ff, 1.32 V, -40 C | 100 MHz | 0, 0 | 99.998 | 0.001 | 99.72, 0.00 | 100.00, 0.00 | 99.89, 0.41 | 99.57, 0.41 |
| flq_xor2n_1 | ff, 1.32 V, -40 C | 5 ns edges | 0, 0 | 99.999 | 0.000 | 99.83, 0.00 | 100.00, 0.00 | 99.95, 0.27 | 99.75, 0.27 |
| flq_and2n_1 | tt, 1.20 V, 25 C | 100 MHz | 0, 0 | 99.996 | 0.002 | 99.76, 0.00 | 100.00, 0.00 | 99.85, 0.33 | 99.65, 0.33 |
| flq_and2n_1 | ss, 1.08 V, 125 C | 100 MHz | 0, 0 | 99.991 | 0.003 | 99.79, 0.00 | 100.00, 0.00 | 99.80, 0.43 | 99.68, 0.43 |
| flq_and2n_1 | ff, 1.32 V, -40 C | 100 MHz | 0, 0 | 99.998 | 0.001 | 99.72, 0.00 | 100.00, 0.00 | 99.89, 0.41 | 99.57, 0.41 |
| flq_and2n_1 | ff, 1.32 V, -40 C | 5 ns edges | 0, 0 | 99.999 | 0.000 | 99.83, 0.00 | 100.00, 0.00 | 99.95, 0.27 | 99.75, 0.27 |

The two gates agree to the printed digit in every column. Over all stages, the lowest held high node is that of bufpy and the highest held low node is that of the gate. The input stages hold their outputs at 100.00% high, and their highest held low output is 0.13% at ss and ff and 0.09% with 5 ns edges.

Against the results of the frame before (further below), the swings are the same to the printed digit. The gate's held high output is 0.07 to 0.11 points lower (99.76, 99.79, 99.72 and 99.83% against 99.86, 99.88, 99.83 and 99.90%), and its held low output falls to 0.00% from 0.02, 0.02, 0.09 and 0.57%. The held high output of bufpy rises to 100.00% from 99.96, 99.98, 99.78 and 98.70%. The 5 ns run at ss of the frame before was not repeated. The netlists of commit 14979ee run with the present decks (the command given for the buffers) gave, at ff with 5 ns edges, held outputs of 97.83% high at bufpy and 0.35% low at the gate for flq_xor2n_1, and 97.83% and 0.35% for flq_and2n_1, with the gate's held high node at 63.87 and 63.83% and the held low node of the P stages at 38.94%.

At ff with 5 ns edges the gates' race of the frame before, in which a change of A reached eval_n through MN5 and MN1 while the transmission gate closed, no longer shows. The gate's held nodes stay within 0.27% of VST of their rails, nearer than at 100 MHz. The tree node levels moved by at most 0.06 points at ss and 0.13 points at tt from the frame before, so the threshold drop below still holds.

### Width sweep of the gates on the half latch frame

Produced by `python3 benches/prelayout/sizing_sweep.py --deck xor2n_5ns --corner ff --cells flq_xor2n_1 --groups MN,tree,MK --scales min,2 --jobs 2 --work build/halflatch/sweep_xor2n_5ns_ff` on the same tree, 4 runs of 73 to 80 s. Every group is at the minimum, so only the doubled width differs from the nominal run (0.60 um as two 0.30 um fingers). The doubled keepers keep their 0.30 um length. The sweep of flq_and2n_1 was not run.

| devices of flq_xor2n_1 at 0.60 um | word errors | swing_gate_pct | gate output high, low | bufpy output high, low | gate held nodes | held nodes of every stage |
|---|---|---|---|---|---|---|
| none | 0 | 99.9991 | 99.83, 0.00 | 100.00, 0.00 | 99.95, 0.27 | 99.75, 0.27 |
| MN1, MN2 | 0 | 99.9992 | 99.83, 0.00 | 100.00, 0.00 | 99.95, 0.22 | 99.75, 0.22 |
| MN3 to MN6 | 0 | 99.9991 | 99.83, 0.00 | 100.00, 0.00 | 99.95, 0.22 | 99.75, 0.22 |
| MK1, MK2 | 0 | 99.9991 | 99.83, 0.00 | 100.00, 0.00 | 99.96, 0.27 | 99.75, 0.27 |

None of these groups breaks the race, and none moves a held node by more than 0.05 points. Doubling the isolation devices, which raised the gate's held low output from 0.57% to 17.2% in the frame before, now lowers the gate's held low node from 0.27% to 0.22%. The lowest held node of the chain stays at bufpy and is set by the P stages, as in the buffer chain.

### Results of the frame before the half latch

These figures are history, measured on the frame with the transmission gate pair and the holding pull-ups at 0.56 um. Produced by `python3 benches/prelayout/run_prelayout.py --decks xor2n,xor2n_5ns,and2n,and2n_5ns --corners tt,ss,ff --corners-5ns ff,ss --work build/prelayout_xor_and`. Each run took 46 to 59 s at 100 MHz and 79 to 90 s with 5 ns edges on a shared machine. Both words were correct at every stage in every run, so the table gives the errors of the gate and of bufpy only. The held levels are the lowest held high and the highest held low as a percentage of VST, first of the gate and then of bufpy.

| cell | corner | PC | word errors, gate and bufpy | swing_gate_pct | swing_bufp_pct | gate high, low | bufpy high, low |
|---|---|---|---|---|---|---|---|
| flq_xor2n_1 | tt, 1.20 V, 25 C | 100 MHz | 0, 0 | 99.996 | 0.002 | 99.86, 0.02 | 99.96, 0.00 |
| flq_xor2n_1 | ss, 1.08 V, 125 C | 100 MHz | 0, 0 | 99.991 | 0.003 | 99.88, 0.02 | 99.98, 0.00 |
| flq_xor2n_1 | ff, 1.32 V, -40 C | 100 MHz | 0, 0 | 99.998 | 0.001 | 99.83, 0.09 | 99.78, 0.00 |
| flq_xor2n_1 | ff, 1.32 V, -40 C | 5 ns edges | 0, 0 | 99.999 | 0.000 | 99.90, 0.57 | 98.70, 0.00 |
| flq_xor2n_1 | ss, 1.08 V, 125 C | 5 ns edges | 0, 0 | 99.996 | 0.001 | 99.94, 0.07 | 99.93, 0.00 |
| flq_and2n_1 | tt, 1.20 V, 25 C | 100 MHz | 0, 0 | 99.996 | 0.002 | 99.86, 0.02 | 99.96, 0.00 |
| flq_and2n_1 | ss, 1.08 V, 125 C | 100 MHz | 0, 0 | 99.991 | 0.003 | 99.88, 0.02 | 99.98, 0.00 |
| flq_and2n_1 | ff, 1.32 V, -40 C | 100 MHz | 0, 0 | 99.998 | 0.001 | 99.83, 0.09 | 99.78, 0.00 |
| flq_and2n_1 | ff, 1.32 V, -40 C | 5 ns edges | 0, 0 | 99.999 | 0.000 | 99.90, 0.58 | 98.70, 0.00 |
| flq_and2n_1 | ss, 1.08 V, 125 C | 5 ns edges | 0, 0 | 99.996 | 0.001 | 99.94, 0.07 | 99.93, 0.00 |

Every evaluation meets the swing limits (at least 90% for the gate, at most 10% for the P stages) by the same wide margin as the buffers, and the two gates differ by at most 0.01 points in any column. The 5 ns run at ss also has PC_N 0.3 ns late, because it uses the same deck. The input stages read as they do in the buffer chain (highest held low 0.14% at ss and ff, lowest held high 99.41% at ff with 5 ns edges).

### Race at the longest edge in the frame before the half latch

At ff with 5 ns edges and PC_N 0.3 ns late both gates pass the word. The P stage after the gate sags to 98.70% of VST, a little less deep than the second flq_bufp_1 of the buffer chain (98.54%), and the gate's own held low rises to 0.57% (XOR) and 0.58% (AND). To find the cause we copied the run folders of the nominal XOR case and of the case with MN1 and MN2 doubled from the width sweep, added a wrdata line for the gate's nodes to gate_core.inc and ran them again (build/prelayout_probe_00 and build/prelayout_probe_01, same figures as the sweep). In cycle 11 the gate holds A = B = 1, so Y is low and eval_n high. When PC is half way down, bufpa has already opened and brings A low, and MN5 passes it to tree_n (9% of the PC peak at mid-fall). MN1, whose gate is still at half the PC peak, pulls eval_n down with it before the transmission gate has closed, and held_n loses part of its level.

In the nominal run the held high node ends at 69.2 to 69.3% of VDD in an ordinary cycle, which is the droop described in the architecture, and at 67.0 to 67.4% in the six cycles where the next bit flips Y through a change of A. Such a change reaches the tree node through a tree device that is already on. A change of B must first turn a tree device on, and it did not lower the held node in any cycle. This is the race that the review found in mismatch at ff (a low-Vt isolation nmos letting the next bit reach the high evaluated node before PC closes), here from an opening P stage into a closing gate.

An edge sweep at ff (`run_prelayout.py --decks xor2n_5ns,and2n_5ns --quarters 6n,7n,7.5n --work build/prelayout_xor_and_edges`) shows the margin. The word stays correct at every edge, and the swings stay at 99.999% and below 0.001%.

| PC edge, ff, PC_N 0.3 ns late | flq_xor2n_1, gate held low | flq_xor2n_1, bufpy held high | flq_and2n_1, gate held low | flq_and2n_1, bufpy held high |
|---|---|---|---|---|
| 5 ns | 0.57 | 98.70 | 0.58 | 98.70 |
| 6 ns | 1.33 | 97.04 | 1.34 | 97.04 |
| 7 ns | 2.74 | 93.93 | 2.76 | 93.93 |
| 7.5 ns | 3.83 | 91.46 | 3.84 | 91.46 |

The P stage after a gate loses margin at about the rate of the buffer chain with the wider P-type pair (94.4% and 92.1% at 7 and 7.5 ns), and the highest held low of the chain stays below 4%, where the buffer chain reached 15.9%.

### Threshold drop of the AND tree

The figures of this section come from the frame before the half latch. The AND tree keeps the thesis's form. With B low the only input at 1 is B_N, so MN6 passes B_N on its own gate (drain tree_n, gate B_N, source B_N), while MN4 passes B, which is then 0, with B_N on its gate. MN6 conducts as a diode and leaves tree_n one nmos threshold below B_N, raised by the body effect because its source sits near VDD with the bulk on VSS. Every other device of both trees that passes a 1 leaves the same drop, because its gate is at the same level as the input it passes.

Tree node on the high side, % of the PC peak, maximum over the rise and high quarters (same runs as the results table):

| combination | flq_and2n_1, ss, 100 MHz | flq_xor2n_1, ss, 100 MHz | flq_and2n_1, ss, 5 ns | flq_and2n_1, tt, 100 MHz |
|---|---|---|---|---|
| A = 0, B = 0 | 68.01 (tree_n by MN6) | 68.12 | 70.95 | 70.04 |
| A = 1, B = 0 | 68.03 (tree_n by MN6) | 68.14 | 70.96 | 70.07 |
| A = 0, B = 1 | 68.14 (tree_n by MN5) | 68.14 | 71.04 | 70.21 |
| A = 1, B = 1 | 68.10 (tree by MN3) | 68.16 | 71.01 | 70.15 |

At ss tree_n stops about 0.35 V below the 1.08 V peak, and the diode-connected MN6 leaves it 0.1 points lower than MN5 does. The drop does not show at the outputs. In the same ss runs the gate's swing is 99.991% and its lowest held high 99.88% in every combination, and with 5 ns edges 99.996% and 99.94%. The pair charges the high evaluated node from PC, and the tree only has to hold the low side at an input that sits at 0 V, which an nmos passes without a drop.

### Width sweep in the frame before the half latch

We judge each size at ff with 5 ns edges, where the racing input is strongest against the frame, and at ss at 100 MHz, where the frame is slowest, as the design review asks of restoring devices (Design review of the architecture, Review of the changes after the first cells, R1). The table was produced by these commands.

```
python3 benches/prelayout/sizing_sweep.py --deck xor2n_5ns --corner ff --cells flq_xor2n_1 --groups MN,tree,on_tree,on_tree_n,MN+tree --scales min,2 --work build/prelayout_sweep_xor2n_5ns_ff
python3 benches/prelayout/sizing_sweep.py --deck xor2n --corner ss --cells flq_xor2n_1 --groups MN,tree,on_tree,on_tree_n,MN+tree --scales min,2 --work build/prelayout_sweep_xor2n_ss
python3 benches/prelayout/sizing_sweep.py --deck and2n_5ns --corner ff --cells flq_and2n_1 --groups MN,tree,on_tree,on_tree_n,MN+tree --scales min,2 --work build/prelayout_sweep_and2n_5ns_ff
python3 benches/prelayout/sizing_sweep.py --deck and2n --corner ss --cells flq_and2n_1 --groups MN,tree,on_tree,on_tree_n,MN+tree --scales min,2 --work build/prelayout_sweep_and2n_ss
```

The minimum is the generator's 0.30 um, which is the present size, so only the doubled width (0.60 um as two 0.30 um fingers, w = 0.6u ng = 2) differs from the nominal run. The groups are MN1 and MN2 (MN), all four tree devices (tree), the tree devices on tree (MN3, MN4, on_tree) and on tree_n (MN5, MN6, on_tree_n). Every run passed the word with no errors, and the P stages' swing stayed below 0.004%.

| devices at 0.60 um | XOR, ff 5 ns, gate held low | XOR, ff 5 ns, bufpy held high | XOR, ss 100 MHz, swing_gate_pct | AND, ff 5 ns, gate held low | AND, ff 5 ns, bufpy held high | AND, ss 100 MHz, swing_gate_pct |
|---|---|---|---|---|---|---|
| none | 0.57 | 98.70 | 99.9914 | 0.58 | 98.70 | 99.9914 |
| MN1, MN2 | 17.23 | 98.07 | 99.9905 | 17.74 | 98.07 | 99.9903 |
| MN3 to MN6 | 0.69 | 98.64 | 99.9920 | 0.70 | 98.64 | 99.9919 |
| MN3, MN4 | 0.67 | 98.64 | 99.9916 | 0.68 | 98.64 | 99.9915 |
| MN5, MN6 | 0.67 | 98.64 | 99.9916 | 0.65 | 98.67 | 99.9916 |
| MN1 to MN6 | 25.19 | 98.03 | 99.9911 | 26.50 | 98.03 | 99.9909 |

At ss every case held 99.88% high and 0.021% low at the gate, and the gate held 99.90% high at ff with 5 ns edges. The isolation devices set the race margin of the gates. With two fingers in MN1 and MN2, eval_n follows the falling input faster while the transmission gate is still open. In the cycles where a change of A flips Y the held high node of the XOR ends at 53.6 to 54.2% of VDD instead of 67.0 to 67.4%, and the held low reaches 17%, above the 10% that the mismatch row allows. The tree barely matters. Two fingers raise the tree node by 0.6 to 1.0 points at ss and move the swing by less than 0.001 points, and they cost a little of the 5 ns margin.

### Recommended sizes of the gates

| device | flq_xor2n_1 | flq_and2n_1 | reason |
|---|---|---|---|
| MN1, MN2 (isolation) | nmos 0.30/0.13, one finger | nmos 0.30/0.13, one finger | in the frame before, two fingers raised the held low output of the gate at ff with 5 ns edges from 0.57% to 17.2% (XOR) and from 0.58% to 17.7% (AND); on the half latch frame they change no held node of the XOR by more than 0.05 points |
| MN3 to MN6 (tree) | nmos 0.30/0.13, one finger | nmos 0.30/0.13, one finger | in the frame before, two fingers gained less than 0.001 points of swing at ss and raised the held low output at ff with 5 ns edges to 0.69% (XOR) and 0.70% (AND); on the half latch frame they change no held node of the XOR by more than 0.05 points |

Both are the generator's present sizes, and the frame devices, keepers included, keep the buffer's sizes.

### Limits of this study

- Every figure is pre-layout. The tree nodes carry no wiring here, and the race must be re-run on the extracted netlist.
- No mismatch was run. In the frame before, the isolation devices set the race margin of both gates, as the doubled MN1 and MN2 showed. On the half latch frame they no longer do at the nominal devices, but the mismatch study at ff with 5 ns edges must still include them and the keepers.
- The gate is the only N stage of its chain, and bufpy drives only 2 fF. The specification row puts XOR and AND among the N stages of one longer chain.
- On the half latch frame the gates ran at ss at 100 MHz only, not with 5 ns edges, and neither the width sweep at ss nor any sweep of flq_and2n_1 was run.
- The race of the frame before was traced cycle by cycle in the XOR runs only. The AND gate gives nearly the same figures (held low 0.58% against 0.57% at 5 ns), but its cycles were not read.
- Only whole fingers of the 0.30 um nmos row were tried. The device length was not swept.
- The tree level is a maximum over the rise and high quarters and says nothing about how fast the node gets there.
