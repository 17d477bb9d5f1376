# Stage energy of the first QAPG cells

We measure the energy of one QAPG stage on the extracted netlists, split it by source and by quarter of the PC cycle, and use the split to choose a holding stage. The benches run in `signoff run signoff/first.toml` at every corner, and the figures below come from those runs unless a row names another.

## Benches

| bench | deck | what it runs |
|---|---|---|
| stage_trap | benches/stage/stage_trap.sp | flq_bufn_1, flq_bufp_1, flq_bufn_1, flq_bufp_1 and a flq_bufn_1 load stage, trapezoidal PC of equal quarters, PC_N the exact complement |
| stage_sine | benches/stage/stage_sine.sp | the same chain with sinusoidal PC and PC_N that cross mid-rail where the trapezoid does (T/8 rising, 5T/8 falling) |
| stage_kit | benches/stage/stage_kit.sp | sg13g2_dlhq_1 and sg13g2_buf_1 stages on alternate phases of a two-phase clock, and a second chain with constant data whose phases come from two sg13g2_lgcp_1 gates with the enable low |
| hold_bufn, hold_bufp | benches/stage/hold.sp | a flq_bufp_1, flq_bufn_1, flq_bufp_1, flq_bufn_1 chain at 100 and 50 MHz with the data 1 0 0 1 1 0 1, measuring the middle flq_bufn_1 and flq_bufp_1, and one hold window of each with the deck's own meas |
| pc_stopped | benches/stage/pc_stopped.sp | one flq_bufn_1 and one flq_bufp_1 with PC low and PC_N high, at their operating point, in a transient after a running clock stops there, and at an operating point seeded with the levels that the transient leaves |
| stage_hand | benches/stage/hand.py | one flq_bufn_1 with 10 fF on each output, against estimates from its extracted netlist and the model card |

Every stage of the chains has its own PC, PC_N, VST and VDD sources (VDD and clock sources for the kit chain). The load stage has sources of its own, which are not written, so the sums hold four stages. Each run lasts four cycles, and the first two are left out. The input toggles every cycle (A changes in the middle of the low quarter, while the first N stage holds) or stays constant. The kit chain's clock edges take 100 ps, and each phase is high for 0.45 of the period, centred where the trapezoid crosses mid-rail.

Signoff supplies the extracted netlists of our cells and of the kit cells to every deck. It runs a bench only for a specification row and gives a goal only row figures, so the stage figures stand in stretch rows (stage_trap_energy, stage_trap_idle, stage_sine_energy, stage_kit_energy, stage_kit_idle, pc_stopped_vst), which print the typical corner and the range over the three.

## Accounting

benches/stage/energy.py reads the waveforms that each deck writes and integrates each source over each quarter (rise, high, fall, low) of every measured cycle, then divides by stages and cycles.

| source | line | counted in the stage energy |
|---|---|---|
| PC | net: delivered less returned | yes |
| PC | gross: delivered, nothing credited | no, printed beside net |
| PC_N | charge delivered while PC_N rises, times VDD | yes |
| kit clock | charge delivered while the clock rises, times VDD | yes |
| VST, VDD | net | yes |

energy_fj is the toggling chain at 100 MHz and idle_energy_fj the constant chain, and the 50 MHz figures carry `_50mhz` in their names. For the kit, idle_energy_fj is the gated chain with both clock gates counted, and idle_ungated_energy_fj the chain with constant data on ungated clocks, which no ratio uses. The first clock of every run must rise through the middle of its swing once a period at T/8, within T/40, or the run fails.

## Second calculations

### One flq_bufn_1 (stage_hand)

stage_hand simulates one flq_bufn_1 at 100 MHz and compares three figures with estimates from its extracted netlist and the model card of the corner. Each goal bounds the ratio to 0.71 to 1.41, so an error of a factor of 2 in either direction fails the run.

| figure, simulated / estimated | frame | typ | slow | fast |
|---|---|---|---|---|
| PC_N charge a cycle | transmission gate | 0.974 | 0.974 | 0.974 |
| PC_N charge a cycle | half latch | 1.002 | 1.002 | 1.002 |
| VST energy of a toggling cycle less a constant one | transmission gate | 1.034 | 1.017 | 1.097 |
| VST energy of a toggling cycle less a constant one | half latch | 1.059 | 0.970 | 1.192 |
| PC gross energy of the rise quarter, toggling | transmission gate | 1.445 | 1.481 | 1.444 |
| PC gross energy of the rise quarter, toggling | half latch | 1.701 | 1.810 | 1.671 |

The transmission-gate rows come from `signoff sim signoff/first.toml stage_hand` at commit 14979ee. The half-latch rows and every half-latch figure below come from `signoff run signoff/first.toml` on the tree of the half-latch landing (0.30/0.30 um keepers in flq_bufn_1). With the bench of commit 14979ee, stage_hand stopped at every corner of the half latch with "VST reaches boot1, eval, held through a channel", because the estimate then refused any rail that reached a group. The PC gross row misses at every corner, for the reasons given below. With 0.30/0.13 um keepers, in a run on the way to this landing, the VST row read 1.252, 1.107 and 1.487 and missed at fast, because the shorter keeper fights each write harder.

PC_N drives no device in the half latch and runs through each cell as a Metal3 strap, so its estimate holds wiring alone. Every extracted capacitance to PC_N takes the swing of the net on the other side, which is twice VDD for PC and one and a half VDD for an evaluated node, because the high one follows PC down in half of the cycles. A held node stands still. At typ the estimate is 2.176 fC (1.488 fC to PC, 0.688 fC to other nets) against 2.181 fC simulated. For a gate on PC_N the estimate still takes its oxide, overlap and fringe as it did for the transmission gate, where it gave 5.63 fC against 5.48 fC at typ at commit 14979ee.

The VST estimate covers what VST charges from its static supply in a toggling cycle. That is one rising output, whose 10 fF load and own capacitance take VST squared, and the held node that the keepers restore, whose charge in the edge that writes it takes VST. The held node's charge is found as the PC gross estimate below finds a group's. At typ the held node takes 9.13 fC (wiring 4.33, devices 4.53, junctions 0.27 fC) and the estimate is 27.45 fJ against 29.07 fJ simulated (the constant run draws -0.0002 fJ). Most of the difference is the keeper of the held node that the edge writes low. It stays on until the written node has risen past its threshold, and its current flows through the held node, the writer and the input device into the input. No capacitance holds this current, so the estimate leaves it out. It is 4.77 fJ a cycle at typ, 2.08 fJ at slow and 9.70 fJ at fast (vst_keep_other_fj), and without it the VST energy is 0.885, 0.876 and 0.902 times the estimate (vst_ratio_without_other, printed and not a row).

The PC gross estimate finds the nets that PC charges through a channel and joins them, through further channels, into two groups (eval, boot1 and held, and eval_n, boot2 and held_n in flq_bufn_1). A group may reach its data input and, through a pmos gated by a net of the other group, a high rail. Such a pmos is a keeper and the net it reaches is a kept net (held and held_n). With toggling data each rising edge writes one group from VSS to VDD and the kept net of the other group from VDD to VSS, so the estimate takes the mean of the two edges. PC charges the written group but its kept net, which the keeper charges from VST. Every capacitance between PC or those nets and another net takes its value times the change across it. That is VDD to a net that stands still, twice VDD to PC_N and to the kept net that falls, and nothing to the kept net that rises with them. This covers the extracted capacitors, the overlap and fringe of every gate edge across the boundary, the gate-bulk overlap, the junctions on PC and on the group, and the oxide of every channel that turns on or off during the edge, judged from the levels at its start and end. An output driven by an inverter from a net of known level takes the inverse level, and every other port but PC_N is taken to stand still. A ramp that charges Q in step with its own voltage delivers Q VDD / 2, not Q VDD, and this stands against the rise quarter of the toggling run. At typ the estimate is 12.34 fC and 7.41 fJ (gates on PC 2.14, wiring of PC 3.65, coupling to PC_N 1.49, junctions on PC 0.44, written group 4.63 fC).

The estimate refuses a cell it does not cover, such as a group that a low rail or PC_N reaches through a channel, a high rail reached through anything but a pmos gated by the other group, a keeper gated by a net that no keeper of the other group holds, a kept net that PC also reaches through a channel, a pmos gated by PC, or a count of groups other than two. It finds everything by its connection to PC and the rails, reads no device name and takes no keeper size.

We give the held node to the keepers for two reasons. The writer is an nmos on PC, so it passes a rising level only up to PC less its threshold and stops conducting as the held node nears that level. The keeper turns on as soon as the other held node falls below VST less the pmos threshold, early in the edge, and with its full gate drive it takes the held node the rest of the way. The split below bears this out. In the rise quarter the writers pass 2.48, 2.56 and 2.57 fC from the evaluated node into the held node (writer_rise_fc), and the keepers deliver 5.24, 2.00 and 6.27 fC. At typ and fast the two together make 85 and 87% of the held node's estimated 9.13 and 10.20 fC, and the keeper tops the node up later in the cycle (6.26 and 7.17 fC over the cycle). At slow the keeper is still charging the held node at the end of the rise quarter and delivers 5.34 fC over the cycle. Counting the held nodes as PC's instead would put the PC gross ratio at 0.98, 1.05 and 0.95 (the two estimates added), inside the band, but it would count about 5 fC at typ that PC does not deliver, so we did not adopt it.

