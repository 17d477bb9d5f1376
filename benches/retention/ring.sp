QAPG ring of flq_bufn_1, flq_bufp_1, flq_bufn_1, flq_bufp_1 with the power clock stopped, state kept on leakage

.param vdd=1.2
.param tq=2.5n per={4*tq}                 $ 100 MHz, trapezoid of equal quarters
.param stop_level=0 stop_time=10u         $ PC rests low (0) or high (1) for stop_time in cycle 6
.param run_step=25p                       $ largest step while PC runs
.param gload=1 tin=50p edge=0.05
.param shift={stop_time-tq} stop_high={stop_level*(stop_time-tq)}
.param stop_from={6*per+tq+2*tq*(1-stop_level)} stop_to={6*per+tq+2*tq*(1-stop_level)+stop_time}
.csparam high={stop_level} vst_v={vdd} edge_rise={edge*vdd} edge_fall={(1-edge)*vdd}
.csparam stop_time_us={stop_time*1e6} run_step_ps={run_step*1e12} step={run_step}
.csparam tran_stop={(12*per+stop_time-tq)*1.001}

* With the default reltol of 1e-3 the trapezoidal rule stalled (timestep too small) where the held nodes of a ring
* that had lost its state crossed after steps of tens of microseconds (typ, PC low for 3 ms), and at 10 ms it gave
* twice the VST current of reltol 1e-4 and of gear. At 10 us reltol 1e-3 and 1e-4 agreed to four digits and gear
* read 7% higher, so the trapezoidal rule is kept.
.option reltol=1e-4

* A run that the trapezoidal rule cannot finish is run again with gear (integ=1), and the table marks it.
.param integ=0
.csparam gear={integ}
.if (integ == 1)
.option method=gear
.endif

* SUPPLIES
* Each cell has its own VST source.
Vvst1 vst1 0 {vdd}
Vvst2 vst2 0 {vdd}
Vvst3 vst3 0 {vdd}
Vvst4 vst4 0 {vdd}
Vvdd vdd 0 {vdd}

* POWER CLOCK
* Cycle k rises from k * per. Cycle 6 holds PC low (stop_level 0) or high (1) for stop_time in place of that
* quarter, so every later cycle starts stop_time - tq late. PC_N is the exact complement through the whole run.
Vpc pc 0 PWL(0 0
+ {0*per+tq} {vdd} {0*per+2*tq} {vdd} {0*per+3*tq} 0 {1*per} 0
+ {1*per+tq} {vdd} {1*per+2*tq} {vdd} {1*per+3*tq} 0 {2*per} 0
+ {2*per+tq} {vdd} {2*per+2*tq} {vdd} {2*per+3*tq} 0 {3*per} 0
+ {3*per+tq} {vdd} {3*per+2*tq} {vdd} {3*per+3*tq} 0 {4*per} 0
+ {4*per+tq} {vdd} {4*per+2*tq} {vdd} {4*per+3*tq} 0 {5*per} 0
+ {5*per+tq} {vdd} {5*per+2*tq} {vdd} {5*per+3*tq} 0 {6*per} 0
+ {6*per+tq} {vdd} {6*per+2*tq+stop_high} {vdd} {6*per+3*tq+stop_high} 0 {7*per+shift} 0
+ {7*per+shift+tq} {vdd} {7*per+shift+2*tq} {vdd} {7*per+shift+3*tq} 0 {8*per+shift} 0
+ {8*per+shift+tq} {vdd} {8*per+shift+2*tq} {vdd} {8*per+shift+3*tq} 0 {9*per+shift} 0
+ {9*per+shift+tq} {vdd} {9*per+shift+2*tq} {vdd} {9*per+shift+3*tq} 0 {10*per+shift} 0
+ {10*per+shift+tq} {vdd} {10*per+shift+2*tq} {vdd} {10*per+shift+3*tq} 0 {11*per+shift} 0
+ {11*per+shift+tq} {vdd} {11*per+shift+2*tq} {vdd} {11*per+shift+3*tq} 0 {12*per+shift} 0)
Epc_n pc_n 0 vdd pc 1

* STOP MARKERS
* Node voltages equal to the ends of the stop, 1 fs either side, so that the control section compares times at
* full precision. ngspice writes a vector into a command with six digits only.
Vfrom_early from_early 0 {stop_from-1f}
Vfrom_late from_late 0 {stop_from+1f}
Vto_early to_early 0 {stop_to-1f}
Vto_late to_late 0 {stop_to+1f}
Vend_early end_early 0 {12*per+shift-1f}
Vend_late end_late 0 {12*per+shift+1f}

