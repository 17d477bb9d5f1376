Design review
=============

The first landing of flqgen contains the row template, the generator and three cells (flq_bufn_1, flq_bufp_1 and flq_tap_1). ``signoff run signoff/qapg.toml`` judges their DRC, LVS, extraction, LEF, originality, abutment and logic (the extracted buffers in ngspice against their Verilog models, at the three corners), and plants the layout fault cross_coupled_cut, which must fail lvs. ``signoff run signoff/blocks.toml`` runs with the three corners and no block. Both configurations include equal copies of the locked limits. The pytest unit tests check the template invariants, the cell descriptions and their errors, the CDL writer, and the topology of our buffers against the subcircuits in appendix B of the thesis on the low-voltage single-phase clocked QAPG logic family. Pre-layout ngspice testbenches of the two buffers stand in benches/prelayout.

The characteriser, Liberty, the arcs check, the swing, chain and mismatch rows, the other cells, the blocks, the energy benches and every other fault are not built yet. Each of them has a row in signoff/pending. In the tables below a case is covered now only where a test or check of this landing judges it. Otherwise the table gives the phase of the architecture and the pending key where the case waits.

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
     - Both configurations carry fast_1p32V_m40C beside the typical and slow corners from the first landing, and the budget counts the third corner.
     - ``signoff run signoff/blocks.toml`` in CI, with the three corners and no block. An ERROR fails CI.
     - Nothing.
   * - 2
     - An ideal PC_N source is credited the charge it takes back (0.03 to 0.04 fJ a gate a cycle, where a CMOS driver from VDD pays about 2 fJ), and the kit clock had the same error, which put idle energy about half too low.
     - PC_N is the exact complement of PC, and its energy is the charge delivered on rising edges times VDD. The kit clock is counted the same way at its own buffer, and every source is printed on a line of its own.
     - Nothing yet.
     - Phase 6 of the architecture. The energy benches and the hand calculation of PC_N charge against gate capacitance wait in ``blocks:spec:count_trap``, ``blocks:spec:count_sine``, ``blocks:spec:count_kit``, ``blocks:goals:energy_ratio_trap`` and ``blocks:goals:energy_ratio_sine``.
   * - 3
     - An ungated kit_counter8 spends about 290 fJ a cycle idle against about 23 fJ with sg13g2_lgcp_1 (kit Liberty), so at one hit in 1,000 cycles the comparison names the wrong winner.
     - kit_counter8 is clock-gated by sg13g2_lgcp_1 on the detected hit, and the study reports the hit rate at which the two counters cross.
     - Nothing yet.
     - Phase 6 of the architecture, in ``blocks:spec:count_kit``, ``blocks:goals:idle_ratio_trap`` and ``blocks:goals:idle_ratio_sine``.
   * - 4
     - With the gate of MP1 of flq_bufn_1 floating in schematic and layout alike (cross_coupled_cut_circuit), the outputs stay within 0.6% of the rails at tt and ss while the evaluated node stops at 0.70 V of 1.20 V, so neither the logic check nor the mismatch row catches the fault.
     - Every core cell has an evaluated-node swing row at every corner (at least 90% of the PC peak). The fault names swing_bufn and stays listed as a miss while that row does not catch it.
     - Only the layout form. cross_coupled_cut is planted by ``signoff run signoff/qapg.toml`` and must fail lvs. Its schematic still has the gate connected, so it does not stand for this case.
     - Phase 4 of the architecture, in ``qapg:spec:swing_bufn``, ``qapg:spec:swing_bufp`` and ``flqgen:fault:cross_coupled_cut_circuit``.
   * - 5
     - A P-type gate that keeps the N-type transmission gates holds both outputs at 0 V, and no stage switches.
     - A P-type gate swaps the transmission gates with the rest of the frame (pmos gated by PC, nmos gated by PC_N), so they pass while PC is low.
     - tests/test_library.py checks the swap in the cell descriptions, and the logic check of ``signoff run signoff/qapg.toml`` simulates the extracted flq_bufp_1 against its Verilog latch model at the three corners.
     - Nothing.
   * - 6
     - A counter that counts PC cycles adds 2 or 3 for one 25 ns discriminator pulse at 100 MHz. The kit counter with a count enable miscounted the same way, so the energy comparison looked fair.
     - Both counters pass the hit through a synchroniser and count only its rising edge. The hit pattern holds pulses of one to three cycles at random phase. Case 2 of the second review below deepens the synchroniser.
     - Nothing yet.
     - Phase 6 of the architecture, in ``blocks:spec:count_trap``, ``blocks:spec:count_sine``, ``blocks:spec:count_kit`` and ``blocks:spec:count_driven``. The last also needs flq_pcdrv_1 from phase 8.
   * - 7
     - At ff (1.32 V, -40 C) a P-N chain fails with 7.5 ns PC edges (0 to 100%) and passes at 6 ns, because near mid-rail both latch types conduct and data races through a P stage. With PC_N from an inverter on PC it fails at 4.5 ns, and sign-off had no ff corner.
     - ff is a corner of the cell library. PC edges are specified at 5 ns at most (lowest trapezoid 50 MHz), and PC_N comes from a matched driver, never from an inverter. The Liberty PC index ends at 5 ns, and the hold of each data pin is taken against the edge that opens the next latch type.
     - The ff corner is in the locked limits that ``signoff run signoff/qapg.toml`` includes, and its logic check simulates both buffers at ff, with PC edges of its own choosing. No check of this landing applies a 5 ns PC edge.
     - The chain row in phase 4 of the architecture (``qapg:spec:chain``), and the arcs check of the hold values in phase 2 (``qapg:arcs``). Case 3 of the second review below adds the second-release cells to the chain.
   * - 8
     - The planned 50 minutes on 8 cores become 150 to 190 minutes on 2, over the 120-minute limit, and a counter window from clear to the top wrap (255 cycles of a 560-device netlist) takes over 40 minutes a run.
     - The budget is kept in core-seconds (about 14,500). Counter windows start from an ``.ic`` preset near the wrap, and mismatch benches run the shortest vector sequence at a fixed maximum step.
     - The closing note of every landing gives CI wall time with the core count. For this landing, ``.ci/run`` on a clean clone took 18 s on 8 cores and 27 s on 2 cores (taskset), with the extraction and both sign-off runs whole.
     - The preset windows in phase 6 of the architecture (``blocks:spec:count_*``), and the mismatch sequence in phase 4 (``qapg:spec:mc_*``).
   * - 9
     - Straps at y = 0.21 + 0.42k sit 0.01 um off the router's Metal3 tracks (offset 0 in the technology LEF). A flip reverses the strap order, so a single stripe set with a shifted offset lays VST over PC_N.
     - Straps are centred on tracks at 0.42k, with VST, PC and PC_N on k = 2, 4 and 6, and on k = 7, 5 and 3 after a flip. pdngen lays two stripe sets a net, and the flow makes its own Metal3 tracks at offset 0.
     - tests/test_template.py checks the strap tracks in the cell, unflipped and flipped.
     - The routed check of flq_demo with flipped rows, in phase 3 of the architecture (``qapg:routed``).
   * - 10
     - At ff with 6.25 ns edges the PC to Y delay is -85 ps (N-type) and -214 ps (P-type), and a Verilog specify block cannot hold a negative delay.
     - The first fix cut the PC index before any delay turned negative. The design now follows case 4 of the second review below, which keeps negative delays in Liberty and clamps only in the Verilog specify block.
     - Nothing yet. This landing writes Verilog latch models without a specify block.
     - Phase 2 of the architecture, with the Verilog writer and its unit test (no negative specify delay), in ``qapg:liberty`` and ``qapg:arcs``.
   * - 11
     - With PC held low the holding nodes sit at 0.59 V and 0.69 V, and VST draws 9.2 uA a gate.
     - The power-up order is stated: PC and PC_N running, then CLR asserted for two cycles.
     - Nothing yet.
     - The counter benches start in that order, in phase 6 of the architecture (``blocks:spec:count_trap``, ``blocks:spec:count_sine`` and ``blocks:spec:count_driven``).

