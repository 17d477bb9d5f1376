# Retention with the power clock stopped

A pixel counter stops its PC while no hit is pending, with PC low, and must keep its count on leakage through the longest gap between hits, 10 ms at every corner (flqgen architecture, section Blocks). We measure how long a closed ring of two N-P pairs keeps its state with PC resting low or high, and what VST draws meanwhile, on the extracted cells at the three corners.

## Bench

benches/retention/ring.sp is a ring of flq_bufn_1, flq_bufp_1, flq_bufn_1 and flq_bufp_1 (x1 to x4), each Y and Y_N into the next cell's A and A_N and x4 back into x1. Each cell has its own VST source. PC is a 100 MHz trapezoid of equal quarters, and PC_N is the exact complement of PC through the whole run, stop included.

| cycles | PC | ring |
|---|---|---|
| 0 to 3 | running | the inputs of x1 also see ideal sources through 1 ohm, with data 1 in even cycles and 0 in odd ones |
| 4 and 5 | running | free, read for the loaded state |
| 6 | rests low or high for stop_time in place of that quarter | holds on leakage |
| 7 to 11 | running | read for the state after the stop |

The source conductance falls to exactly zero at the end of the fall of cycle 3, so the ring runs on its own state from then on. A cell is read where its hold ends, as PC leaves the level at which the cell holds (5% of the way into the next rise for an N cell, into the next fall for a P cell). A bit counts where Y and Y_N lie on opposite sides of half of VST and in the right order. The run is kept when the cells that hold through the stop show their bit at its end and every cell shows the right bit in cycles 7 to 10, so a ring that loses its state and finds it again by chance is not counted as kept.

| figure | meaning |
|---|---|
| loaded | 1 when all eight readings of cycles 4 and 5 are right, without which a run says nothing of retention |
| kept | 1 when all eighteen readings after the stop are right |
| vst_stop_ua | VST current during the stop, mean a gate |
| vst_end_ua | the same over the last tenth of the stop |
| held_pct | the worst held node of the cells that hold through the stop (N cells at PC low, P cells at PC high) at its end, as a share of VST away from the rail of the other bit |
| run_step_max_ps, stop_end_gap_fs, finished | the longest step while PC runs, the distance of the nearest time point to the end of the stop, and whether the run reached its last cycle |

The step is limited to 25 ps while PC runs and may grow to a fiftieth of the run during the stop. ngspice takes one step limit for a transient, so the deck pauses on the two corners of PC that bound the stop and on the end of the last cycle, and resumes with `nostepsizelimit` set or cleared. The pauses are conditions on node voltages that equal those times, because ngspice writes a vector into a command with six digits only, which at 10 ms misses the stop's end by 32 ns. For the same reason every reading is taken at a PC crossing and every mean is summed from the run's own points, and no time is written into a command.

The deck runs at reltol 1e-4. With the default 1e-3 the trapezoidal rule stalled on a timestep too small at typ with PC low for 3 ms, where the held nodes of a ring that had lost its state crossed after steps of tens of microseconds, and at 10 ms it gave twice the VST current of reltol 1e-4. At 10 us and 1 ms both tolerances agreed to four digits. Gear got through at typ (10 us, 1 ms and 10 ms at both levels) but read 7% higher at 10 us, so the trapezoidal rule is kept.

## Running

`make study-retention` runs benches/retention/grid.py on the project tree, which calls `signoff sim signoff/studies/retention.toml ring` once a corner with STUDY_CORES ngspice processes (3 unless set), reads every run's log and prints the table below. Neither `make` nor CI runs it. The study configuration has its own corners and includes no locked limits, so the deck and the configuration can be copied into a checkout of another frame and run there with `python3 benches/retention/grid.py TREE`, after `python3 -m flqgen --out build` in that tree. signoff extracts the layouts of build/gds and matches them against the committed schematics of cdl/, so the frame's committed views must be those its generator writes. A run whose log lacks a figure, holds one that is no number, was not loaded, did not finish, stepped longer than the limit while PC ran or missed the stop's end fails the script, as does a missing or repeated point of the grid and any failed signoff sim.

## Results on the frame as drawn

`python3 benches/retention/grid.py . --jobs 2` on commit 14979ee with this study uncommitted. The frame holds its nodes through a transmission gate whose pmos (N-type) or nmos (P-type) is driven by PC_N.