To show where the charge goes, the bench splits the rise quarter by path. It runs its deck on a copy of the extracted netlist, written into the run folder, with a 0 V source in series with the PC end of every channel on PC, the VST end of every keeper, and the held end of every other channel on a kept net (the writers). Like the estimate, it finds these devices by connection. In flq_bufn_1 the channels on PC are the two pmos of the cross-coupled pair, one into each group. In every measured cycle the group whose nets at the far end of those channels rise by more than half of VDD in the rise quarter is the written one, and each group must be written in half of the cycles. The rest is PC's own source less the channels, which leaves the gates, wiring and junctions on PC. In fJ and fC a cycle, toggling:

| path | figures | typ | slow | fast |
|---|---|---|---|---|
| PC, channel into the written group, rise quarter | pc_rise_write_fj, pc_rise_write_fc | 5.11, 5.55 | 4.67, 5.15 | 5.63, 6.03 |
| PC, channel into the other group, rise quarter | pc_rise_other_fj, pc_rise_other_fc | 3.30, 3.68 | 2.88, 3.55 | 4.16, 4.14 |
| rest of PC, rise quarter | pc_rise_rest_fj, pc_rise_rest_fc | 4.19, 7.02 | 3.32, 6.23 | 5.19, 7.85 |
| PC, rise quarter | pc_net_rise_fj, pc_rise_charge_fc | 12.60, 16.26 | 10.87, 14.92 | 14.98, 18.02 |
| VST, keeper of the written group, rise quarter | vst_keep_write_rise_fj, vst_keep_write_rise_fc | 6.29, 5.24 | 2.16, 2.00 | 8.27, 6.27 |
| VST, keeper of the written group, cycle | vst_keep_write_fj, vst_keep_write_fc | 7.51, 6.26 | 5.77, 5.34 | 9.47, 7.17 |
| VST, keeper of the group written low, cycle | vst_keep_other_fj, vst_keep_other_fc | 4.77, 3.98 | 2.08, 1.92 | 9.70, 7.35 |
| writers into the written held node, rise quarter | writer_rise_fc | 2.48 | 2.56 | 2.57 |

PC's net energy in the rise quarter equals its gross (pc_gross_rise_fj) at every corner, because PC takes nothing back while it rises. With 0.30/0.13 um keepers we reran each corner's deck on the unmodified netlist, outside the bench, and the sources moved none of the PC_N, VST and PC figures of the toggling run by more than 7e-6 of its value. That check was not repeated with the adopted keepers.

The PC gross figure misses for two reasons.

- The pmos of the pair on the side written low conducts, as it did with the transmission gate. Its gate (boot1 when eval is written) charges from the written node through an nmos on PC, so it never rises above PC less the nmos threshold, and the pmos keeps that much gate drive. Its current flows from PC through the low evaluated node and its input device into the input. The estimate holds capacitance only and leaves it out. Without it the rise quarter stands at 1.26, 1.33 and 1.21 times the estimate (pc_gross_ratio_without_other, printed and not a row).
- The channel into the written group costs 5.11 fJ at typ against the 2.78 fJ of the group term at Q VDD / 2. It carries the 2.48 fC that the writers pass on into the held node, which the estimate gives to the keepers, and it charges late. Its pmos stays off until the old high side has discharged through its input device, so the group takes its charge at 0.92 V on average (pc_rise_write_fj over pc_rise_write_fc), against the 0.60 V of a ramp. The estimate also takes the boot node to VDD, though a probe outside the bench saw it reach only 0.66 to 0.68 V by the end of the rise at typ.

A swapped edge or a factor of 2 lands outside the band. The fall quarter's gross is 0.0004 fJ at typ, and PC_N's rising charge times VDD (2.62 fJ at typ) is 0.35 of the estimate. tests/test_stage_hand.py shows both on a capacitor of known value, and the estimates of the half latch on a stand-in cell whose every term is worked out by hand. With constant data the pair does not flip and the rise quarter takes 6.23 fJ at typ (pc_gross_idle_rise_fj), but the written group then starts from the level it kept, so the estimate does not describe that run.

### Kit stage against the kit's Liberty

The kit stage is compared with the kit's own Liberty of the corner, sg13g2_stdcell_<corner>.lib, whose conditions equal the corner's. benches/stage/kit_liberty.py runs after energy.py in the post of stage_kit, so it reads the same toggling 100 MHz run, and benches/stage/liberty.py reads the library. The goal on hand_kit_liberty_ratio bounds liberty_ratio, the simulated stage energy over the estimate, to 0.71 to 1.41.

D changes while its latch is opaque, so Q follows the rising edge of GATE through the GATE-to-Q arc, and GATE falls with D equal to Q. Every node toggles once a cycle and rises once in two. A cycle of the estimate holds:

- GATE's rise_capacitance times VDD squared, which is what the clock account of energy.py counts,
- the GATE pin's own rise_power and fall_power, the rise_power also on the edge where Q switches,
- the mean of the GATE-to-Q rise_power and fall_power, at the buffer's A capacitance,
- the mean of the D pin's rise_power with Q low and fall_power with Q high, each from the `when` group that holds with GATE low,
- the mean of the A-to-X rise_power and fall_power, at the next latch's D capacitance,
- half of the rise capacitance of A and D times VDD squared, for the rising edges of Q and X.

Every table is read at 60 ps, which is the bench's 100 ps edge between the library's 20 and 80% thresholds (derate 1). The inner edges are sharper, and reading D and A at the tables' first index point (18.6 ps) moves the estimate by under 0.3 fJ. A point outside a table's index fails. No wiring is added, because the deck joins the pins directly, and leakage (0.02 fJ a cycle at most) is left out.

| fJ a stage a cycle | typ | slow | fast |
|---|---|---|---|
| GATE capacitance times VDD squared | 3.72 | 2.82 | 4.87 |
| GATE pin, rising edge | 8.18 | 7.08 | 9.72 |
| GATE pin, falling edge | 14.84 | 11.90 | 18.64 |
| GATE to Q | 12.89 | 9.74 | 16.59 |
| D pin | 3.59 | 2.73 | 4.37 |
| A to X | 5.55 | 4.48 | 6.95 |
| Q and X rising | 3.32 | 2.52 | 4.32 |
| estimate | 52.09 | 41.27 | 65.46 |
| simulated (stage_kit energy_fj) | 51.06 | 40.90 | 64.30 |
| liberty_ratio | 0.980 | 0.991 | 0.982 |

The figures come from `signoff sim signoff/first.toml stage_kit --corner CORNER` at each corner, on the tree of commit d2cf6d6 with this comparison uncommitted. The clock alone is 1.010, 0.945 and 1.023 times the GATE capacitance term (liberty_clock_ratio), and VDD 0.978, 0.994 and 0.979 times the rest (liberty_vdd_ratio). A second goal, on hand_kit_clock_ratio, bounds the clock ratio to the same band, because it catches what the total cannot: clock charge counted on the falling edge would be negative, and a clock pin dropped or counted twice lands outside. Split by quarter with the same terms, the estimate puts 24.2, 23.3 and 0.9 fJ of VDD in the rise, fall and low quarters at typ, where the run gives 23.5, 22.7 and 1.0 fJ. Only the first stage's D changes in the low quarter, so that quarter checks the D pin term alone.

We read the GATE-to-Q tables as leaving out the clock inverters, which the GATE pin's own tables hold. Read the other way, the estimate loses the 8.18 fJ of the rising edge and the typical ratio becomes 1.16, which is inside the band, so the band does not settle that reading. It does not catch an error in a single small term either. At typ, counting C V^2 on every edge of Q and X gives 0.922, dropping the GATE capacitance 1.056, dropping the D pin 1.053, taking GATE's fall capacitance for the clock 1.005, and counting the GATE-to-Q arc on both clock edges 0.786. A swapped rise and fall table goes unseen, because every node takes one rising and one falling edge in two cycles, so both tables enter the sum in the same share. Halving or doubling the estimate (1.96, 0.49), dropping the GATE pin's tables (1.76) and counting the rise and the fall table of every internal arc in each cycle (0.53) fall outside the band. Each of these keeps its side of the band at slow and fast.

### Hold benches and the stopped clock

The hold benches and pc_stopped carry second calculations of their own, each a ratio with goals of 0.71 to 1.41 (hand_hold_bufn_ratio, hand_hold_bufp_ratio, hand_stopped_ratio). The figures below come from `signoff sim signoff/first.toml BENCH` for hold_bufn, hold_bufp and pc_stopped, at commit 14979ee for the transmission gate and on the tree of commit 14979ee with the half latch in both gate types (keepers of 0.30/0.13 um) and this change uncommitted for the half latch.

#### Held-node level