* LOADING
* The ring is closed from the start. Through cycle 3 the inputs of x1 also see ideal sources through 1 ohm, with
* data 1 in even cycles and 0 in odd ones, changed in the middle of the low quarter. The conductance falls to
* exactly zero at the end of the fall of cycle 3, after x1 has taken its last bit, so the ring then runs on its
* own state.
Vdata data 0 PWL(0 {vdd} {per-tq/2} {vdd} {per-tq/2+tin} 0 {2*per-tq/2} 0 {2*per-tq/2+tin} {vdd}
+ {3*per-tq/2} {vdd} {3*per-tq/2+tin} 0)
Vload load 0 PWL(0 1 {3*per+3*tq} 1 {3*per+3*tq+tin} 0)
Bload y4 0 I={gload}*v(load)*(v(y4)-v(data))
Bload_n yn4 0 I={gload}*v(load)*(v(yn4)-v(vdd)+v(data))

* RING
X1 y1 yn1 y4 yn4 pc pc_n vst1 vdd 0 flq_bufn_1
X2 y2 yn2 y1 yn1 pc pc_n vst2 vdd 0 flq_bufp_1
X3 y3 yn3 y2 yn2 pc pc_n vst3 vdd 0 flq_bufn_1
X4 y4 yn4 y3 yn3 pc pc_n vst4 vdd 0 flq_bufp_1

.control
save v(pc) v(y1) v(yn1) v(y2) v(yn2) v(y3) v(yn3) v(y4) v(yn4)
save v(x1.held) v(x1.held_n) v(x2.held) v(x2.held_n) v(x3.held) v(x3.held_n) v(x4.held) v(x4.held_n)
save i(vvst1) i(vvst2) i(vvst3) i(vvst4)
save v(from_early) v(from_late) v(to_early) v(to_late) v(end_early) v(end_late)

* RUN, STOP, RUN
* ngspice keeps one step limit for a transient, but works it out again from nostepsizelimit on each resume, so the
* step is at most run_step while PC runs and may grow to a fiftieth of the run during the stop and after the last
* cycle. The ends of the stop and the end of the last cycle are corners of PC, which the run lands on, and each
* pause holds only within 1 fs of one of them. ngspice warns that each stop would set a breakpoint in the past,
* because it reads the markers as 0 when the run starts, which is harmless. The run's end is given with six digits
* and so lies past the last cycle.
stop when time > v(from_early) when time < v(from_late)
stop when time > v(to_early) when time < v(to_late)
stop when time > v(end_early) when time < v(end_late)
tran $&step $&tran_stop
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume

* STEPS
let points = length(time)
let starts = time[0,points-2]
let ends = time[1,points-1]
let lengths = ends - starts
let stop_from = v(from_early)[0] + 1f
let stop_to = v(to_early)[0] + 1f
let run_end = v(end_early)[0] + 1f
let running = ((starts lt stop_from - 1f) or (starts gt stop_to - 1f)) and (starts lt run_end - 1f)
let run_step_max_ps = vecmax(lengths * running) * 1e12
let stop_end_gap_fs = vecmin(abs(time - stop_to)) * 1e15
let finished = time[points-1] ge run_end

* STATE BEFORE AND AFTER THE STOP
* Bit k of the data is 1 in even cycles. A cell is read at the end of its hold in cycle k, where PC leaves the
* level at which the cell holds: an N cell as PC starts the rise of cycle k + 1, a P cell as PC starts the fall of
* cycle k. x1 and x4 then show bit k, and x2 and x3 bit k - 1. Cycles 4 and 5 show the loaded state. The state
* after the stop is that of the cells that hold through it, read at its end in cycle 6, and of every cell in
* cycles 7 to 10, so a ring that loses its state and then finds it again by chance is not counted as kept.
let right_before = 0
let right_after = 0
let readings = 0
foreach k 4 5 6 7 8 9 10
  foreach cell 1 2 3 4
    let odd = $cell % 2
    let holding = high * (1 - odd) + (1 - high) * odd
    if ($k ne 6) or (holding eq 1)
      let lag = ($cell eq 2) or ($cell eq 3)
      let bit = 1 - ($k - lag) % 2
      let rise_count = $k + 2
      let fall_count = $k + 1
      if odd eq 1
        meas tran level find v(y$cell) when v(pc)=$&edge_rise rise=$&rise_count
        meas tran level_n find v(yn$cell) when v(pc)=$&edge_rise rise=$&rise_count
      else
        meas tran level find v(y$cell) when v(pc)=$&edge_fall fall=$&fall_count
        meas tran level_n find v(yn$cell) when v(pc)=$&edge_fall fall=$&fall_count
      end
      let one = (level gt vst_v / 2) and (level_n lt vst_v / 2)
      let zero = (level lt vst_v / 2) and (level_n gt vst_v / 2)
      let right = bit * one + (1 - bit) * zero
      if $k lt 6
        let right_before = right_before + right
      else
        let right_after = right_after + right
      end
      let readings = readings + 1 + 0 * right
      unlet level level_n one zero right
    end
  end