| corner | PC stopped | kept through | lost from |
|---|---|---|---|
| typ_1p20V_25C | low | 1 ms | 3 ms |
| typ_1p20V_25C | high | 100 us | 300 us |
| slow_1p08V_125C | low | 30 us | 100 us |
| slow_1p08V_125C | high | 10 us | 30 us |
| fast_1p32V_m40C | low | 300 us | 1 ms |
| fast_1p32V_m40C | high | 100 us | 300 us |

No corner keeps the state for 10 ms with PC low, and slow loses it between 30 and 100 us. Each run in full, VST current in uA a gate and the held node in % of VST:

| corner | PC stopped | stop | kept | VST current | last tenth | held node |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 10 us | yes | 0.3015 | 0.3097 | 62.3 |
| typ_1p20V_25C | low | 30 us | yes | 0.316 | 0.3334 | 61.9 |
| typ_1p20V_25C | low | 100 us | yes | 0.359 | 0.4159 | 60.8 |
| typ_1p20V_25C | low | 300 us | yes | 0.5105 | 0.7474 | 57.4 |
| typ_1p20V_25C | low | 1 ms | yes | 1.27 | 2.268 | 49.8 |
| typ_1p20V_25C | low | 3 ms | no | 4.062 | 6.812 | 40.8 |
| typ_1p20V_25C | low | 10 ms | no | 2.891 | 1.948 | 34.8 |
| typ_1p20V_25C | high | 10 us | yes | 0.4183 | 0.4493 | 61.7 |
| typ_1p20V_25C | high | 30 us | yes | 0.483 | 0.5732 | 60.4 |
| typ_1p20V_25C | high | 100 us | yes | 0.8767 | 1.567 | 54.3 |
| typ_1p20V_25C | high | 300 us | no | 1.03 | 0.2477 | 36.0 |
| typ_1p20V_25C | high | 1 ms | no | 0.3286 | 0.03816 | 3.2 |
| typ_1p20V_25C | high | 3 ms | no | 0.1759 | 0.1345 | 3.2 |
| typ_1p20V_25C | high | 10 ms | no | 0.1597 | 0.1502 | 3.2 |
| slow_1p08V_125C | low | 10 us | yes | 0.04788 | 0.02212 | 71.5 |
| slow_1p08V_125C | low | 30 us | yes | 0.1342 | 0.5781 | 53.7 |
| slow_1p08V_125C | low | 100 us | no | 0.2269 | 0.00309 | 17.7 |
| slow_1p08V_125C | low | 300 us | no | 0.07102 | 0.0007389 | 9.9 |
| slow_1p08V_125C | low | 1 ms | no | 0.02662 | 0.0007525 | 10.1 |
| slow_1p08V_125C | low | 3 ms | no | 0.01244 | 0.0007776 | 10.4 |
| slow_1p08V_125C | low | 10 ms | no | 0.00431 | 0.0007969 | 10.6 |
| slow_1p08V_125C | high | 10 us | yes | 0.4779 | 0.7484 | 50.6 |
| slow_1p08V_125C | high | 30 us | no | 0.2538 | 0.003074 | 17.6 |
| slow_1p08V_125C | high | 100 us | no | 0.07694 | 0.001665 | 0.5 |
| slow_1p08V_125C | high | 300 us | no | 0.0265 | 0.001665 | 0.5 |
| slow_1p08V_125C | high | 1 ms | no | 0.009938 | 0.001665 | 0.5 |
| slow_1p08V_125C | high | 3 ms | no | 0.004421 | 0.001665 | 0.5 |
| slow_1p08V_125C | high | 10 ms | no | 0.00249 | 0.001665 | 0.6 |
| fast_1p32V_m40C | low | 10 us | yes | 1.542 | 1.58 | 60.4 |
| fast_1p32V_m40C | low | 30 us | yes | 1.601 | 1.666 | 60.1 |
| fast_1p32V_m40C | low | 100 us | yes | 1.738 | 1.899 | 59.2 |
| fast_1p32V_m40C | low | 300 us | yes | 2.141 | 2.935 | 57.4 |
| fast_1p32V_m40C | low | 1 ms | no | 5.929 | 12.23 | 51.5 |
| fast_1p32V_m40C | low | 3 ms | no | 7.036 | 7.023 | 45.7 |
| fast_1p32V_m40C | low | 10 ms | no | 7.115 | 7.096 | 45.8 |
| fast_1p32V_m40C | high | 10 us | yes | 2.12 | 2.221 | 59.7 |
| fast_1p32V_m40C | high | 30 us | yes | 2.313 | 2.558 | 58.8 |
| fast_1p32V_m40C | high | 100 us | yes | 2.948 | 3.783 | 56.0 |
| fast_1p32V_m40C | high | 300 us | no | 4.239 | 4.716 | 49.5 |
| fast_1p32V_m40C | high | 1 ms | no | 3.279 | 2.643 | 28.6 |
| fast_1p32V_m40C | high | 3 ms | no | 3.215 | 3.328 | 22.8 |
| fast_1p32V_m40C | high | 10 ms | no | 3.313 | 3.347 | 22.8 |