Second review of the plan
-------------------------

A second review of the plan gave four cases, found by reading it with the specification. None of the parts involved exists yet (flq_cntbit_1, flq_pff_1, flq_counter8, the characteriser and Liberty), so no case was simulated, and each was judged only by reading it against the architecture.

.. list-table::
   :header-rows: 1
   :widths: 24 26 30 20

   * - Case
     - Holds for the plan
     - Rule we adopt
     - Waits in
   * - 1. Capture while counting. Under the carry-save rule a carry climbs one bit a cycle, so a capture of every bit at one instant can catch it halfway. From q = 127 with no carries, one hit reads 126, 124, 120, 112, 96, 64 and 0, and 128 only in the eighth cycle, so a capture in the seventh cycle stores 0.
     - Yes, by reading. The architecture lets carries settle for eight cycles at the end of a frame, yet flq_pff_1 serves a pixel that keeps counting through read-out, and every count row reads after the carries have settled. Nothing was simulated, because the counter bit and the capture register are not built.
     - The capture register takes bit k exactly k cycles after bit 0, so every bit holds the same hits. A row captures while hits continue, with a carry running from bit 0 to bit 7.
     - Phase 8 of the architecture, in ``flqgen:row:capture_running``, a row added with the capture register.
   * - 2. Synchroniser depth. A P latch followed by an N latch is one flip-flop. A hit changing as PC rises can leave the dynamic holding node of flq_bufp_1 at a middle level, and flq_bufn_1 opens on the same edge and feeds the edge detector both samples with half a cycle to resolve, so a hit can be lost or counted twice.
     - The depth holds by reading. The architecture calls the P-then-N input stage the same two-flop synchroniser as that of kit_counter8, although two latches make one flip-flop. The middle level and its resolution were not simulated, because flq_counter8 is not built.
     - A second flq_bufp_1 and flq_bufn_1 pair is placed ahead of the branch point to the edge detector, which gives two full stages as in kit_counter8. A testbench sweeps the hit edge in fine steps across the closing PC edge.
     - Phase 6 of the architecture, in ``flqgen:row:hit_edge_sweep`` and ``flqgen:block:flq_counter8``.
   * - 3. Counter loop at the longest edge. flq_cntbit_1 closes its state loop inside the cell through one N and one P stage with short wires, so at 50 MHz, ff and CI = 1 data can race round it. OpenSTA cannot time a loop inside a cell.
     - Yes, by reading. The chain row holds first-release cells only, and every count row runs at 100 MHz, where the trapezoid has 2.5 ns edges and the sinusoid at mid-rail is as steep as a 3.2 ns ramp. No row applies a 5 ns edge to the counter bit. Whether the loop races was not simulated, because flq_cntbit_1 is not built.
     - A row runs flq_counter8 at 50 MHz with 5 ns PC edges and PC_N 0.3 ns late at every corner. The second-release cells join the chain.
     - ``flqgen:row:count_slow_edge`` in phase 6 of the architecture, ``qapg:spec:chain`` (the row in phase 4) and ``flqgen:row:chain_second_release`` (the second-release cells in phase 5).
   * - 4. Liberty tables and negative delays. The plan cuts the PC transition index where the output crosses 50% before PC does. If that point lies below 5 ns at ff, the table stops short of a permitted edge and OpenSTA extrapolates where the slow-edge race must be timed.
     - The gap holds by reading, because the architecture ties the cut to the sign of the delay and not to the 5 ns limit. The design review of the architecture (finding 10) gives -85 ps at 6.25 ns before layout. The extracted delay at 5 ns is unknown, because the characteriser is not built.
     - The PC transition index runs to 5 ns at every corner, with negative delays kept as measured. Only the Verilog specify writer clamps a delay at zero, and the Verilog file states that it does.
     - Phase 2 of the architecture, in ``qapg:liberty``, ``flqgen:view:liberty`` and ``flqgen:view:verilog_specify``.

Rule 4 replaces the statement in the Characterisation section of the architecture that the index is cut before a delay turns negative. We follow the second review because OpenSTA must time the hold race at a permitted 5 ns edge from measured entries, not from an extrapolation past the end of a cut table. The clamp costs timing sign-off nothing, since OpenSTA reads Liberty and never the specify block.

Rule 2 also changes the input stage of flq_counter8 in the Blocks section of the architecture, and rule 3 widens the chain of its section on the race at the longest edge.