hold.sp measures one hold window itself in its 50 MHz run, with `meas tran` on its own vectors, and takes the window and the stored bit from its parameters and data word. For flq_bufn_1 it reads held of x2 through the low quarter of cycle 5, which stores bit 4 (1), and for flq_bufp_1 held of x3 through the high quarter of cycle 4, which stores bit 2 (0). In both windows the next half cycle writes the other bit. The deck prints the worst level as % of VST away from the rail of the other bit (meas_bufn_pct, meas_bufp_pct), with the window and the bit. hold.py finds the same window among its own, fails if it has none there or takes another bit from the source, and prints its own level of that window (window_pct) and meas_ratio, its figure over the deck's.

| cell | corner | transmission gate, hold.py and meas, % of VST | half latch, hold.py and meas, % of VST | meas_ratio, both frames |
|---|---|---|---|---|
| flq_bufn_1 | typ | 63.881 | 99.957 | 1.000 |
| flq_bufn_1 | slow | 64.499 | 99.936 | 1.000 |
| flq_bufn_1 | fast | 59.467 | 99.971 | 1.000 |
| flq_bufp_1 | typ | 63.526 | 99.979 | 1.000 |
| flq_bufp_1 | slow | 65.380 | 99.968 | 1.000 |
| flq_bufp_1 | fast | 59.249 | 99.983 | 1.000 |

Both sides read the same samples, so they agree to the sixth digit, and the ratio guards against a reading error rather than a numerical one. To check the windows on the half latch, we listed PC, A and both held nodes of x2 and x3 at the end of every quarter of the 50 MHz run at typ. Each deck window lies in a quarter in which PC rests on the rail that holds the cell, and its held node stores the bit that the data word gives, so hold.py and the deck read the right windows and samples on the half latch and neither was changed. Over every window, hold_bufn read 99.82, 99.75 and 99.88% and hold_bufp 99.90, 99.82 and 99.92% at typ, slow and fast (pct), so both hold rows now pass.

From the waveforms of the same runs we computed what the ratio would have been after each slip on the deck's side (hold.py's figure over the slipped one). The same slip on hold.py's side gives the reciprocal.

| slip | frame | flq_bufn_1 typ, slow, fast | flq_bufp_1 typ, slow, fast |
|---|---|---|---|
| held_n read for held | transmission gate | -17.5, -14.5, -35.6 | -14.3, -13.6, -18.1 |
| held_n read for held | half latch | -9.9, -8.5, -11.9 | -9.4, -8.6, -11.0 |
| stored bit swapped | transmission gate | 1.80, 1.86, 1.47 | 1.77, 1.94, 1.45 |
| stored bit swapped | half latch | 1.6e5, 9.2e4, 2.6e5 | 3.2e5, 3.7e5, -6.0e5 |
| window half a cycle late | transmission gate | 270, 216, 208 | 181, 210, 139 |
| window half a cycle late | half latch | 468, 373, 379 | 287, 330, 234 |
| window half a cycle early | transmission gate | 0.64, 0.65, 0.60 | 0.64, 0.66, 0.59 |
| window half a cycle early | half latch | 1.000, 1.000, 1.000 | 1.000, 1.000, 1.000 |

With the transmission gate every slip falls outside 0.71 to 1.41, the swapped bit at fast only just. With the half latch the held node that the deck reads stands within 0.05% of VST of its rail both in its window and half a cycle earlier, in the quarter in which the cell has just written the same bit, so an early window gives 1.000 in both cells. hold.py still catches that slip, because it fails when the deck's window is not one of its own, and tests/test_stage_hold.py plants it for both cells.

The held node of flq_bufp_1 that stores 1 has no keeper, and PC's closing edge lifts it above VST by coupling. It stands at 1.28 to 1.30 V of 1.20 V at typ through its hold windows and at 1.40 to 1.41 V of 1.32 V at fast (held_high_50mhz_v and held_high_100mhz_v of hold_bufp). The rows count that level as held.

With the adopted keepers (0.30/0.30 um in flq_bufn_1, 0.30/0.13 um in flq_bufp_1), `signoff run signoff/first.toml` on the tree of the half-latch landing reads window_pct of 99.896, 99.847 and 99.925% for flq_bufn_1 and 99.979, 99.968 and 99.983% for flq_bufp_1 at typ, slow and fast, meas_ratio 1.000 everywhere, and pct (hold_bufn, hold_bufp) of 99.63, 99.43 and 99.72% and 99.90, 99.82 and 99.92%. The slip table above was not repeated with the adopted keepers.

#### Stopped-clock VST current

pc_stopped first finds the operating point with PC low and PC_N high. It then runs a transient in which PC and PC_N start in the high quarter, run four cycles at 100 MHz and stop with PC low, and averages the VST current of both cells from 40 to 60 ms after the last falling edge (tran_vst_ua, mean a gate). With the transmission gate this transient and the operating point described the same state, and tran_ratio, their ratio, was 0.99999, 1.00000 and 0.99999 at typ, slow and fast (1.87346, 7.98e-4 and 7.06024 uA a gate in the transient).

The half latch has more than one operating point with PC low, and the unseeded one is not the state that a stopped clock leaves.

| corner | unseeded op, held and held_n of flq_bufn_1, V | unseeded op, held and held_n of flq_bufp_1, V | transient end, flq_bufn_1, V | transient end, flq_bufp_1, V |
|---|---|---|---|---|
| typ | 1.187, 1.152 | 0.0353, 0.0353 | 1.187, 1.152 | 0.0787, 0.0085 |
| slow | 1.0785, 1.0785 | 0.126, 0.0115 | 1.0785, 1.0785 | 0.126, 0.0115 |
| fast | 1.256, 1.257 | 0.0889, 0.0889 | 1.320, 1.011 | 0.0012, 0.194 |

At fast the unseeded op holds both held nodes of flq_bufn_1 high and draws 1.06e-4 uA a gate, while the transient leaves held_n at 1.011 V and draws 0.0273 uA, 258 times as much (op_ratio). At typ the flq_bufp_1 nodes differ and op_ratio is 1.21. The transient is the physical figure, so the stretch row pc_stopped_vst now reads tran_vst_ua. The second calculation of the same state is a second operating point, seeded with a .nodeset of the levels that the transient leaves on the held, evaluated and boot nodes of both cells (seeded_vst_ua). The .nodeset stands in an `.if` on a parameter that the deck sets only after the transient, so the first op and the transient run without it. seeded_ratio, the transient's current over the seeded op's, stands in hand_stopped_ratio.

| corner | transmission gate, transient, uA a gate | half latch, unseeded op | half latch, transient (pc_stopped_vst) | half latch, seeded op | seeded_ratio |
|---|---|---|---|---|---|
| typ | 1.87346 | 5.05e-5 | 6.13e-5 | 6.13e-5 | 0.999996 |
| slow | 7.98e-4 | 3.87e-4 | 3.87e-4 | 3.87e-4 | 0.999999 |
| fast | 7.06024 | 1.06e-4 | 0.0273 | 0.0273 | 1.000 |

The seeded op lands on the transient's levels to four digits at every corner, so the transient has settled into a state that holds in DC. A transient that had not settled would stand apart from it, as the test on a stand-in cell with a slowly leaking node shows. In a copy of the deck that wrote the currents, the mean over the millisecond from 1, 10 and 20 ms after the stop, against the mean from 40 to 60 ms, was 1.32, 1.0010 and 1.0004 at typ, 1.0038, 1.0001 and 1.0000 at slow, and 1.069, 1.0001 and 1.0000 at fast, so the window still starts well after the current has settled. The seeded op adds one operating point a corner, and the bench took 6.7 core-seconds over the three corners.

With the adopted keepers the same run of `signoff run signoff/first.toml` gives these figures. flq_bufn_1 stores 1 on held in the bench, and by the end of the transient held_n, which stored 0, has leaked up to 1.20 V at typ (held at 1.05 V), to the level of held at slow and to 0.80 V at fast, where the holding inverter it drives conducts.

| corner | unseeded op, uA a gate | transient (pc_stopped_vst), uA a gate | seeded op, uA a gate | seeded_ratio | op_ratio | transient end, held and held_n of flq_bufn_1, V |
|---|---|---|---|---|---|---|
| typ | 6.60e-5 | 3.29e-4 | 3.29e-4 | 0.99998 | 4.98 | 1.045, 1.199 |
| slow | 3.86e-4 | 3.86e-4 | 3.86e-4 | 1.00000 | 1.00 | 1.079, 1.079 |
| fast | 5.49e-4 | 1.564 | 1.564 | 0.99999 | 2850 | 1.320, 0.800 |

## Where the energy goes

Before the change, at typ and 100 MHz, a QAPG stage spent 30.1 fJ a cycle toggling and 11.3 fJ with constant input (trapezoid). Our figures agree with an earlier probe outside the project (29.7 and 10.5 fJ) within 1.3% toggling and 8% constant, and we keep ours. Split by quarter, in fJ a stage a cycle:

| toggling, trapezoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 10.64 | 2.63 | -7.94 | 0.00 | 5.33 |
| PC gross | 10.64 | 2.63 | 0.00 | 0.00 | 13.27 |
| PC_N | 0.00 | 0.00 | 7.38 | 0.00 | 7.38 |
| VST | 0.94 | 0.47 | 11.96 | 4.00 | 17.36 |
| VDD | -1.33 | -0.02 | 1.34 | -0.01 | -0.01 |
| stage energy | | | | | 30.07 |

| constant input, trapezoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 7.42 | 0.83 | -7.15 | 0.00 | 1.10 |
| PC_N | 0.00 | 0.00 | 7.54 | 0.00 | 7.54 |
| VST | -2.22 | 0.43 | 3.42 | 1.06 | 2.68 |
| stage energy | | | | | 11.33 |

Split by stage type, an N stage draws three times the VST energy of a P stage with toggling data (26.5 against 8.5 fJ a cycle) and twice with constant data (3.7 against 1.7 fJ):

- An N stage draws 16.6 fJ from VST in the fall quarter and 8.0 fJ in the low quarter with toggling data, but 4.2 and 2.1 fJ with constant data. The P stage after it evaluates in the fall quarter and is transparent in the low quarter, and its evaluated and held nodes charge from the N stage's output through the isolation devices and the transmission gate. That part moves with the data, and it is the largest single term.
- The rest of the N stage's low-quarter draw (about 2 fJ) also flows with constant data. The held high node of flq_bufn_1 falls to about 0.78 V while PC falls (hold_bufn below), and its holding inverter conducts from VST through the low quarter.
- PC_N costs 6.6 fJ a cycle for each flq_bufn_1 and 8.2 to 8.5 fJ for each flq_bufp_1, the same with either data. It all flows on the rising edge, and nearly three quarters of the flq_bufn_1 charge is wiring, of which the coupling to PC at twice VDD is the largest term.
- VST gives charge back in the rise quarter with constant data (-2.2 fJ), and VDD gives back in the rise quarter what it takes in the fall quarter. Both are couplings to PC, which a supply with a regulator cannot store.

With the half latch in both gate types (the adopted keepers, below), the same split at typ and 100 MHz reads as follows. The runs are those of the keeper sweep (`keeper_sweep.py run n300_p130` for the half latch and `keeper_sweep.py run landed` for the frame as landed, which has the 0.30 um pull-ups), and the frame as landed is given in brackets.

| toggling, trapezoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 9.36 (10.44) | 2.63 (2.62) | -6.45 (-7.80) | 0.00 (0.00) | 5.54 (5.26) |
| PC gross | 9.36 (10.44) | 2.63 (2.62) | 0.00 (0.00) | 0.00 (0.00) | 11.99 (13.06) |
| PC_N | 0.00 (0.00) | 0.00 (0.00) | 2.74 (7.40) | 0.00 (0.00) | 2.74 (7.40) |
| VST | 4.74 (0.36) | 0.20 (0.60) | 15.81 (11.20) | 4.16 (3.59) | 24.91 (15.74) |
| VDD | -1.80 (-1.33) | -0.03 (-0.02) | 2.00 (1.37) | -0.18 (-0.02) | -0.00 (-0.01) |
| stage energy | | | | | 33.19 (28.40) |

| constant input, trapezoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 6.10 (7.39) | 0.84 (0.83) | -5.84 (-7.11) | 0.00 (0.00) | 1.10 (1.11) |
| PC_N | 0.00 (0.00) | 0.00 (0.00) | 2.73 (7.55) | 0.00 (0.00) | 2.73 (7.55) |
| VST | -3.93 (-2.37) | -0.01 (0.54) | 3.83 (3.18) | 0.29 (0.59) | 0.17 (1.95) |
| stage energy | | | | | 4.00 (10.60) |

| toggling, sinusoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 6.64 (7.49) | 2.56 (2.48) | -4.88 (-5.87) | -0.13 (-0.13) | 4.19 (3.96) |
| PC gross | 6.64 (7.49) | 3.75 (4.03) | 0.00 (0.00) | 0.12 (0.14) | 10.50 (11.66) |
| PC_N | 0.00 (0.00) | 0.40 (1.08) | 1.94 (5.18) | 0.39 (1.15) | 2.72 (7.40) |
| VST | 4.87 (1.43) | 1.87 (0.66) | 11.08 (9.40) | 8.95 (3.57) | 26.77 (15.06) |
| VDD | -1.27 (-0.90) | 0.01 (-0.03) | 1.44 (0.92) | -0.19 (0.01) | -0.01 (0.00) |
| stage energy | | | | | 33.68 (26.43) |

| constant input, sinusoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 4.38 (5.21) | 0.60 (0.79) | -4.25 (-5.08) | -0.01 (-0.02) | 0.72 (0.91) |
| PC_N | 0.00 (0.00) | 0.40 (1.07) | 1.93 (5.33) | 0.40 (1.14) | 2.73 (7.54) |
| VST | -2.97 (-1.26) | -0.02 (0.61) | 2.81 (2.48) | 0.18 (1.23) | 0.00 (3.07) |
| stage energy | | | | | 3.45 (11.52) |

- With constant data VST now draws 0.17 fJ a cycle with the trapezoid and nothing with the sinusoid, against 1.95 and 3.07 fJ. No held node sits between the rails, so no holding inverter conducts through the hold phase, and the constant-data energy is PC's net loss and PC_N's coupling.
- PC_N drives no device, and its charge is the strap's coupling to PC and to the other nets: 2.18 fC a cycle for each flq_bufn_1 and 2.38 fC for each flq_bufp_1 at typ, against 5.47 and 6.86 fC with the transmission gates (benches/stage/by_cell.py on the toggling trapezoid runs, 1.97 and 2.14 fC at slow, 2.40 and 2.60 fC at fast). It is still counted as a CMOS driver from VDD would pay, and it is now the largest share of the constant-data energy.
- VST with toggling data rose by 9.2 fJ, all of it in the N stages (43.8 against 23.8 fJ a cycle for each flq_bufn_1, while flq_bufp_1 fell from 7.7 to 6.0 fJ). In the rise quarter the keeper of the node that is written low conducts from VST through that node, its writer and its input device until the other node has risen past the keeper's threshold, and in the fall and low quarters the next P stage evaluates from this stage's outputs as before.

## Candidates

Each candidate was first measured by editing the extracted cell netlists of the stage_trap runs of the design before the change, with benches/stage/holding_candidates.py. Those netlists keep the wiring of the original layout, so a candidate that removes devices keeps their wiring there. The two candidates that could be drawn were then generated, checked by DRC, LVS and abutment, extracted, and run on the benches themselves.

Each cell gives the stage energy in fJ a stage a cycle: toggling and constant at 100 MHz, then toggling and constant at 50 MHz. The runs are those of `python3 benches/stage/holding_candidates.py energy --run RUN --candidate all` on the three corner folders of `signoff sim signoff/first.toml stage_trap` at commit 484cdff, the design before the change. `holding_candidates.py list` prints what each name changes.

| candidate | change | typ | slow | fast | verdict |
|---|---|---|---|---|---|
| base | the frame before the change | 30.07, 11.33, 37.65, 16.83 | 22.13, 8.16, 23.98, 9.99 | 58.21, 32.67, 112.20, 64.37 | reference |
| pullup_030 | holding pull-ups 0.30 um | 28.42, 10.62, 33.87, 14.57 | 21.37, 7.88, 22.30, 9.08 | 51.68, 27.76, 94.63, 52.15 | all 12 lower; drawn and adopted |
| half_n_015_06 | N half latch, keepers 0.15/0.6 | 29.50, 9.13, 33.85, 11.10 | 22.28, 6.88, 23.18, 7.41 | 47.96, 18.72, 67.39, 31.38 | slow 22.28 against 22.13; a 0.15 um keeper holds no contact |
| half_n_015_03 | N half latch, keepers 0.15/0.3 | 29.53, 9.13, 34.23, 11.10 | 22.18, 6.87, 23.28, 7.41 | 48.09, 18.72, 67.88, 31.38 | slow 22.18 against 22.13; a 0.15 um keeper holds no contact |
| half_n_015_013 | N half latch, keepers 0.15/0.13 | 30.44, 9.12, 36.17, 11.10 | 22.44, 6.87, 23.82, 7.41 | 50.52, 18.72, 73.43, 31.38 | typ and slow toggling higher |
| half_n_03_013 | N half latch, keepers 0.30/0.13 | 31.35, 8.92, 37.70, 10.86 | 23.14, 6.87, 24.84, 7.41 | 52.04, 18.72, 76.01, 31.38 | typ and slow toggling higher; drawn, see below |
| half_n_03_026 | N half latch, keepers 0.30/0.26 | 31.04, 9.12, 36.60, 11.10 | 23.19, 6.87, 24.69, 7.41 | 50.65, 18.72, 72.41, 31.38 | typ and slow toggling higher |
| half_n_056_013 | N half latch, keepers 0.56/0.13 | 34.20, 9.05, 42.74, 10.98 | 24.60, 6.87, 27.34, 7.41 | 57.53, 18.72, 85.32, 31.38 | toggling higher except at fast |
| half_both | half latch in both types, keepers 0.15/0.6 | 32.86, 7.45, 37.40, 7.66 | 24.38, 6.19, 25.86, 6.29 | 47.47, 9.83, 58.59, 10.56 | typ and slow toggling higher |
| half_n_keep_p | N half latch, P keepers beside its PC_N gates, 0.15/0.6 | 37.86, 10.96, 43.73, 14.08 | 27.56, 7.84, 29.32, 9.13 | 54.58, 17.14, 69.98, 24.37 | toggling higher |
| keep_both | keepers beside the PC_N gates in both types, 0.15/0.6 | 40.48, 13.33, 47.56, 18.00 | 29.52, 9.22, 31.68, 11.21 | 58.52, 21.43, 76.87, 31.94 | toggling higher |
| clocked_n | N keepers in series with a pmos on PC, 0.30/0.13 | 35.50, 9.13, 42.46, 11.11 | 25.83, 6.88, 28.33, 7.42 | 58.70, 18.73, 87.27, 31.39 | toggling higher |
| clocked_both | clocked keepers in both types, 0.15/0.6 | 40.48, 7.66, 47.52, 7.84 | 28.97, 6.35, 31.89, 6.42 | 61.68, 10.48, 83.81, 11.22 | toggling higher |
| nokeep_n | N PC_N gates removed, no keeper | 53.11, 23.78, 76.09, 40.30 | 34.99, 15.74, 42.78, 22.91 | 103.50, 45.66, 188.70, 85.76 | higher everywhere |
| narrow_pcn | PC_N transmission gates 0.15 um in both types | 30.73, 12.06, 41.24, 20.27 | 21.31, 7.58, 23.68, 9.76 | 68.97, 42.24, 144.10, 88.02 | higher at typ and fast |

