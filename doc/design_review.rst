Design review
=============

The first release of flqgen has five cells: flq_bufn_1, flq_bufp_1, flq_xor2n_1, flq_and2n_1 and flq_tap_1. This landing adds the XOR and the AND, the CDL and SPICE views in the kit's port order, and a generator whose modules import only downwards. ``signoff run signoff/first.toml``, which replaces signoff/qapg.toml, judges the five cells' DRC, LVS, extraction, LEF, originality, abutment and logic (the extracted cells in ngspice against their Verilog models, at the three corners) and compares every committed view with the rebuilt one. It plants three faults:

- cross_coupled_cut cuts the gate of one cross-coupled device of flq_bufn_1 in the layout only, and must fail lvs of flq_bufn_1.
- xor_b_swapped swaps B and B_N in the description of flq_xor2n_1, so that the cell computes XNOR, and must fail the logic check of flq_xor2n_1.
- xor_b_swapped_layout swaps the B and B_N wires in the generated layout of flq_xor2n_1 only, and must fail lvs of flq_xor2n_1.

``signoff run signoff/second.toml`` lists no cell yet, and ``signoff run signoff/blocks.toml`` runs with the three corners and no block. ``make`` runs the three configurations in that order, each only after the one before ended in SIGNOFF PASS or SIGNOFF OPEN. Every configuration includes an equal copy of its locked limits file. The pytest unit tests check the template invariants, the cell descriptions and their errors, the CDL and SPICE writers, every rule value of the generator against the kit's rule table, the order of the generator's modules, the cell table of the README against our LEFs and the kit's, and the topology of our four QAPG cells against the subcircuits in appendix B of the thesis on the low-voltage single-phase clocked QAPG logic family. Pre-layout ngspice testbenches of the cells stand in benches/prelayout.

The characteriser and Liberty, the arcs check, the swing, chain and mismatch rows, the circuit fault cross_coupled_cut_circuit, the second-release cells, the blocks and the counter energy benches are not built yet. Each of them has a row in signoff/pending. The stage energy benches and the hold rows run in ``signoff run signoff/first.toml``, and doc/studies/stage_energy.md gives their figures. In the tables below a case is covered now only where a test or check of this landing judges it. Otherwise the table gives the phase of the architecture and the pending key where the case waits.

Findings on the architecture
----------------------------

These are the eleven findings of the design review of the architecture, with the fix the design now carries.

