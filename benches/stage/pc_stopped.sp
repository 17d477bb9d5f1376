QAPG holding stage with the power clock stopped low, VST current a gate

.param vdd=1.2
.param tq=2.5n per={4*tq}              $ 100 MHz, trapezoid of equal quarters
.param tsettle=40m twindow=20m         $ after the last falling PC edge
.csparam stop_from={4*per+2*tq+tsettle} stop_to={4*per+2*tq+tsettle+twindow}

* SUPPLIES AND STOPPED POWER CLOCK
* PC rests low and PC_N high, as when the clock driver stops. Each cell has its own VST source.
* The transient starts in the high quarter with the clock running and stops PC low after four cycles.
Vvst1 vst1 0 {vdd}
Vvst2 vst2 0 {vdd}
Vvdd vdd 0 {vdd}
Vpc pc 0 DC 0 PWL(0 {vdd}
+ {0*per+tq} {vdd} {0*per+2*tq} 0 {0*per+3*tq} 0 {0*per+4*tq} {vdd}
+ {1*per+tq} {vdd} {1*per+2*tq} 0 {1*per+3*tq} 0 {1*per+4*tq} {vdd}
+ {2*per+tq} {vdd} {2*per+2*tq} 0 {2*per+3*tq} 0 {2*per+4*tq} {vdd}
+ {3*per+tq} {vdd} {3*per+2*tq} 0 {3*per+3*tq} 0 {3*per+4*tq} {vdd}
+ {4*per+tq} {vdd} {4*per+2*tq} 0)
Vpcn pc_n 0 DC {vdd} PWL(0 0
+ {0*per+tq} 0 {0*per+2*tq} {vdd} {0*per+3*tq} {vdd} {0*per+4*tq} 0
+ {1*per+tq} 0 {1*per+2*tq} {vdd} {1*per+3*tq} {vdd} {1*per+4*tq} 0
+ {2*per+tq} 0 {2*per+2*tq} {vdd} {2*per+3*tq} {vdd} {2*per+4*tq} 0
+ {3*per+tq} 0 {3*per+2*tq} {vdd} {3*per+3*tq} {vdd} {3*per+4*tq} 0
+ {4*per+tq} 0 {4*per+2*tq} {vdd})
Va a 0 {vdd}
Van a_n 0 0

* CELLS
X1 y1 y1_n a a_n pc pc_n vst1 vdd 0 flq_bufn_1
X2 y2 y2_n y1 y1_n pc pc_n vst2 vdd 0 flq_bufp_1

* SEEDED OPERATING POINT
* With the half latch the cells have more than one operating point with PC low, and an unseeded op lands on one
* that no stopped clock leaves (both held nodes of flq_bufn_1 high at every corner). The second op is therefore
* seeded with the floating nodes' levels at the end of the transient, and the .nodeset stays out of the first op
* and of the transient until seeded is set.
.param seeded=0
.param n_held=0 n_held_n=0 n_eval=0 n_eval_n=0 n_boot1=0 n_boot2=0
.param p_held=0 p_held_n=0 p_eval=0 p_eval_n=0 p_boot1=0 p_boot2=0
.if (seeded == 1)
.nodeset v(x1.held)={n_held} v(x1.held_n)={n_held_n} v(x1.eval)={n_eval} v(x1.eval_n)={n_eval_n}
+ v(x1.boot1)={n_boot1} v(x1.boot2)={n_boot2}
.nodeset v(x2.held)={p_held} v(x2.held_n)={p_held_n} v(x2.eval)={p_eval} v(x2.eval_n)={p_eval_n}
+ v(x2.boot1)={p_boot1} v(x2.boot2)={p_boot2}
.endif

.control
* UNSEEDED OPERATING POINT
op
let op_bufn_ua = -i(vvst1) * 1e6
let op_bufp_ua = -i(vvst2) * 1e6
let op_vst_ua = (op_bufn_ua + op_bufp_ua) / 2
echo "op_bufn_vst_ua = $&op_bufn_ua"
echo "op_bufp_vst_ua = $&op_bufp_ua"
echo "op_vst_ua = $&op_vst_ua"
echo "op_bufn_held_v = $&v(x1.held)"
echo "op_bufn_held_n_v = $&v(x1.held_n)"
echo "op_bufp_held_v = $&v(x2.held)"
echo "op_bufp_held_n_v = $&v(x2.held_n)"
set op_ua = "$&op_vst_ua"