### Holding pull-up at 0.30 um: adopted

The holding inverters' pmos (MPO1, MPO2) of every cell went from 0.56 to 0.30 um. The generator now draws a device narrower than its row centred on the row's contact line, and a diffusion holds one width, so a 0.30 um pull-up stands in a diffusion of its own or beside another 0.30 um device. No cell changed its width.

Stage energy on the benches, fJ a stage a cycle, before and after (toggling at 100 MHz, constant at 100 MHz, toggling at 50 MHz, constant at 50 MHz):

| bench | corner | before | after |
|---|---|---|---|
| stage_trap | typ | 30.07, 11.33, 37.65, 16.83 | 28.40, 10.60, 33.82, 14.54 |
| stage_trap | slow | 22.13, 8.16, 23.98, 9.99 | 21.36, 7.88, 22.28, 9.07 |
| stage_trap | fast | 58.21, 32.67, 112.18, 64.37 | 51.61, 27.70, 94.40, 52.00 |
| stage_sine | typ | 28.50, 12.40, 36.83, 18.34 | 26.43, 11.52, 32.35, 15.74 |
| stage_sine | slow | 20.47, 7.69, 22.77, 9.65 | 19.50, 7.34, 20.76, 8.59 |
| stage_sine | fast | 58.52, 31.96, 129.76, 64.45 | 50.72, 27.01, 105.61, 51.68 |

Every one of the 24 figures is lower. The split at typ, 100 MHz, toggling, trapezoid, after the change:

| after, toggling, trapezoid | rise | high | fall | low | cycle |
|---|---|---|---|---|---|
| PC net | 10.44 | 2.62 | -7.80 | 0.00 | 5.26 |
| PC gross | 10.44 | 2.62 | 0.00 | 0.00 | 13.06 |
| PC_N | 0.00 | 0.00 | 7.40 | 0.00 | 7.40 |
| VST | 0.36 | 0.60 | 11.20 | 3.59 | 15.74 |
| VDD | -1.33 | -0.02 | 1.37 | -0.02 | -0.01 |
| stage energy | | | | | 28.40 |

The saving is VST alone (17.36 to 15.74 fJ toggling, 2.68 to 1.95 fJ constant). The narrower pull-up conducts less while the held high node of flq_bufn_1 sits low, and it loads the held nodes with less gate and the outputs with less drain.

The race at ff with 5 ns edges and PC_N 0.3 ns late passes on the pre-layout views with the new pull-ups (`python3 benches/prelayout/run_prelayout.py --decks chain_5ns,xor2n_5ns,and2n_5ns --corners-5ns ff`): every word is correct, and the lowest held high output is 97.6% of VST in the buffer chain and 97.8% after the gates (98.5% before). The change adds no restoring device, so it needs no write margin.

### Half latch on the N-type frame: not adopted

The nmos on PC alone writes the held nodes of every N-type cell, and a cross-coupled pair of 0.30 um pmos keepers from VST restores the high one. No N-type device is then driven by PC_N. benches/stage/candidates/half_latch.patch holds the change as it was measured, with the holding pull-ups still at 0.56 um, and applies to commit 14979ee. It passes DRC, LVS and abutment and costs 3 sites in each N-type cell (flq_bufn_1 19, flq_xor2n_1 23, flq_and2n_1 25), because the keeper diffusion may not stand above an nmos terminal that the VST drop would cross.

| bench | corner | before | half latch |
|---|---|---|---|
| stage_trap | typ | 30.07, 11.33, 37.65, 16.83 | 32.66, 7.64, 39.49, 9.58 |
| stage_trap | slow | 22.13, 8.16, 23.98, 9.99 | 23.99, 5.83, 26.01, 6.37 |
| stage_trap | fast | 58.21, 32.67, 112.18, 64.37 | 54.06, 17.17, 78.64, 29.82 |
| stage_sine | typ | 28.50, 12.40, 36.83, 18.34 | 32.04, 7.23, 39.87, 9.18 |
| stage_sine | slow | 20.47, 7.69, 22.77, 9.65 | 23.01, 5.28, 25.68, 5.81 |
| stage_sine | fast | 58.52, 31.96, 129.76, 64.45 | 54.37, 15.97, 80.70, 28.55 |

It holds the held nodes of flq_bufn_1 at 99.8% of VST at every corner (hold_bufn 99.83, 99.76 and 99.88%) and cuts the constant-data energy by a third at typ and by half at fast. PC_N falls from 6.6 to 2.6 fJ a cycle for each flq_bufn_1, which is the strap's coupling to PC alone. On the pre-layout views its race at ff with 5 ns edges and PC_N 0.3 ns late passes with 0.30/0.13 and 0.30/0.26 um keepers, every word correct and the lowest held high output at 99.4% of VST (`holding_candidates.py race`). It raises the toggling energy at typ and slow, because the keeper of the node that is written low stays on until the other node has followed the evaluated node up with PC, so each write fights it for most of the rise quarter (an N stage draws 13.8 fJ from VST in the rise quarter, against 1.9 fJ before). We did not adopt it. For a counter that idles in nearly every cycle it would be the better stage, and the rule for adopting a change would have to weigh the idle energy for it to count.

The write margin of its keepers was not measured. A probe that shifted the keepers' and writers' thresholds by 60 mV through a `delvto` on the instance lines gave the same figures as no shift, because the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits take no such parameter, so that probe is void.

### Half latch in both gate types: adopted

The device on PC that opens the gate now writes the held nodes alone (nmos MT1 and MT2 in an N-type gate, pmos in a P-type gate), and a cross-coupled keeper pair restores the rail that this device passes poorly: pmos keepers MK1 and MK2 from VST in an N-type gate, nmos keepers to VSS in a P-type gate. No device takes PC_N. The strap and the port stay, so that rows and blocks are unchanged, and PC_N now carries only the strap's coupling.

A keeper is 0.30 um wide, the least width that holds a contact, and is weakened by its length. The two types were swept apart, on cells drawn by the generator and checked by DRC, LVS, abutment and the LEF check, then extracted and run on stage_trap, stage_sine, hold_bufn and hold_bufp at every corner. benches/stage/keeper_sweep.py builds each point in a copy of the project and runs those benches in it. A point nN_pP has N-type keepers of N nm and P-type keepers of P nm. The table gives the stage energy in fJ a stage a cycle, the counter mix (0.25 of the toggling plus 0.75 of the constant-data energy), the hold rows in % of VST and the widths in sites. It comes from `python3 benches/stage/keeper_sweep.py run POINT` on the tree of commit 14979ee with the half latch uncommitted, and landed is that commit as it is.