After a 10 us stop with PC low the worst held node stands at 62.3, 71.5 and 60.4% of VST (typ, slow, fast), and leakage then carries the held nodes towards mid-rail. With PC low the VST current over the last tenth of a 10 ms stop is 1.95 uA a gate at typ, 7.10 uA at fast and 0.0008 uA at slow, against 1.87, 7.06 and 0.0008 uA at the operating point of the pc_stopped bench, so the ring settles at that operating point. Over stops of up to 300 us the mean stays below it (0.30 to 0.51 uA a gate at typ), because the held nodes begin near their written levels, and over 3 ms at typ it is above it (4.06 uA), when the worst held node has come to 41% of VST. With PC high the P cells hold, and the current ends lower (0.15 uA a gate at typ, 3.3 uA at fast).

The grid of 42 runs took 469 core-seconds (170, 156 and 144 for typ, slow and fast, extraction included) and 246 s on two ngspice processes of a machine shared with other jobs. An earlier run of the same grid, whose deck differed only in a comment, gave the same table in 473 core-seconds and 260 s. One run of `signoff sim signoff/studies/retention.toml ring --corner typ_1p20V_25C --at stop_level=0 --at stop_time=10m -j 1` took 14.0 core-seconds with its extraction, and ngspice alone took 9.4 core-seconds on that deck (11.4 for a 10 us stop). Every run has 4,878 to 4,962 time points, whatever the stop.

## Half latch on the N-type frame

We copied the deck and the study configuration into a copy of the tree at commit 14979ee with benches/stage/candidates/half_latch.patch applied, rebuilt the cells and their committed views there with `python3 -m flqgen --out build`, and ran `python3 benches/retention/grid.py build/frame_half_n --jobs 2` on it (387 core-seconds, 201 s). The candidate writes the held nodes of every N-type cell through the nmos on PC alone and restores the high one with 0.30/0.13 um pmos keepers from VST, with the holding pull-ups at 0.56 um. The P-type cells keep the frame as drawn.

| corner | PC stopped | kept through | lost from |
|---|---|---|---|
| typ_1p20V_25C | low | 100 us | 300 us |
| typ_1p20V_25C | high | 100 us | 300 us |
| slow_1p08V_125C | low | 30 us | 100 us |
| slow_1p08V_125C | high | 10 us | 30 us |
| fast_1p32V_m40C | low | 100 us | 300 us |
| fast_1p32V_m40C | high | 100 us | 300 us |

While the ring keeps its state with PC low, the N cells' keepers hold the high node at VST and VST draws about 0.002 uA a gate at typ (0.0021 uA over a 10 us stop, against 0.30 uA on the frame as drawn). The floating low node still rises by leakage (x1.held_n reached 0.04, 0.27 and 0.63 V and x3.held 0.08, 0.34 and 0.64 V after 30, 100 and 300 us at typ, while the high nodes stayed at 1.20 V), and the ring loses its state sooner than the frame as drawn at typ and fast (300 us against 3 ms and 1 ms). The earlier probe outside the project found the same limits at typ and fast, and 10 but not 30 us at ss, where we keep 30 us.

## Half latch in both gate types

The holding-stage choice (Stage energy of the first QAPG cells, section Half latch in both gate types) ran the grid on two frames of the keeper sweep, each built in a copy of the project by benches/stage/keeper_sweep.py, with `keeper_sweep.py retention POINT`, which copies the deck, the configuration and grid.py into the point's tree and runs `python3 benches/retention/grid.py . --jobs 2` there. The sweep starts from commit 14979ee with the half latch in the generator uncommitted. grid.py now runs a point again with gear (integ = 1) when the trapezoidal rule stalls on a timestep too small and marks it in the table. No run of these two grids needed it.