.. list-table::
   :header-rows: 1
   :widths: 4 28 28 20 20

   * - #
     - Failing case
     - Fix in the design
     - Covered now by
     - Waits in
   * - 1
     - A blocks configuration (kind analog) with only tt and ss ends in SIGNOFF ERROR at ``signoff validate``, because that kind needs a typical corner and two different process extremes, so every landing would fail CI.
     - Every configuration carries fast_1p32V_m40C beside the typical and slow corners, and the budget counts the third corner.
     - ``signoff run signoff/blocks.toml`` in CI, with the three corners and no block. An ERROR fails CI.
     - Nothing.
   * - 2
     - An ideal PC_N source is credited the charge it takes back (0.03 to 0.04 fJ a gate a cycle, where a CMOS driver from VDD pays about 2 fJ), and the kit clock had the same error, which put idle energy about half too low.
     - PC_N is the exact complement of PC, and its energy is the charge delivered on rising edges times VDD. The kit clock is counted the same way at its own buffer, and every source is printed on a line of its own.
     - The stage benches stage_trap, stage_sine and stage_kit count PC_N and the kit clocks as the charge delivered while they rise, times VDD, by quarter, and tests/test_stage_energy.py checks that accounting on waveforms with known integrals. The goal on stage_hand bounds the simulated PC_N charge of one flq_bufn_1 against an estimate from its gate, overlap and wiring capacitance to 0.71 to 1.41 (0.974 at every corner).
     - The counter energy benches and their hand calculation in phase 8, in ``blocks:spec:count_trap``, ``blocks:spec:count_sine``, ``blocks:spec:count_kit``, ``blocks:goals:energy_ratio_trap`` and ``blocks:goals:energy_ratio_sine``.
   * - 3
     - An ungated kit_counter8 spends about 290 fJ a cycle idle against about 23 fJ with sg13g2_lgcp_1 (kit Liberty), so at one hit in 1,000 cycles the comparison names the wrong winner.
     - kit_counter8 is clock-gated by sg13g2_lgcp_1 on the detected hit, and the study reports the hit rate at which the two counters cross.
     - Nothing yet.
     - Phase 8 of the architecture, in ``blocks:spec:count_kit``, ``blocks:goals:idle_ratio_trap``, ``blocks:goals:idle_ratio_sine`` and ``flqgen:study:energy_crossover``.
   * - 4
     - With the gate of MP1 of flq_bufn_1 floating in schematic and layout alike (cross_coupled_cut_circuit), the outputs stay within 0.6% of the rails at tt and ss while the evaluated node stops at 0.70 V of 1.20 V, so neither the logic check nor the mismatch row catches the fault.
     - Every core cell has an evaluated-node swing row at every corner (at least 90% of the PC peak). The fault names swing_bufn and stays listed as a miss while that row does not catch it.
     - Only the layout form. cross_coupled_cut is planted by ``signoff run signoff/first.toml`` and must fail lvs. Its schematic still has the gate connected, so it does not stand for this case.
     - Phase 6 of the architecture, in ``first:spec:swing_bufn``, ``first:spec:swing_bufp``, ``first:spec:swing_xor2n``, ``first:spec:swing_and2n`` and ``flqgen:fault:cross_coupled_cut_circuit``. The swing rows of the second-release cells wait in ``second:spec:swing_*`` (phases 7 and 9).
   * - 5
     - A P-type gate that keeps the N-type transmission gates holds both outputs at 0 V, and no stage switches.
     - A P-type gate swaps the transmission gates with the rest of the frame (pmos gated by PC, nmos gated by PC_N), so they pass while PC is low.
     - tests/test_library.py checks the swap in the cell descriptions, and the logic check of ``signoff run signoff/first.toml`` simulates the extracted flq_bufp_1 against its Verilog latch model at the three corners.
     - Nothing.
   * - 6
     - A counter that counts PC cycles adds 2 or 3 for one 25 ns discriminator pulse at 100 MHz. The kit counter with a count enable miscounted the same way, so the energy comparison looked fair.
     - Both counters pass the hit through a synchroniser and count only its rising edge. The hit pattern holds pulses of one to three cycles at random phase. Case C2 below deepens the synchroniser.
     - Nothing yet.
     - Phase 8 of the architecture, in ``blocks:spec:count_trap``, ``blocks:spec:count_sine``, ``blocks:spec:count_kit`` and ``blocks:spec:count_driven``. The last also needs flq_pcdrv_1 from phase 10.
   * - 7
     - At ff (1.32 V, -40 C) a P-N chain fails with 7.5 ns PC edges (0 to 100%) and passes at 6 ns, because near mid-rail both latch types conduct and data races through a P stage. With PC_N from an inverter on PC it fails at 4.5 ns, and sign-off had no ff corner.
     - ff is a corner of the cell library. PC edges are specified at 5 ns at most (lowest trapezoid 50 MHz), and PC_N comes from a matched driver, never from an inverter. The Liberty PC index ends at 5 ns, and the hold of each data pin is taken against the edge that opens the next latch type.
     - The ff corner is in the locked limits that ``signoff run signoff/first.toml`` includes, and its logic check simulates the cells at ff, with PC edges of its own choosing. No check of this landing applies a 5 ns PC edge.
     - The chain row in phase 6 of the architecture (``first:spec:chain``), and the arcs check of the hold values in phase 5 (``first:arcs``). Case C3 below adds the second-release cells to the chain.
   * - 8
     - The planned 50 minutes on 8 cores become 150 to 190 minutes on 2, over the 120-minute limit, and a counter window from clear to the top wrap (255 cycles of a 560-device netlist) takes over 40 minutes a run.
     - The budget is kept in core-seconds, now at most 6,000 (finding R5 below). Counter windows start from an ``.ic`` preset near the wrap, and mismatch benches run the shortest vector sequence at a fixed maximum step.
     - The closing note of every landing gives CI wall time with the core count. For the first landing, ``.ci/run`` on a clean clone took 18 s on 8 cores and 27 s on 2 cores (taskset), with the extraction and both sign-off runs whole. For the landing of the XOR and the AND it took 120 s on 8 cores and 160 s on 2 cores (taskset), with the unit tests, the extraction and the three sign-off runs whole, faults included. For the landing of flq_first it took 170 s on 8 cores and 281 s on 2 cores (taskset), with the routing of flq_first added. For the landing of the stage energy benches it took 261 s on 8 cores and 537 s on 2 cores (taskset), with the stage, kit, hold, stopped-clock and second-calculation benches at three corners added to the first sign-off. For the landing of the locked stage rows, the untrimmed strap stripes and the second calculations of every stage figure it took 319 s on 8 cores and 605 s on 2 cores (taskset), with 906 unit tests and flq_first at 70.9% utilisation.
     - The preset windows in phase 8 of the architecture (``blocks:spec:count_*``), and the mismatch sequence in phase 6 (``first:spec:mc_*``).
   * - 9
     - Straps at y = 0.21 + 0.42k sit 0.01 um off the router's Metal3 tracks (offset 0 in the technology LEF). A flip reverses the strap order, so a single stripe set with a shifted offset lays VST over PC_N.
     - Straps are centred on tracks at 0.42k, with VST, PC and PC_N on k = 2, 4 and 6, and on k = 7, 5 and 3 after a flip. pdngen lays two stripe sets a net, and the flow makes its own Metal3 tracks at offset 0.
     - tests/test_template.py checks the strap tracks in every cell, unflipped and flipped. The flow of flq_first makes its Metal3 tracks at 0.42 um with offset 0 and lays both stripe sets, and the routed check of signoff/first.toml passes on flq_first, with 13 QAPG cells in unflipped and 15 in flipped rows.
     - The routed check of flq_demo in phase 7 (``second:routed``).
   * - 10
     - At ff with 6.25 ns edges the PC to Y delay is -85 ps (N-type) and -214 ps (P-type), and a Verilog specify block cannot hold a negative delay.
     - The first fix cut the PC index before any delay turned negative. The design now follows case C4 below, which keeps negative delays in Liberty and clamps only in the Verilog specify block.
     - Nothing yet. This landing writes Verilog latch models without a specify block.
     - Phase 5 of the architecture, with the Verilog writer and its unit test (no negative specify delay), in ``first:liberty``, ``first:arcs`` and ``flqgen:view:verilog_specify``.
   * - 11
     - With PC held low the holding nodes sit at 0.59 V and 0.69 V, and VST draws 9.2 uA a gate.
     - The power-up order is stated: PC and PC_N running, then CLR asserted for two cycles.
     - The stretch row pc_stopped_vst measures the VST current with PC stopped low after every change of the holding stage (1.87 uA a gate at typ, 7.06 uA at fast). The goal on hand_stopped_ratio bounds it against a transient in which a running clock stops, averaged from 40 to 60 ms after the stop, to 0.71 to 1.41.
     - The counter benches start in that order, in phase 8 of the architecture (``blocks:spec:count_trap``, ``blocks:spec:count_sine`` and ``blocks:spec:count_driven``).