| point | sites (bufn, bufp, xor2n, and2n) | corner | trapezoid: toggling, constant at 100 / 50 MHz | mix at 100, 50 MHz | sinusoid: toggling, constant at 100 / 50 MHz | mix at 100, 50 MHz | hold_bufn, hold_bufp |
|---|---|---|---|---|---|---|---|
| landed | 16, 18, 20, 22 | typ | 28.40, 10.60 / 33.82, 14.54 | 15.05, 19.36 | 26.43, 11.52 / 32.35, 15.74 | 15.25, 19.89 | 63.22, 63.31 |
|  |  | slow | 21.36, 7.88 / 22.28, 9.07 | 11.25, 12.37 | 19.50, 7.34 / 20.76, 8.59 | 10.38, 11.63 | 63.99, 65.22 |
|  |  | fast | 51.61, 27.70 / 94.40, 52.00 | 33.67, 62.60 | 50.72, 27.01 / 105.61, 51.68 | 32.94, 65.16 | 58.58, 58.52 |
| n130_p130 | 19, 21, 23, 25 | typ | 33.84, 4.00 / 42.84, 4.22 | 11.46, 13.88 | 34.81, 3.44 / 45.84, 3.51 | 11.29, 14.09 | 99.82, 99.90 |
|  |  | slow | 23.91, 3.37 / 27.37, 3.46 | 8.50, 9.43 | 23.85, 2.77 / 28.30, 2.80 | 8.04, 9.18 | 99.75, 99.82 |
|  |  | fast | 52.52, 5.74 / 72.73, 6.50 | 17.44, 23.06 | 55.39, 5.27 / 78.98, 5.86 | 17.80, 24.14 | 99.88, 99.92 |
| n300_p130 | 19, 21, 24, 26 | typ | 33.19, 4.00 / 41.07, 4.22 | 11.30, 13.43 | 33.68, 3.45 / 43.22, 3.51 | 11.00, 13.44 | 99.63, 99.90 |
|  |  | slow | 23.86, 3.37 / 26.88, 3.46 | 8.49, 9.32 | 23.57, 2.77 / 27.44, 2.80 | 7.97, 8.96 | 99.43, 99.82 |
|  |  | fast | 50.46, 5.39 / 68.16, 5.97 | 16.66, 21.52 | 52.30, 5.27 / 72.76, 5.86 | 17.03, 22.59 | 99.72, 99.92 |
| n300_p300 | 19, 22, 24, 26 | typ | 35.20, 4.06 / 44.23, 4.28 | 11.84, 14.27 | 36.49, 3.50 / 47.48, 3.57 | 11.75, 14.55 | 99.62, 99.84 |
|  |  | slow | 24.99, 3.42 / 28.50, 3.51 | 8.81, 9.76 | 25.01, 2.82 / 29.60, 2.85 | 8.37, 9.54 | 99.04, 99.67 |
|  |  | fast | 54.01, 5.67 / 73.57, 6.38 | 17.76, 23.18 | 57.01, 5.35 / 80.11, 5.93 | 18.26, 24.48 | 99.71, 99.88 |
| n130_p600 | 19, 23, 23, 25 | typ | 36.42, 4.11 / 45.56, 4.34 | 12.19, 14.64 | 37.59, 3.56 / 48.69, 3.62 | 12.06, 14.89 | 99.83, 99.71 |
|  |  | slow | 25.80, 3.46 / 29.23, 3.56 | 9.05, 9.97 | 25.77, 2.86 / 30.23, 2.90 | 8.59, 9.73 | 99.37, 99.41 |
|  |  | fast | 55.99, 5.88 / 76.19, 6.65 | 18.41, 24.04 | 58.91, 5.41 / 82.43, 6.02 | 18.79, 25.12 | 99.88, 99.79 |
| n200_p600 | 19, 23, 23, 25 | typ | 35.92, 4.11 / 44.38, 4.34 | 12.07, 14.35 | 36.78, 3.56 / 46.99, 3.63 | 11.86, 14.47 | 99.74, 99.71 |
|  |  | slow | 25.74, 3.47 / 28.95, 3.56 | 9.03, 9.90 | 25.59, 2.86 / 29.74, 2.90 | 8.54, 9.61 | 99.05, 99.40 |
|  |  | fast | 54.47, 5.89 / 73.08, 6.65 | 18.03, 23.26 | 56.71, 5.41 / 78.23, 6.02 | 18.24, 24.07 | 99.81, 99.79 |
| n300_p600 | 19, 23, 24, 26 | typ | 35.77, 4.11 / 43.80, 4.34 | 12.03, 14.21 | 36.45, 3.56 / 46.08, 3.63 | 11.78, 14.24 | 99.61, 99.71 |
|  |  | slow | 25.76, 3.47 / 28.75, 3.56 | 9.04, 9.86 | 25.49, 2.87 / 29.36, 2.90 | 8.52, 9.52 | 98.69, 99.39 |
|  |  | fast | 53.94, 5.89 / 71.64, 6.66 | 17.90, 22.90 | 55.83, 5.42 / 76.21, 6.02 | 18.02, 23.57 | 99.71, 99.79 |
| n450_p600 | 20, 23, 24, 26 | typ | 35.90, 4.18 / 43.53, 4.40 | 12.11, 14.19 | 36.38, 3.90 / 45.53, 4.11 | 12.02, 14.46 | 99.43, 99.70 |
|  |  | slow | 25.98, 3.52 / 28.75, 3.61 | 9.13, 9.89 | 25.61, 2.92 / 29.21, 2.95 | 8.59, 9.52 | 98.23, 99.39 |
|  |  | fast | 53.88, 5.96 / 70.81, 6.73 | 17.94, 22.75 | 55.49, 5.49 / 74.89, 6.09 | 17.99, 23.29 | 99.58, 99.79 |
| n600_p600 | 21, 23, 25, 27 | typ | 36.19, 4.24 / 43.57, 4.46 | 12.23, 14.24 | 36.57, 3.96 / 45.40, 4.16 | 12.11, 14.47 | 99.23, 99.71 |
|  |  | slow | 26.30, 3.57 / 28.91, 3.66 | 9.25, 9.97 | 25.85, 2.97 / 29.28, 3.00 | 8.69, 9.57 | 97.83, 99.39 |
|  |  | fast | 54.14, 6.04 / 70.59, 6.81 | 18.06, 22.75 | 55.59, 5.56 / 74.40, 6.17 | 18.07, 23.22 | 99.45, 99.79 |
| n1000_p600 | 22, 23, 27, 29 | typ | 37.25, 4.30 / 44.21, 4.53 | 12.54, 14.45 | 37.48, 4.03 / 45.82, 4.23 | 12.39, 14.63 | 98.70, 99.71 |
|  |  | slow | 27.33, 3.63 / 29.61, 3.71 | 9.55, 10.18 | 26.71, 3.02 / 29.83, 3.05 | 8.94, 9.75 | 96.93, 99.42 |
|  |  | fast | 55.40, 6.12 / 71.15, 6.88 | 18.44, 22.95 | 56.62, 5.64 / 74.57, 6.24 | 18.39, 23.33 | 99.11, 99.79 |
| n300_p1000 | 19, 24, 24, 26 | typ | 36.67, 4.17 / 43.65, 4.40 | 12.29, 14.21 | 36.83, 3.61 / 45.04, 3.69 | 11.92, 14.03 | 99.61, 99.53 |
|  |  | slow | 26.87, 3.52 / 29.30, 3.61 | 9.35, 10.03 | 26.31, 2.91 / 29.56, 2.95 | 8.76, 9.60 | 98.57, 99.03 |
|  |  | fast | 54.23, 5.96 / 69.97, 6.73 | 18.03, 22.54 | 55.12, 5.49 / 72.84, 6.09 | 17.89, 22.78 | 99.72, 99.66 |
| n300_p1200 | 19, 25, 24, 26 | typ | 37.27, 4.23 / 43.90, 4.46 | 12.49, 14.32 | 37.28, 3.67 / 45.04, 3.74 | 12.07, 14.07 | 99.61, 99.44 |
|  |  | slow | 27.51, 3.56 / 29.72, 3.65 | 9.55, 10.17 | 26.83, 2.96 / 29.88, 3.00 | 8.92, 9.72 | 98.58, 98.85 |
|  |  | fast | 54.72, 6.03 / 69.82, 6.80 | 18.20, 22.56 | 55.33, 5.56 / 72.19, 6.17 | 18.00, 22.67 | 99.72, 99.60 |
| n300_p130_full | 19, 21, 24, 26 | typ | 47.41, 4.40 / 61.63, 4.42 | 15.15, 18.72 | 50.89, 3.66 / 69.56, 3.75 | 15.47, 20.20 | 99.66, 99.88 |
|  |  | slow | 33.30, 3.24 / 38.61, 3.28 | 10.75, 12.11 | 34.15, 2.89 / 41.89, 2.92 | 10.71, 12.66 | 99.45, 99.83 |
|  |  | fast | 74.74, 6.28 / 106.19, 6.82 | 23.39, 31.66 | 82.67, 5.43 / 121.71, 5.84 | 24.74, 34.81 | 99.73, 99.94 |
| n300_p600_full | 19, 23, 24, 26 | typ | 50.12, 4.39 / 64.52, 4.53 | 15.82, 19.53 | 55.16, 5.63 / 74.53, 6.30 | 18.01, 23.36 | 99.63, 99.65 |
|  |  | slow | 35.30, 3.41 / 40.56, 3.48 | 11.38, 12.75 | 37.01, 4.15 / 44.97, 4.35 | 12.36, 14.50 | 98.77, 99.40 |
|  |  | fast | 80.37, 8.95 / 112.87, 10.61 | 26.81, 36.18 | 88.73, 8.28 / 125.42, 6.19 | 28.39, 36.00 | 99.74, 99.85 |
| n1000_p130_full | 22, 21, 27, 29 | typ | 43.85, 4.47 / 51.72, 4.61 | 14.31, 16.39 | 45.06, 5.09 / 55.01, 5.33 | 15.08, 17.75 | 98.96, 99.87 |
|  |  | slow | 32.09, 3.42 / 34.76, 3.44 | 10.59, 11.27 | 31.45, 3.04 / 35.30, 3.07 | 10.14, 11.13 | 98.24, 99.84 |
|  |  | fast | 66.29, 8.14 / 84.97, 8.99 | 22.68, 27.99 | 67.37, 5.65 / 88.96, 6.07 | 21.08, 26.79 | 99.21, 99.92 |
| n1000_p600_full | 22, 23, 27, 29 | typ | 46.46, 4.71 / 55.38, 5.94 | 15.15, 18.30 | 47.88, 5.22 / 57.96, 5.46 | 15.88, 18.58 | 98.92, 99.61 |
|  |  | slow | 34.59, 4.28 / 37.24, 4.35 | 11.86, 12.57 | 33.97, 3.99 / 37.87, 4.06 | 11.48, 12.51 | 97.49, 99.42 |
|  |  | fast | 69.84, 8.30 / 88.53, 9.14 | 23.68, 28.99 | 70.98, 5.32 / 92.51, 5.65 | 21.73, 27.37 | 99.21, 99.80 |