The adopted half latch (n300_p130: 0.30/0.30 um pmos keepers in the N-type gates, 0.30/0.13 um nmos keepers in the P-type gate), 42 runs in 541 core-seconds:

| corner | PC stopped | kept through | lost from |
|---|---|---|---|
| typ_1p20V_25C | low | 300 us | 1 ms |
| typ_1p20V_25C | high | 300 us | 1 ms |
| slow_1p08V_125C | low | 30 us | 100 us |
| slow_1p08V_125C | high | 10 ms | - |
| fast_1p32V_m40C | low | 300 us | 1 ms |
| fast_1p32V_m40C | high | 1 ms | 3 ms |

Every run of the grid:

| corner | PC stopped | stop | kept | VST current, uA a gate | last tenth, uA a gate | held node, % of VST |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 10 us | yes | 0.001693 | 0.0003985 | 100.2 |
| typ_1p20V_25C | low | 30 us | yes | 0.0007094 | 0.0001906 | 98.3 |
| typ_1p20V_25C | low | 100 us | yes | 0.0003156 | 0.0001955 | 86.4 |
| typ_1p20V_25C | low | 300 us | yes | 0.01133 | 0.06374 | 65.6 |
| typ_1p20V_25C | low | 1 ms | no | 0.9297 | 0.7387 | 39.4 |
| typ_1p20V_25C | low | 3 ms | no | 0.336 | 0.0002883 | 11.5 |
| typ_1p20V_25C | low | 10 ms | no | 0.08656 | 0.0002669 | 11.2 |
| typ_1p20V_25C | high | 10 us | yes | 5.192e-05 | 3.247e-05 | 99.9 |
| typ_1p20V_25C | high | 30 us | yes | 4.532e-05 | 5.285e-05 | 93.8 |
| typ_1p20V_25C | high | 100 us | yes | 0.0002553 | 0.0008663 | 81.2 |
| typ_1p20V_25C | high | 300 us | yes | 0.04279 | 0.2068 | 60.6 |
| typ_1p20V_25C | high | 1 ms | no | 0.9289 | 0.3558 | 33.2 |
| typ_1p20V_25C | high | 3 ms | no | 0.3153 | 0.0006618 | 15.5 |
| typ_1p20V_25C | high | 10 ms | no | 0.09174 | 0.0005729 | 15.0 |
| slow_1p08V_125C | low | 10 us | yes | 0.001875 | 0.001024 | 88.9 |
| slow_1p08V_125C | low | 30 us | yes | 0.01995 | 0.1248 | 58.6 |
| slow_1p08V_125C | low | 100 us | no | 0.168 | 0.0004525 | -0.3 |
| slow_1p08V_125C | low | 300 us | no | 0.05724 | 0.0003864 | -0.7 |
| slow_1p08V_125C | low | 1 ms | no | 0.01481 | 0.0003864 | -0.7 |
| slow_1p08V_125C | low | 3 ms | no | 0.003792 | 0.0003863 | -0.7 |
| slow_1p08V_125C | low | 10 ms | no | 0.001408 | 0.0003863 | -0.7 |
| slow_1p08V_125C | high | 10 us | yes | 0.0004607 | 0.0002507 | 92.9 |
| slow_1p08V_125C | high | 30 us | yes | 0.0005367 | 0.0009434 | 83.9 |
| slow_1p08V_125C | high | 100 us | yes | 0.005432 | 0.01563 | 70.6 |
| slow_1p08V_125C | high | 300 us | yes | 0.02703 | 0.04544 | 66.6 |
| slow_1p08V_125C | high | 1 ms | yes | 0.04181 | 0.04719 | 66.4 |
| slow_1p08V_125C | high | 3 ms | yes | 0.04632 | 0.04719 | 66.4 |
| slow_1p08V_125C | high | 10 ms | yes | 0.04748 | 0.04719 | 66.4 |
| fast_1p32V_m40C | low | 10 us | yes | 0.002993 | 0.0007374 | 100.1 |
| fast_1p32V_m40C | low | 30 us | yes | 0.001264 | 0.0003642 | 93.0 |
| fast_1p32V_m40C | low | 100 us | yes | 0.001406 | 0.005289 | 76.8 |
| fast_1p32V_m40C | low | 300 us | yes | 0.4566 | 1.782 | 58.0 |
| fast_1p32V_m40C | low | 1 ms | no | 3.511 | 3.652 | 44.3 |
| fast_1p32V_m40C | low | 3 ms | no | 2.259 | 1.239 | 37.2 |
| fast_1p32V_m40C | low | 10 ms | no | 1.507 | 1.219 | 37.0 |
| fast_1p32V_m40C | high | 10 us | yes | 4.723e-05 | 4.983e-05 | 96.6 |
| fast_1p32V_m40C | high | 30 us | yes | 0.0001198 | 0.000337 | 86.9 |
| fast_1p32V_m40C | high | 100 us | yes | 0.0106 | 0.04537 | 72.8 |
| fast_1p32V_m40C | high | 300 us | yes | 0.4312 | 1.3 | 59.4 |
| fast_1p32V_m40C | high | 1 ms | yes | 2.788 | 4.966 | 48.9 |
| fast_1p32V_m40C | high | 3 ms | no | 4.803 | 4.51 | 44.2 |
| fast_1p32V_m40C | high | 10 ms | no | 4.5 | 4.354 | 44.0 |