Cases filed with the specification
----------------------------------

Four cases came with the specification after the design review of the architecture, found by reading the plan with it. None of the parts involved exists yet (flq_cntbit_1, flq_pff_1, flq_counter8, the characteriser and Liberty), so no case was simulated, and each was judged only by reading it against the architecture. No test or check of this landing covers any of the four.

.. list-table::
   :header-rows: 1
   :widths: 24 26 30 20

   * - Case
     - Holds for the plan
     - Rule we adopt
     - Waits in
   * - C1. Capture while counting. Under the carry-save rule a carry climbs one bit a cycle, so a capture of every bit at one instant can catch it halfway. From q = 127 with no carries, one hit reads 126, 124, 120, 112, 96, 64 and 0, and 128 only in the eighth cycle, so a capture in the seventh cycle stores 0.
     - Yes, by reading. The architecture lets carries settle for eight cycles at the end of a frame, yet flq_pff_1 serves a pixel that keeps counting through read-out, and every count row reads after the carries have settled. Nothing was simulated, because the counter bit and the capture register are not built.
     - The capture register takes bit k exactly k cycles after bit 0, so every bit holds the same hits. A row captures while hits continue, with a carry running from bit 0 to bit 7.
     - The capture_running row of the blocks limits, with flq_pff_1 in phase 10 of the architecture (``blocks:spec:capture_running`` and ``flqgen:cell:flq_pff_1``).
   * - C2. Synchroniser depth. A P latch followed by an N latch is one flip-flop. A hit changing as PC rises can leave the dynamic holding node of flq_bufp_1 at a middle level, and flq_bufn_1 opens on the same edge and feeds the edge detector both samples with half a cycle to resolve, so a hit can be lost or counted twice.
     - The depth holds by reading. The architecture called the P-then-N input stage the same two-flop synchroniser as that of kit_counter8, although two latches make one flip-flop. The middle level and its resolution were not simulated, because flq_counter8 is not built.
     - A second flq_bufp_1 and flq_bufn_1 pair is placed ahead of the branch point to the edge detector, which gives two full stages as in kit_counter8. A testbench steps the edges of 50 hits by 20 ps across the closing PC edge of the first sampling latch.
     - The hit_edge row of the blocks limits, with flq_counter8 in phase 8 of the architecture (``blocks:spec:hit_edge`` and ``flqgen:block:flq_counter8``).
   * - C3. Counter loop at the longest edge. flq_cntbit_1 closes its state loop inside the cell through one N and one P stage with short wires, so at 50 MHz, ff and CI = 1 data can race round it. OpenSTA cannot time a loop inside a cell.
     - Yes, by reading. The chain row held first-release cells only, and every count row ran at 100 MHz, where the trapezoid has 2.5 ns edges and the sinusoid at mid-rail is as steep as a 3.2 ns ramp. No row applied a 5 ns edge to the counter bit. Whether the loop races was not simulated, because flq_cntbit_1 is not built.
     - A row runs flq_counter8 at 50 MHz with 5 ns PC edges and PC_N 0.3 ns late at every corner. The second-release cells join a chain row of their own.
     - The count_slow_edge row of the blocks limits in phase 8 of the architecture (``blocks:spec:count_slow_edge``), the first chain row in phase 6 (``first:spec:chain``) and the chain_second row of the second release's limits in phase 7 (``second:spec:chain_second``).
   * - C4. Liberty tables and negative delays. The plan cut the PC transition index where the output crosses 50% before PC does. If that point lies below 5 ns at ff, the table stops short of a permitted edge and OpenSTA extrapolates where the slow-edge race must be timed.
     - The gap holds by reading, because the architecture tied the cut to the sign of the delay and not to the 5 ns limit. The design review of the architecture (finding 10) gives -85 ps at 6.25 ns before layout. The extracted delay at 5 ns is unknown, because the characteriser is not built.
     - The PC transition index runs to 5 ns at every corner, with negative delays kept as measured. Only the Verilog specify writer clamps a delay at zero, and the Verilog file states that it does.
     - The arcs check at the 5 ns points and the unit test of the specify writer, in phase 5 of the architecture (``first:liberty``, ``first:arcs``, ``flqgen:view:liberty`` and ``flqgen:view:verilog_specify``).