The points ending in _full are the retention candidate below, with an nmos keeper to VSS under each pmos keeper of the N-type gates. Their stage figures were measured with the low keepers in flq_bufn_1, the only N-type cell in the stage benches.

Every half latch lowers the counter mix at every corner, at 50 and 100 MHz, with the trapezoid and with the sinusoid, and holds both held nodes within 3.1% of their rails. Constant data cost 2.8 to 6.9 fJ a stage a cycle against 7.3 to 52.0 fJ for the frame as landed, over both frequencies and waveforms, because no holding inverter conducts through the hold phase any more. Toggling data cost more at typ and slow (33.19 against 28.40 fJ for the adopted point at typ, trapezoid, 100 MHz) and about the same at fast (50.46 against 51.61 fJ). Each write fights the keeper of the node that is written low until the other node has followed its evaluated node up, so an N stage draws 43.8 fJ a cycle from VST with toggling data at typ, against 23.8 fJ before (benches/stage/by_cell.py on the same runs). A longer keeper fights less, but it loads the held node with more gate and restores it later, so the holding inverters switch more slowly. Over the sweep the N-type keepers give their least energy at 0.30 um and the P-type keepers at 0.13 um, and every longer P-type keeper raised every figure.

We adopted 0.30/0.30 um pmos keepers in the N-type gates and 0.30/0.13 um nmos keepers in the P-type gate (n300_p130). It has the lowest mix of the half latches at every corner, frequency and waveform but one (n130_p130 is 0.04 fJ lower with the sinusoid at 50 MHz and typ), and it meets every condition of the rule:

| condition | landed | adopted (n300_p130) |
|---|---|---|
| counter mix at typ, 100 and 50 MHz, trapezoid / sinusoid | 15.05, 19.36 / 15.25, 19.89 | 11.30, 13.43 / 11.00, 13.44 |
| counter mix at slow | 11.25, 12.37 / 10.38, 11.63 | 8.49, 9.32 / 7.97, 8.96 |
| counter mix at fast | 33.67, 62.60 / 32.94, 65.16 | 16.66, 21.52 / 17.03, 22.59 |
| hold_bufn, hold_bufp at typ, slow, fast | 63.2, 64.0, 58.6 / 63.3, 65.2, 58.5 | 99.63, 99.43, 99.72 / 99.90, 99.82, 99.92 |
| race at ff, 5 ns edges, PC_N 0.3 ns late | every word right, outputs at 97.6% and 0.8%, held nodes at 60.2% and 39.3% | every word right, outputs at 99.8% and 0.09%, held nodes at 99.8% and 0.3% |
| chain at ff under 50 mismatch samples | 37 of 50 | 50 of 50 |
| keeper write, 50 samples at ff, ss, sf and fs | no keeper | every keeper written in every sample |

The race is the pre-layout decks chain_5ns, xor2n_5ns and and2n_5ns of benches/prelayout at ff (`keeper_sweep.py race`), on the schematics of each point. The held nodes are the worst over every hold window of every stage, which the decks print beside the outputs, because a keeper restores a disturbed held node before the output is read. The chain runs benches/mismatch/chain_ff.sp of signoff/studies/chain_ff.toml on the extracted cells, flq_bufp_1, flq_bufn_1, flq_bufp_1 and flq_bufn_1 with 5 ns edges and PC_N 0.3 ns late, in 50 samples at fast_1p32V_m40C (`keeper_sweep.py chain`). With the frame as landed it failed seeds 1, 6, 9, 19, 25, 29, 30, 31, 33, 38, 43, 48 and 49, every one with every word right but an output short of its 90% or 10% level (worst 69.92% of VST, seed 31, the second flq_bufn_1). An earlier probe outside the project passed 42 of 50 with a chain of that kind. With 2 fF on every output, as the pre-layout chains have, our bench also passes 42 of 50 (failing seeds 9, 19, 29, 31, 33, 38, 48 and 49), so we take the probe to have loaded its outputs. The half latch passes all 50 samples with and without that load (`keeper_sweep.py chain n300_p130 --load 2f`).

#### Keeper write under mismatch

benches/holding/keeper_write.sp drives each of the four cells from cells of the other type, which ideal dual-rail sources drive, at 100 MHz with the trapezoid, and writes each held node both ways twice. A cell passes a sample when every held node is within 10% of VST of its new rail at the end of the open phase and stays there through the hold phase after it. signoff/studies/keeper_write.toml adds the kit's skewed corners sf (which favours the pmos keepers) and fs (which favours the nmos keepers) at 1.32 V and -40 C and at 1.08 V and 125 C, because the keeper's current against its writer's is highest at the first and the writes end latest at the second. Each corner ran 50 samples (`keeper_sweep.py write n300_p130`, which runs `signoff sim signoff/studies/keeper_write.toml keeper_write --corner CORNER --samples 50`). Worst level at the end of a write in % of VST, and the slowest write in ns:

| corner | flq_bufn_1 | flq_xor2n_1 | flq_and2n_1 | flq_bufp_1 |
|---|---|---|---|---|
| fast_1p32V_m40C | 99% (seed 35), 2.29 ns | 98.61% (seed 17), 2.26 ns | 98.76% (seed 43), 2.26 ns | 98.48% (seed 17), 2.51 ns |
| slow_1p08V_125C | 98.86% (seed 35), 2.97 ns | 98.32% (seed 17), 2.97 ns | 98.45% (seed 43), 2.95 ns | 98.47% (seed 17), 3.03 ns |
| sf_1p32V_m40C | 97.85% (seed 35), 2.53 ns | 96.96% (seed 28), 2.58 ns | 97.24% (seed 43), 2.56 ns | 99.66% (seed 17), 2.41 ns |
| sf_1p08V_125C | 96.85% (seed 35), 3 ns | 95.25% (seed 28), 3.36 ns | 95.72% (seed 16), 3.25 ns | 99.71% (seed 17), 2.54 ns |
| fs_1p32V_m40C | 99.74% (seed 35), 2.33 ns | 99.63% (seed 17), 2.3 ns | 99.69% (seed 43), 2.29 ns | 94.78% (seed 17), 3.13 ns |
| fs_1p08V_125C | 99.61% (seed 35), 2.62 ns | 99.42% (seed 17), 2.57 ns | 99.47% (seed 43), 2.56 ns | 95.07% (seed 17), 3.52 ns |

Every keeper was written in every sample at every corner. At the same corners, 0.13 um keepers in both types also passed every sample, with 94.80% at fs as their worst. Lengthening the keepers makes the write slower, not harder to start: the writer flips the pair early, but a long keeper needs most of the open phase to finish the level that the writer leaves a threshold short. The first failing sample came with 1.5 um pmos keepers (flq_and2n_1, seed 24, 89.27% at sf_1p08V_125C, with 1.78 um nmos keepers) and with 1.85 um nmos keepers (flq_bufp_1, seeds 6, 17 and 19 at fs_1p08V_125C, with 1.4 um pmos keepers), and with 2.0 um keepers the N-type gates failed all 50 samples at sf_1p08V_125C. Those runs were made on the tree with 0.13 um keepers as given, with only the lengths changed.

#### Keepers on both held nodes

A half latch restores one held node only. With PC stopped low the other node of an N-type gate floats, and the ring of the retention study (Retention with the power clock stopped) loses its state after 300 us at typ and fast and 30 us at slow. The candidate for retention puts an nmos keeper to VSS under each pmos keeper of every N-type gate, on the same poly line and of the same length, which makes the held nodes a full latch. With 1.0 um keepers (n1000_p130_full) it lowers the counter mix at every corner, frequency and waveform (typ 14.31 against 15.05 fJ with the trapezoid at 100 MHz, 15.08 against 15.25 with the sinusoid), its hold rows pass, the race at ff passes, the chain at ff passes 50 of 50 samples, and its ring keeps its state for 10 ms with PC stopped low at every corner. At 0.30 um (n300_p130_full) it misses the mix at typ (15.15 fJ, and 15.47 with the sinusoid).