The keepers hold one held node of each cell at its rail and the other floats, as on the N-type frame above. While the state holds, VST draws 0.0017, 0.0019 and 0.0030 uA a gate over a 10 us stop with PC low (typ, slow, fast). Once the floating nodes reach the holding inverters' thresholds the current rises, to 1.5 uA a gate over a 10 ms stop at fast.

The N-type full latch (n1000_p130_full: nmos keepers to VSS under the 1.0 um pmos keepers of every N-type gate, of the same length, and the P-type gate as adopted), 42 runs in 558 core-seconds:

| corner | PC stopped | kept through | lost from |
|---|---|---|---|
| typ_1p20V_25C | low | 10 ms | - |
| typ_1p20V_25C | high | 1 ms | 3 ms |
| slow_1p08V_125C | low | 10 ms | - |
| slow_1p08V_125C | high | 10 ms | - |
| fast_1p32V_m40C | low | 10 ms | - |
| fast_1p32V_m40C | high | 10 ms | - |

Every run of the grid:

| corner | PC stopped | stop | kept | VST current, uA a gate | last tenth, uA a gate | held node, % of VST |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 10 us | yes | 0.00186 | 0.0005427 | 99.7 |
| typ_1p20V_25C | low | 30 us | yes | 0.0008591 | 0.000334 | 99.7 |
| typ_1p20V_25C | low | 100 us | yes | 0.0004418 | 0.0002515 | 99.7 |
| typ_1p20V_25C | low | 300 us | yes | 0.0002991 | 0.000227 | 99.7 |
| typ_1p20V_25C | low | 1 ms | yes | 0.0002439 | 0.0002223 | 99.7 |
| typ_1p20V_25C | low | 3 ms | yes | 0.0002288 | 0.0002224 | 99.7 |
| typ_1p20V_25C | low | 10 ms | yes | 0.0002241 | 0.0002224 | 99.7 |
| typ_1p20V_25C | high | 10 us | yes | 0.000707 | 0.0001739 | 99.9 |
| typ_1p20V_25C | high | 30 us | yes | 0.000358 | 0.0001947 | 93.8 |
| typ_1p20V_25C | high | 100 us | yes | 0.0004472 | 0.001033 | 81.3 |
| typ_1p20V_25C | high | 300 us | yes | 0.04304 | 0.2068 | 60.7 |
| typ_1p20V_25C | high | 1 ms | yes | 2.757 | 7.645 | 28.9 |
| typ_1p20V_25C | high | 3 ms | no | 7.858 | 10.49 | 13.5 |
| typ_1p20V_25C | high | 10 ms | no | 9.764 | 10.49 | 12.3 |
| slow_1p08V_125C | low | 10 us | yes | 0.002304 | 0.001346 | 99.7 |
| slow_1p08V_125C | low | 30 us | yes | 0.001653 | 0.001345 | 99.7 |
| slow_1p08V_125C | low | 100 us | yes | 0.001435 | 0.001347 | 99.7 |
| slow_1p08V_125C | low | 300 us | yes | 0.001376 | 0.001347 | 99.7 |
| slow_1p08V_125C | low | 1 ms | yes | 0.001356 | 0.001347 | 99.7 |
| slow_1p08V_125C | low | 3 ms | yes | 0.00135 | 0.001347 | 99.7 |
| slow_1p08V_125C | low | 10 ms | yes | 0.001348 | 0.001347 | 99.7 |
| slow_1p08V_125C | high | 10 us | yes | 0.001223 | 0.0006578 | 92.9 |
| slow_1p08V_125C | high | 30 us | yes | 0.001062 | 0.001358 | 83.9 |
| slow_1p08V_125C | high | 100 us | yes | 0.005878 | 0.01588 | 70.6 |
| slow_1p08V_125C | high | 300 us | yes | 0.02748 | 0.04591 | 66.6 |
| slow_1p08V_125C | high | 1 ms | yes | 0.04231 | 0.04762 | 66.4 |
| slow_1p08V_125C | high | 3 ms | yes | 0.04674 | 0.04762 | 66.4 |
| slow_1p08V_125C | high | 10 ms | yes | 0.04789 | 0.04762 | 66.4 |
| fast_1p32V_m40C | low | 10 us | yes | 0.003417 | 0.001119 | 99.8 |
| fast_1p32V_m40C | low | 30 us | yes | 0.001652 | 0.0007427 | 99.8 |
| fast_1p32V_m40C | low | 100 us | yes | 0.0009304 | 0.0006082 | 99.8 |
| fast_1p32V_m40C | low | 300 us | yes | 0.0006937 | 0.0005797 | 99.8 |
| fast_1p32V_m40C | low | 1 ms | yes | 0.0006099 | 0.0005782 | 99.8 |
| fast_1p32V_m40C | low | 3 ms | yes | 0.0005877 | 0.0005782 | 99.8 |
| fast_1p32V_m40C | low | 10 ms | yes | 0.0005808 | 0.0005783 | 99.8 |
| fast_1p32V_m40C | high | 10 us | yes | 0.0008256 | 0.0004255 | 96.6 |
| fast_1p32V_m40C | high | 30 us | yes | 0.0006296 | 0.0007135 | 86.9 |
| fast_1p32V_m40C | high | 100 us | yes | 0.011 | 0.04583 | 72.9 |
| fast_1p32V_m40C | high | 300 us | yes | 0.4341 | 1.314 | 59.4 |
| fast_1p32V_m40C | high | 1 ms | yes | 3.05 | 5.968 | 46.9 |
| fast_1p32V_m40C | high | 3 ms | yes | 6.853 | 9.524 | 41.2 |
| fast_1p32V_m40C | high | 10 ms | yes | 9.226 | 9.944 | 40.5 |