end
let loaded = right_before eq 8
let kept = right_after eq 18

* HELD NODES AT THE END OF THE STOP
* The cells that hold while PC rests are read as it leaves its resting level: N cells at the rise of cycle 7 (PC
* low), P cells at the fall of cycle 6 (PC high). Their bits are those of cycle 6: x1 and x4 hold 1, x2 and x3
* hold 0. held stores the bit and held_n its complement, and each node's share is its level away from the rail
* of the other bit.
if high eq 0
  meas tran held_1 find v(x1.held) when v(pc)=$&edge_rise rise=8
  meas tran held_n_1 find v(x1.held_n) when v(pc)=$&edge_rise rise=8
  meas tran held_2 find v(x3.held) when v(pc)=$&edge_rise rise=8
  meas tran held_n_2 find v(x3.held_n) when v(pc)=$&edge_rise rise=8
else
  meas tran held_1 find v(x4.held) when v(pc)=$&edge_fall fall=7
  meas tran held_n_1 find v(x4.held_n) when v(pc)=$&edge_fall fall=7
  meas tran held_2 find v(x2.held) when v(pc)=$&edge_fall fall=7
  meas tran held_n_2 find v(x2.held_n) when v(pc)=$&edge_fall fall=7
end
let share_1 = held_1 / vst_v
let share_2 = 1 - held_n_1 / vst_v
let share_3 = 1 - held_2 / vst_v
let share_4 = held_n_2 / vst_v
let least_12 = (share_1 + share_2 - abs(share_1 - share_2)) / 2
let least_34 = (share_3 + share_4 - abs(share_3 - share_4)) / 2
let held_pct = 50 * (least_12 + least_34 - abs(least_12 - least_34))

* VST CURRENT DURING THE STOP
* Mean a gate over the whole stop and over its last tenth, by the trapezoidal rule on the run's own points.
let current = -(i(vvst1) + i(vvst2) + i(vvst3) + i(vvst4)) / 4
let current_n = -(i(vvst1) + i(vvst3)) / 2
let current_p = -(i(vvst2) + i(vvst4)) / 2
let inside = (starts gt stop_from - 1f) and (ends lt stop_to + 1f)
let tail = (starts gt stop_to - (stop_to - stop_from) / 10 - 1f) and (ends lt stop_to + 1f)
let weights = lengths * inside
let tail_weights = lengths * tail
let mids = (current[0,points-2] + current[1,points-1]) / 2
let mids_n = (current_n[0,points-2] + current_n[1,points-1]) / 2
let mids_p = (current_p[0,points-2] + current_p[1,points-1]) / 2
let vst_stop_ua = mean(mids * weights) / mean(weights) * 1e6
let vst_stop_bufn_ua = mean(mids_n * weights) / mean(weights) * 1e6
let vst_stop_bufp_ua = mean(mids_p * weights) / mean(weights) * 1e6
let vst_end_ua = mean(mids * tail_weights) / mean(tail_weights) * 1e6

echo "stop_level = $&high"
echo "stop_time_us = $&stop_time_us"
echo "vst_v = $&vst_v"
echo "finished = $&finished"
echo "run_step_ps = $&run_step_ps"
echo "run_step_max_ps = $&run_step_max_ps"
echo "stop_end_gap_fs = $&stop_end_gap_fs"
if readings eq 26
  echo "loaded = $&loaded"
  echo "kept = $&kept"
end
echo "vst_stop_ua = $&vst_stop_ua"
echo "vst_stop_bufn_ua = $&vst_stop_bufn_ua"
echo "vst_stop_bufp_ua = $&vst_stop_bufp_ua"
echo "vst_end_ua = $&vst_end_ua"
echo "held_pct = $&held_pct"
.endc
.end