It fails the keeper write. The nmos keeper holds the high node against a writer that reaches it through the isolation device and, in a two-input gate, the pass-gate tree. The failing samples, from `keeper_sweep.py write n1000_p130_full` (stopped after four corners, so fs was not run):

| corner | cell | written in | failing seeds |
|---|---|---|---|
| fast_1p32V_m40C | every cell | 50 of 50 | none |
| slow_1p08V_125C | flq_xor2n_1 | 14 of 50 | 1-5, 7-11, 13-16, 19-21, 24-26, 28, 30-31, 34-40, 42-45, 49-50 |
| slow_1p08V_125C | flq_and2n_1 | 14 of 50 | 3-12, 14-15, 17-19, 22, 24, 27-28, 31-37, 39, 41-42, 44-50 |
| sf_1p32V_m40C | flq_xor2n_1 | 4 of 50 | 1-5, 7-11, 13-26, 28-31, 33-50 |
| sf_1p32V_m40C | flq_and2n_1 | 6 of 50 | 2-12, 14-15, 17-19, 21-28, 30-42, 44-50 |
| sf_1p08V_125C | flq_bufn_1 | 43 of 50 | 6, 9, 22, 28, 44, 47, 49 |
| sf_1p08V_125C | flq_xor2n_1, flq_and2n_1 | 0 of 50 | 1-50 |

flq_bufp_1, which keeps its half latch, passed every sample. So no candidate that keeps its state for 10 ms meets the rule, and we adopted the half latch. A weaker nmos keeper than its pmos partner would need a poly line of its own, which the sweep did not try.

## Held nodes

The hold rows read the held nodes of the middle flq_bufn_1 and flq_bufp_1 of hold.sp from the end of each closing PC edge to the start of the next opening edge. The figure is the worst of the node storing 1 (least level) and the node storing 0 (VST less its greatest level), as a share of VST, over both frequencies.

| cell | corner | transmission gate, 0.56 um pull-ups | transmission gate, 0.30 um pull-ups | half latch in both types (adopted) |
|---|---|---|---|---|
| flq_bufn_1 | typ | 63.9 | 63.2 (high node 0.776 V at 100 MHz, 0.759 V at 50 MHz) | 99.63 |
| flq_bufn_1 | slow | 64.6 | 64.0 (0.707 V, 0.691 V) | 99.43 |
| flq_bufn_1 | fast | 59.9 | 58.6 (0.827 V, 0.773 V) | 99.72 |
| flq_bufp_1 | typ | 64.1 | 63.3 (low node 0.423 V, 0.440 V) | 99.90 |
| flq_bufp_1 | slow | 66.1 | 65.2 (0.356 V, 0.376 V) | 99.82 |
| flq_bufp_1 | fast | 59.1 | 58.5 (0.500 V, 0.548 V) | 99.92 |

With the transmission gates the held node moved during the closing edge, not the hold quarter. At typ, 100 MHz, the held high node of flq_bufn_1 fell from 1.20 to 0.86 V in the first fifth of the fall quarter, while the PC_N pmos still conducted, and then dropped only about 10 mV more through the low quarter. An earlier probe outside the project saw 0.80 V for flq_bufn_1 and 0.38 V for flq_bufp_1 at typ, 100 MHz, where we saw 0.78 V and 0.42 V. With the half latch both rows pass the 90% of the specification at every corner. The half-latch column comes from `keeper_sweep.py run n300_p130`, and `signoff run signoff/first.toml` on the landed tree gives the same figures.

## Power clock stopped

From 40 to 60 ms after a running clock stops with PC low and PC_N high, a flq_bufn_1 and a flq_bufp_1 with the adopted half latch draw, mean a gate, 3.29e-4 uA from VST at typ, 3.86e-4 uA at slow and 1.56 uA at fast (pc_stopped_vst, from `signoff run signoff/first.toml` on the tree of the half-latch landing). With the transmission gate and the 0.30 um pull-ups the same pair drew 1.87, 7.98e-4 and 7.06 uA at commit 14979ee, nearly all of it in flq_bufn_1, whose held nodes sat between the rails. With 0.30/0.13 um keepers, in a run on the way to this landing, it drew 6.13e-5, 3.87e-4 and 0.0273 uA.

The half latch does not keep the bit. The held node that stores 0 in an N-type gate floats while its writer is off, leakage lifts it, and by 40 ms after the stop both held nodes of flq_bufn_1 stand near VST at typ and slow, and held_n stands at 0.80 V at fast, where its holding inverter conducts. How long a stopped ring keeps its state is in the retention study (Retention with the power clock stopped): 300 us at typ and fast and 30 us at slow with PC stopped low. VST can therefore stay up without PC as far as its current goes, but a counter that stops PC loses its count within a millisecond.

## Ratios against the kit stage

| goal (typ, at most 1.0) | transmission gate, 0.56 um pull-ups | transmission gate, 0.30 um pull-ups | half latch |
|---|---|---|---|
| stage_energy_ratio_trap (stage_trap_energy / stage_kit_energy) | 0.589 | 0.556 | 0.650 |
| stage_idle_ratio_trap (stage_trap_idle / stage_kit_idle) | 0.953 | 0.892 | 0.336 |
| stage_energy_ratio_sine (stage_sine_energy / stage_kit_energy) | 0.558 | 0.518 | 0.660 |
| stage_count_mix_ratio_trap (0.25 toggling + 0.75 constant, QAPG over kit) | 0.739 | 0.694 | 0.521 |

The kit stage spends 51.06 fJ a cycle toggling, 11.89 fJ gated and 22.85 fJ ungated with constant data, at typ and 100 MHz (an earlier probe outside the project gave 51.1 and 22.6 fJ). Its toggling energy is 3.75 fJ of clock and 47.31 fJ of VDD, and at 50 MHz it is within 0.2% of the 100 MHz figure. Each clock gate here serves two latches, so the gated kit stage carries half a gate (17.5 fJ of VDD and 6.3 fJ of clock a gate a cycle). A counter's gate serves eight flip-flops, so the stage idle ratio understates how far a gated kit counter is ahead when it idles.

The stage rows and these four goals are part of the locked limits. A goal reads a stretch row without bounds at the typical corner. The column of the 0.30 um pull-ups comes from `signoff run signoff/first.toml --only spec,goals` at commit d2cf6d6 and the half-latch column from `signoff run signoff/first.toml` on the tree of the half-latch landing, where all four goals passed. The first mix is worked out from the stage figures above. The half latch raises the toggling ratio and cuts the constant-data ratio to a third, and the mix falls by a quarter. The mix weighs one toggling stage in four, the mean activity of an 8-bit binary counter that counts every cycle (the kit stage's mix is 21.7 fJ at typ).

## Cost

With the second calculations in place, `signoff sim signoff/first.toml BENCH --corner CORNER` at commit f5a8969, one corner at a time on an otherwise idle 8-core machine, took these core-seconds (user and system time) over the three corners: stage_trap 78, stage_sine 75, stage_kit 210, hold_bufn 57, hold_bufp 58, pc_stopped 12 and stage_hand 14, 504 in all. Before the second calculations the same benches took about 85, 85, 260, 125 for both hold benches, 15 and under 5, from the first sign-off on 8 cores. The second calculations themselves cost little: the Liberty comparison adds under a second to each corner of stage_kit, most of it spent reading the 1.7 MB library, the stopped-clock transient about 0.7 core-seconds a corner, and neither the PC current nor the split by path moved stage_hand beyond the noise of a shared machine (15.5 core-seconds before, 14.1 to 16.3 after).

The holding-stage studies run by hand and not in CI. On a machine shared with other jobs (load 11 to 21 on 8 cores), the chain under mismatch took 460 core-seconds for 50 samples at ff on the frame as landed (`make study-chain`, about 9 core-seconds a sample), the keeper write 2,947 core-seconds for 50 samples at each of six corners with 0.13 um keepers (`make study-keeper-write`, 6 to 11 core-seconds a sample), and a retention grid of 42 runs 541 core-seconds on the adopted half latch. The race decks took 171 to 211 s each on the adopted schematics (wall time of one ngspice run each, three at once).

## Not done

- The figures of holding_candidates.py keep the wiring of the unchanged layout, so they rank candidates and decide nothing alone.
- No PC waveform with edges slower than the trapezoid's quarters was run on the stage benches.
- The boot nodes' levels during the rise come from a probe that is not committed, because stage_hand writes only the nets at the far end of the channels on PC.
- The keeper sweep ran one length a type at a time around a fixed partner (P-type 600 nm while the N-type length moved, N-type 300 nm while the P-type length moved) and the corner points n130_p130 and n300_p130, not every pair.
- The keeper write ran in 50 samples for the adopted keepers, for 0.13 um keepers in both types, for the longer keepers named above at the corners that favour them, and for the full latch at four corners. The full latch was not run at fs, because it had failed at three other corners by then.
- A full latch whose nmos keepers are weaker than its pmos keepers (a poly line of their own) was not drawn.