With PC stopped low its N cells hold both held nodes, the worst held node stays at 99.7% of VST or better after 10 ms, and VST draws 0.00022, 0.0013 and 0.00058 uA a gate over the 10 ms stop (typ, slow, fast). It is the only frame measured that keeps a stopped ring for 10 ms at every corner. Its keepers are not written in many samples of the keeper write study at ss and sf, so it was not adopted, and the retention row of the specification stays open.

A grid of the same full latch with 0.30 um keepers (n300_p600_full, with the low keepers in flq_bufn_1 only, the only N cell of the ring) kept the state for 10 ms with PC low at every corner too, and for 100 us, 10 us and 100 us with PC high (432 core-seconds). Every run of that grid:

| corner | PC stopped | stop | kept | VST current, uA a gate | last tenth, uA a gate | held node, % of VST |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | low | 10 us | yes | 0.002202 | 0.0005243 | 99.9 |
| typ_1p20V_25C | low | 30 us | yes | 0.00096 | 0.0003181 | 99.9 |
| typ_1p20V_25C | low | 100 us | yes | 0.0004606 | 0.0002357 | 99.9 |
| typ_1p20V_25C | low | 300 us | yes | 0.0002952 | 0.0002112 | 99.9 |
| typ_1p20V_25C | low | 1 ms | yes | 0.0002318 | 0.0002065 | 99.9 |
| typ_1p20V_25C | low | 3 ms | yes | 0.0002142 | 0.0002065 | 99.9 |
| typ_1p20V_25C | low | 10 ms | yes | 0.0002086 | 0.0002065 | 99.9 |
| typ_1p20V_25C | high | 10 us | yes | 0.0005734 | 0.0003243 | 85.3 |
| typ_1p20V_25C | high | 30 us | yes | 0.02518 | 0.1428 | 62.5 |
| typ_1p20V_25C | high | 100 us | yes | 4.009 | 12.92 | 17.4 |
| typ_1p20V_25C | high | 300 us | no | 12.85 | 17.33 | -0.7 |
| typ_1p20V_25C | high | 1 ms | no | 16.07 | 17.33 | -0.7 |
| typ_1p20V_25C | high | 3 ms | no | 16.91 | 17.33 | -0.7 |
| typ_1p20V_25C | high | 10 ms | no | 17.2 | 17.33 | -0.7 |
| slow_1p08V_125C | low | 10 us | yes | 0.002629 | 0.001491 | 99.8 |
| slow_1p08V_125C | low | 30 us | yes | 0.001858 | 0.001489 | 99.8 |
| slow_1p08V_125C | low | 100 us | yes | 0.001598 | 0.001492 | 99.8 |
| slow_1p08V_125C | low | 300 us | yes | 0.001526 | 0.001492 | 99.8 |
| slow_1p08V_125C | low | 1 ms | yes | 0.001502 | 0.001492 | 99.8 |
| slow_1p08V_125C | low | 3 ms | yes | 0.001495 | 0.001492 | 99.8 |
| slow_1p08V_125C | low | 10 ms | yes | 0.001493 | 0.001492 | 99.8 |
| slow_1p08V_125C | high | 10 us | yes | 1.276 | 5.41 | 19.4 |
| slow_1p08V_125C | high | 30 us | no | 6.174 | 8.76 | -0.4 |
| slow_1p08V_125C | high | 100 us | no | 7.99 | 8.76 | -0.4 |
| slow_1p08V_125C | high | 300 us | no | 8.488 | 8.76 | -0.4 |
| slow_1p08V_125C | high | 1 ms | no | 8.675 | 8.76 | -0.4 |
| slow_1p08V_125C | high | 3 ms | no | 8.731 | 8.76 | -0.4 |
| slow_1p08V_125C | high | 10 ms | no | 8.751 | 8.76 | -0.4 |
| fast_1p32V_m40C | low | 10 us | yes | 0.003523 | 0.001041 | 99.9 |
| fast_1p32V_m40C | low | 30 us | yes | 0.001632 | 0.0006653 | 99.9 |
| fast_1p32V_m40C | low | 100 us | yes | 0.0008699 | 0.0005313 | 99.9 |
| fast_1p32V_m40C | low | 300 us | yes | 0.0006227 | 0.0005028 | 99.9 |
| fast_1p32V_m40C | low | 1 ms | yes | 0.0005347 | 0.0005014 | 99.9 |
| fast_1p32V_m40C | low | 3 ms | yes | 0.0005114 | 0.0005013 | 99.9 |
| fast_1p32V_m40C | low | 10 ms | yes | 0.0005041 | 0.0005014 | 99.9 |
| fast_1p32V_m40C | high | 10 us | yes | 0.003737 | 0.01673 | 75.9 |
| fast_1p32V_m40C | high | 30 us | yes | 0.3667 | 1.285 | 59.5 |
| fast_1p32V_m40C | high | 100 us | yes | 4.164 | 9.393 | 40.1 |
| fast_1p32V_m40C | high | 300 us | no | 14.55 | 25.96 | 19.6 |
| fast_1p32V_m40C | high | 1 ms | no | 25.13 | 29.37 | -0.9 |
| fast_1p32V_m40C | high | 3 ms | no | 28.15 | 29.37 | -0.9 |
| fast_1p32V_m40C | high | 10 ms | no | 29 | 29.37 | -0.9 |

A first grid of the half latch with 0.60 um nmos keepers in the P-type gate (n300_p600), before grid.py ran stalled points again with gear, finished 35 of its 42 runs: with PC low it kept the state for 300 us at typ and fast and 30 us at slow and lost it from 100 us at slow and 1 ms at fast, and with PC high it kept it for 30 us at typ and fast, lost it from 100 us at typ and fast and from 10 us at slow. The trapezoidal rule stalled at typ with PC low for 1, 3 and 10 ms and with PC high for 3 and 10 ms, at slow with PC low for 300 us and at fast with PC low for 3 ms. That grid was not run again.

## Not done

- No mismatch samples were run, and only the nominal 100 MHz trapezoid.
- The ring is read at PC crossings 5% into an edge. A held node that crosses back between that instant and the next write is not seen.
