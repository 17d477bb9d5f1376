QAPG holding stage with the power clock stopped low, VST current a gate

.param vdd=1.2

* SUPPLIES AND STOPPED POWER CLOCK
* PC rests low and PC_N high, as when the clock driver stops. Each cell has its own VST source.
Vvst1 vst1 0 {vdd}
Vvst2 vst2 0 {vdd}
Vvdd vdd 0 {vdd}
Vpc pc 0 0
Vpcn pc_n 0 {vdd}
Va a 0 {vdd}
Van a_n 0 0

* CELLS
X1 y1 y1_n a a_n pc pc_n vst1 vdd 0 flq_bufn_1
X2 y2 y2_n y1 y1_n pc pc_n vst2 vdd 0 flq_bufp_1

.control
op
let bufn_ua = -i(vvst1) * 1e6
let bufp_ua = -i(vvst2) * 1e6
let vst_ua = (bufn_ua + bufp_ua) / 2
echo "bufn_vst_ua = $&bufn_ua"
echo "bufp_vst_ua = $&bufp_ua"
echo "vst_ua = $&vst_ua"
echo "bufn_held_v = $&v(x1.held)"
echo "bufn_held_n_v = $&v(x1.held_n)"
.endc
.end