* CLOCK RUNNING, THEN STOPPED
* The held nodes float after the stop and settle by leakage within about 20 ms at every corner. The step limit of
* 100 us must be given, because ngspice otherwise limits every step to the 10 ps print step.
save i(vvst1) i(vvst2) v(x1.held) v(x1.held_n) v(x1.eval) v(x1.eval_n) v(x1.boot1) v(x1.boot2)
+ v(x2.held) v(x2.held_n) v(x2.eval) v(x2.eval_n) v(x2.boot1) v(x2.boot2)
tran 10p $&stop_to 0 100u
meas tran stop_bufn_a avg i(vvst1) from=$&stop_from to=$&stop_to
meas tran stop_bufp_a avg i(vvst2) from=$&stop_from to=$&stop_to
let tran_bufn_ua = -stop_bufn_a * 1e6
let tran_bufp_ua = -stop_bufp_a * 1e6
let tran_vst_ua = (tran_bufn_ua + tran_bufp_ua) / 2
let op_ratio = tran_vst_ua / $op_ua
echo "tran_bufn_vst_ua = $&tran_bufn_ua"
echo "tran_bufp_vst_ua = $&tran_bufp_ua"
echo "tran_vst_ua = $&tran_vst_ua"
echo "op_ratio = $&op_ratio"
set tran_ua = "$&tran_vst_ua"

* LAST LEVELS OF THE FLOATING NODES
let last = length(time) - 1
let n_held = v(x1.held)[last]
let n_held_n = v(x1.held_n)[last]
let n_eval = v(x1.eval)[last]
let n_eval_n = v(x1.eval_n)[last]
let n_boot1 = v(x1.boot1)[last]
let n_boot2 = v(x1.boot2)[last]
let p_held = v(x2.held)[last]
let p_held_n = v(x2.held_n)[last]
let p_eval = v(x2.eval)[last]
let p_eval_n = v(x2.eval_n)[last]
let p_boot1 = v(x2.boot1)[last]
let p_boot2 = v(x2.boot2)[last]
echo "tran_bufn_held_v = $&n_held"
echo "tran_bufn_held_n_v = $&n_held_n"
echo "tran_bufp_held_v = $&p_held"
echo "tran_bufp_held_n_v = $&p_held_n"
alterparam n_held = $&n_held
alterparam n_held_n = $&n_held_n
alterparam n_eval = $&n_eval
alterparam n_eval_n = $&n_eval_n
alterparam n_boot1 = $&n_boot1
alterparam n_boot2 = $&n_boot2
alterparam p_held = $&p_held
alterparam p_held_n = $&p_held_n
alterparam p_eval = $&p_eval
alterparam p_eval_n = $&p_eval_n
alterparam p_boot1 = $&p_boot1
alterparam p_boot2 = $&p_boot2
alterparam seeded = 1
reset

* OPERATING POINT FROM THE STOPPED STATE
op
let seeded_bufn_ua = -i(vvst1) * 1e6
let seeded_bufp_ua = -i(vvst2) * 1e6
let seeded_vst_ua = (seeded_bufn_ua + seeded_bufp_ua) / 2
let seeded_ratio = $tran_ua / seeded_vst_ua
echo "seeded_bufn_vst_ua = $&seeded_bufn_ua"
echo "seeded_bufp_vst_ua = $&seeded_bufp_ua"
echo "seeded_vst_ua = $&seeded_vst_ua"
echo "seeded_bufn_held_v = $&v(x1.held)"
echo "seeded_bufn_held_n_v = $&v(x1.held_n)"
echo "seeded_bufp_held_v = $&v(x2.held)"
echo "seeded_bufp_held_n_v = $&v(x2.held_n)"
echo "seeded_ratio = $&seeded_ratio"
.endc
.end