Rule C4 replaces the cut index of finding 10. We follow it because OpenSTA must time the hold race at a permitted 5 ns edge from measured entries, not from an extrapolation past the end of a cut table. The clamp costs timing sign-off nothing, since OpenSTA reads Liberty and never the specify block.

Rule C2 also changes the input stage of flq_counter8 in the Blocks section of the architecture, and rule C3 widens the chain of its section on the race at the longest edge.

Review of the changes after the first cells
-------------------------------------------

After the first cells were extracted and measured, the plan changed its held nodes, pins and antenna areas, the pdngen set-up of the special nets, the stage energy bench and the order of phases. One reviewer worked cases through these changes by reading, by arithmetic on the kit's Liberty and by short ngspice and OpenROAD probes. The eight findings are below. The stage energy benches, the hold rows, the routed block flq_first and the antenna areas are in place now. The half latch in both gate types, with its keepers, was adopted later on the counter mix.

.. list-table::
   :header-rows: 1
   :widths: 4 28 28 20 20

   * - #
     - Failing case
     - Fix in the design
     - Covered now by
     - Waits in
   * - R1
     - Keepers on the held nodes were to be sized at ss, but the keeper-to-writer current ratio is worst at ff (a 0.15/0.5 um pmos keeper against a 0.3/0.13 um nmos writer gives 0.121 at ss and 0.155 at ff, and an nmos keeper against a pmos writer 0.72 and 0.94), so a keeper sized at ss may not be overwritten at ff.
     - Restoring devices, where used, are sized for the write ratio at ff and the write time at ss, with mismatch.
     - The keepers of the half latch were swept by length, and the adopted ones (0.30/0.30 um pmos, 0.30/0.13 um nmos) were written in every one of 50 mismatch samples at ff, ss, sf and fs, each skewed corner at 1.32 V and -40 C and at 1.08 V and 125 C (benches/holding/keeper_write.sp, signoff/studies/keeper_write.toml). The write slows as the keeper lengthens, and the first failing sample came at 1.5 um (pmos) and 1.85 um (nmos). The study is run by hand, not by CI.
     - The chain row at every corner in phase 6 (``first:spec:chain``).
   * - R2
     - The keeper was aimed at a minor share. Of 17.1 fJ a stage a cycle from VST with toggling data, only about 2.5 to 3.6 fJ comes from the droop, which also happens with constant data, and a keeper that fights the transmission gate for two thirds of each closing edge costs about 2 fJ an output a cycle.
     - The frame is not changed before the stage bench splits the PC, PC_N and VST charge by quarter, data and frequency. A change is adopted only where it lowers the stage energy at 50 and 100 MHz without breaking the race at ff.
     - stage_trap, stage_sine and stage_kit run at every corner and split every source by quarter, with toggling and constant data at 50 and 100 MHz. The holding pull-ups went to 0.30 um only after all 24 stage figures fell and the pre-layout race at ff with 5 ns edges still passed. The half latch, which raised the toggling energy at typ and slow, was not adopted. The locked goals stage_energy_ratio_trap, stage_idle_ratio_trap, stage_energy_ratio_sine and stage_count_mix_ratio_trap bound the ratios against the kit stage at 1.0 over the locked stage rows.
     - The race at ff on the extracted cells waits in ``first:spec:chain`` (phase 6). The half latch raised the toggling energy and was adopted on the counter mix of a later review (S2, S3).
   * - R3
     - The stage idle ratio compared QAPG with an ungated kit latch stage, whose 22.6 fJ a cycle is nearly all clock. A whole counter then idles at about 220 fJ a cycle against about 130 fJ for the gated kit counter, while the ratio read 0.46.
     - The kit stage's constant-data case is clock-gated by sg13g2_lgcp_1 with the gate's energy counted. The ungated figure is printed but never used for a ratio.
     - stage_kit counts both clock gates of its constant-data chain, and the locked goal stage_idle_ratio_trap divides by that gated figure (stage_kit_idle) and bounds the ratio at 1.0. The ungated figure (22.85 fJ) is printed only.
     - The counters' idle ratios in phase 8, in ``blocks:goals:idle_ratio_trap`` and ``blocks:goals:idle_ratio_sine``.
   * - R4
     - One configuration held every cell and the only routed block, and ``make`` characterised every cell before routing, so a later cell whose pins do not route would take the routed result of the first release with it. The stage bench also came before the first release was routed.
     - Three configurations run in order (signoff/first.toml with flq_first, signoff/second.toml with flq_demo, signoff/blocks.toml), each only after the one before ended in SIGNOFF PASS or SIGNOFF OPEN. The phases are reordered so that the first release is routed (phase 3) before the stage bench (phase 4).
     - ``make`` runs the three configurations in that order and stops unless the verdict before was SIGNOFF PASS or SIGNOFF OPEN, and ``.ci/run`` fails when any of the three did not run or ended otherwise. No test plants a failing configuration to show the stop. The routed check of signoff/first.toml passes on flq_first, which ``make`` routes before the first sign-off.
     - The routed check of flq_demo in phase 7 (``second:routed``).
   * - R5
     - A budget of 14,800 core-seconds takes 123 minutes on a 2-core machine, twice the 60 minutes CI may take.
     - At most 6,000 core-seconds for the whole CI run (about 50 minutes on 2 cores). The characteriser shares one transient over all arcs of a grid point, and the mismatch bench runs one cell over the shortest vector sequence.
     - The closing note of every landing gives the core-seconds of each step and CI wall time with the core count.
     - The characteriser in phase 5 of the architecture (``first:liberty`` and ``first:arcs``), and the mismatch benches in phase 6 (``first:spec:mc_bufn``, ``first:spec:mc_bufp``, ``first:spec:mc_xor2n`` and ``first:spec:mc_and2n``).
   * - R6
     - The hold rows named no PC waveform. With a sinusoid the window from the end of the closing edge to the start of the opening edge has no length, so the row is met trivially.
     - The hold rows use a trapezoidal PC.
     - hold_bufn and hold_bufp run hold.sp with a trapezoidal PC at 50 and 100 MHz and every corner, over the low and high quarters.
     - Nothing. With the half latch both rows pass at every corner (99.43% of VST or better).
   * - R7
     - The load of the stage chain and of the kit chain was not stated, so a reader could divide the energy of five stages by four.
     - The load stage has sources of its own and is left out of the sums, and the kit chain is loaded the same way.
     - The decks write only the sources of the four counted stages (and the kit's clock gates), and energy.py divides by four stages and the measured cycles.
     - Nothing.
   * - R8
     - The kit's LEF gives inputs only ANTENNAGATEAREA and outputs only ANTENNADIFFAREA, but a QAPG input also lands on diffusion through the pass-gate tree.
     - Inputs carry the gate area and, because they land on diffusion, the diffusion area. Outputs carry the diffusion area.
     - The LEF writer traces the areas from the layout. tests/test_lef_antenna.py compares them with KLayout's device extraction and with a hand count of flq_bufn_1. A and A_N of every core cell reach no gate, only sources and drains of the pass devices, so they carry ANTENNADIFFAREA alone, as the A pin of sg13g2_antennanp does. check_antennas finds no violation in flq_first.
     - Nothing.

Review of the changes after the stage energy study
--------------------------------------------------

The stage energy study, a routed block outside the project, a mismatch probe of signoff's own sample runs and kit counters measured beside them changed the plan in four places: a half latch in both gate types chosen on the counter mix and then PC_N removed, the stage and counter figures as locked stretch rows with goals over them, Metal3 stripes across the whole core, and the mismatch bench and budget. One reviewer read the requirements, the plan, the locked limits and the issues about to be filed, and worked cases against them. The six findings are below. The wording of the locked rows, the half latch in both gate types with its keeper sweep, keeper write runs and chain at ff, and the retention runs are in place now. The mismatch benches, the removal of PC_N and the counters come in later phases.

.. list-table::
   :header-rows: 1
   :widths: 4 28 28 20 20

   * - #
     - Failing case
     - Fix in the design
     - Covered now by
     - Waits in
   * - S1
     - The budget lines for mismatch (1,800 core-seconds) and the counter benches (500) were short by two to four times. A four-input cell costs about 9 core-seconds a sample with a chain-style bench, and a count window of about 20 cycles about 200 core-seconds a corner.
     - The first mismatch row and the first count window are timed before the rest is built. The count rows take their energy from the same transient, the hit-edge row runs the input stage alone, and the budget table is corrected from the measurement.
     - Nothing. No mismatch or count bench exists yet. The closing note of every landing gives the core-seconds of each step.
     - The mismatch rows in phase 6 (``first:spec:mc_bufn``, ``first:spec:mc_bufp``, ``first:spec:mc_xor2n`` and ``first:spec:mc_and2n``), and the count rows in phase 8 (``blocks:spec:count_trap`` and the rows after it).
   * - S2
     - At ff with 5 ns edges a chain passed 42 of 50 mismatch samples. The half latch keeps the writer on PC and the isolation devices that let a racing bit in, so Liberty and the datasheets would claim 5 ns edges with an unknown yield at ff.
     - The half latch is adopted only if the chain at ff does no worse under mismatch. The 200-sample study at ff sets the longest specified edge if it misses 95%.
     - The half latch was adopted after benches/mismatch/chain_ff.sp, the buffer chain at ff with 5 ns edges and PC_N 0.3 ns late, passed 50 of 50 samples with it against 37 of 50 with the frame as landed (signoff/studies/chain_ff.toml, run by hand).
     - The mismatch study at ff with 200 samples in phase 6 (``flqgen:study:mismatch_fast``).
   * - S3
     - The keeper sweep at 0.30 um never reached the 0.15/0.6 um strength that was measured, and one length had to serve both types, while an nmos keeper against a pmos writer is about six times harder to write (current ratio 0.72 at ss and 0.94 at ff) and is worst at fs.
     - The two keeper types are sized apart, the P-type sweep reaches 1.2 um or a series pair, and the write check runs at ff, ss and the skewed corner that favours each keeper (sf, fs).
     - The generator draws gates of any length that is a multiple of 10 nm. The N-type keepers were swept over 0.13, 0.20, 0.30, 0.45, 0.60 and 1.0 um and the P-type keepers over 0.13, 0.30, 0.60, 1.0 and 1.2 um on the stage benches at every corner, and the keeper write ran in 50 samples at ff, ss, sf and fs. A series pair was not needed, because the shortest keepers wrote in every sample.
     - Nothing.
   * - S4
     - A mismatch bench that prints only ok = 0 or 1 has every sample of a good cell alike, and signoff refuses such a row because nothing shows that mismatch acts, so signoff/first.toml would fail on a perfect cell.
     - Every mismatch bench prints an analog figure beside ok, and the list of failing samples carries it.
     - Nothing. No mismatch bench exists yet.
     - The mismatch rows in phase 6 (``first:spec:mc_bufn``, ``first:spec:mc_bufp``, ``first:spec:mc_xor2n`` and ``first:spec:mc_and2n``).
   * - S5
     - The plan still described PC_N as a Liberty input, a strap, stripes, an energy term and a race condition after the change that removes it, so a Liberty written from it would name a pin that no other view has.
     - Every passage on PC_N says "while the cells take PC_N", and the gate structure states the single-clock frame to come.
     - The locked chain and count rows say "while the cells take PC_N", and ``signoff lock`` keeps the project's copies of the limits files equal to the locked ones.
     - The characteriser in phase 5 (``first:liberty``), and the removal of PC_N from every cell, row and flow after the half latch is adopted.
   * - S6
     - Found by a probe after the review: the PC gate of the counter assumed that the half latch holds a stopped counter on leakage, but its second held node floats while the writer is off, and a ring stopped with PC low lost its state after 10 to 30 us at ss and 100 to 300 us at typ and ff (0.30/0.13 um keepers, and 1.0 um keepers no better).
     - The holding-stage choice measures retention from 10 us to 10 ms at every corner, with a keeper on both held nodes of the N-type gate as a candidate, and prefers the frame that keeps its state for 10 ms.
     - benches/retention/ring.sp and signoff/studies/retention.toml measure a stopped ring from 10 us to 10 ms at every corner, with PC low and high. The adopted half latch keeps its state for 300 us at typ and fast and 30 us at slow with PC low. An N-type full latch with 1.0 um keepers on both held nodes kept it for 10 ms at every corner, but its two-input gates failed the keeper write, so it was not adopted.
     - A holding stage that keeps the count for 10 ms and meets the adoption rule (``flqgen:study:retention``), and the rows of the counter's PC gate in phase 8 (``flqgen:block:flq_counter8``).

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 28 20 20

   * - #
     - Failing case
     - Fix in the design
     - Covered now by
     - Waits in
   * - F1
     - The Verilog model of flq_tap_1 had no ports, so flq_first did not elaborate with the shipped models.
     - The Verilog writer gives the tap the inputs PC and PC_N.
     - tests/test_verilog_ports.py
     - Nothing.
