Kit stage energy, sg13g2_dlhq_1 and sg13g2_buf_1 on a two-phase clock at 100 and 50 MHz

* Phase 1 is high from per/8 to per/8 + 0.45 per and phase 2 from 5 per/8 to 5 per/8 + 0.45 per, both times at
* mid-rail, where the trapezoidal PC of the QAPG benches crosses mid-rail, with 100 ps edges (0 to 100%).
.param vdd=1.2 per=10n toggle=1 tedge=100p tph1={per/8} tph2={5*per/8} tpw={0.45*per}
.param tdata={0.85*per}

* TWO-PHASE CLOCK, ONE SOURCE A STAGE
* Odd stages latch on phase 1 and even stages on phase 2.
Vclk1 clk1 0 PULSE(0 {vdd} {tph1-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
Vclk2 clk2 0 PULSE(0 {vdd} {tph2-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
Vclk3 clk3 0 PULSE(0 {vdd} {tph1-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
Vclk4 clk4 0 PULSE(0 {vdd} {tph2-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
Vclk5 clk5 0 PULSE(0 {vdd} {tph1-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
* The clocks of chain B's two clock gates, counted, and the gated clock of its load stage, held low and not counted
Vclk15 clk15 0 PULSE(0 {vdd} {tph1-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
Vclk16 clk16 0 PULSE(0 {vdd} {tph2-tedge/2} {tedge} {tedge} {tpw-tedge} {per})
Vclk17 clk17 0 0

* STATIC SUPPLIES, ONE A STAGE AND ONE A CLOCK GATE
Vvdd1 vdd1 0 {vdd}
Vvdd2 vdd2 0 {vdd}
Vvdd3 vdd3 0 {vdd}
Vvdd4 vdd4 0 {vdd}
Vvdd5 vdd5 0 {vdd}
Vvdd11 vdd11 0 {vdd}
Vvdd12 vdd12 0 {vdd}
Vvdd13 vdd13 0 {vdd}
Vvdd14 vdd14 0 {vdd}
Vvdd15 vdd15 0 {vdd}
Vvdd16 vdd16 0 {vdd}
Vvdd17 vdd17 0 {vdd}

* INPUT DATA
* Chain A's D changes in the middle of phase 1's low time, every cycle when toggle = 1. Chain B's is held low.
Vd1 d1 0 PULSE(0 {vdd*toggle} {tdata} {tedge} {tedge} {per-tedge} {2*per})
Vd11 d11 0 0

* CHAIN A: each latch's GATE on its own clock source
Xl1 q1 d1 clk1 vdd1 0 sg13g2_dlhq_1
Xb1 d2 q1 vdd1 0 sg13g2_buf_1
Xl2 q2 d2 clk2 vdd2 0 sg13g2_dlhq_1
Xb2 d3 q2 vdd2 0 sg13g2_buf_1
Xl3 q3 d3 clk3 vdd3 0 sg13g2_dlhq_1
Xb3 d4 q3 vdd3 0 sg13g2_buf_1
Xl4 q4 d4 clk4 vdd4 0 sg13g2_dlhq_1
Xb4 d5 q4 vdd4 0 sg13g2_buf_1
Xl5 q5 d5 clk5 vdd5 0 sg13g2_dlhq_1
Xb5 d6 q5 vdd5 0 sg13g2_buf_1

* CHAIN B: constant data, each phase's latches on the GCLK of one clock gate whose enable is held low
Xg15 gclk1 clk15 0 vdd15 0 sg13g2_lgcp_1
Xg16 gclk2 clk16 0 vdd16 0 sg13g2_lgcp_1
Xl11 q11 d11 gclk1 vdd11 0 sg13g2_dlhq_1
Xb11 d12 q11 vdd11 0 sg13g2_buf_1
Xl12 q12 d12 gclk2 vdd12 0 sg13g2_dlhq_1
Xb12 d13 q12 vdd12 0 sg13g2_buf_1
Xl13 q13 d13 gclk1 vdd13 0 sg13g2_dlhq_1
Xb13 d14 q13 vdd13 0 sg13g2_buf_1
Xl14 q14 d14 gclk2 vdd14 0 sg13g2_dlhq_1
Xb14 d17 q14 vdd14 0 sg13g2_buf_1
Xl17 q17 d17 clk17 vdd17 0 sg13g2_dlhq_1
Xb17 d18 q17 vdd17 0 sg13g2_buf_1

.control
* Sources of the four counted stages of each chain: the voltage and current of each
set wr_singlescale
set wr_vecnames
set chain_a = ( v(clk1) v(clk2) v(clk3) v(clk4) v(vdd1) v(vdd2) v(vdd3) v(vdd4) )
set chain_a = ( $chain_a i(vclk1) i(vclk2) i(vclk3) i(vclk4) i(vvdd1) i(vvdd2) i(vvdd3) i(vvdd4) )
set chain_b = ( v(clk15) v(clk16) v(vdd11) v(vdd12) v(vdd13) v(vdd14) v(vdd15) v(vdd16) )
set chain_b = ( $chain_b i(vclk15) i(vclk16) i(vvdd11) i(vvdd12) i(vvdd13) i(vvdd14) i(vvdd15) i(vvdd16) )
save $chain_a $chain_b

* 100 MHz, four cycles, the first two left out of the sums
alterparam per=10n
alterparam toggle=1
reset
tran 10p 40n 0 25p
wrdata kit_100mhz_toggle.dat $chain_a
wrdata kit_100mhz_idle.dat $chain_b
alterparam toggle=0
reset
tran 10p 40n 0 25p
wrdata kit_100mhz_idle_ungated.dat $chain_a

* 50 MHz
alterparam per=20n
alterparam toggle=1
reset
tran 10p 80n 0 25p
wrdata kit_50mhz_toggle.dat $chain_a
wrdata kit_50mhz_idle.dat $chain_b
alterparam toggle=0
reset
tran 10p 80n 0 25p
wrdata kit_50mhz_idle_ungated.dat $chain_a
.endc
.end
