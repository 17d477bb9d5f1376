QAPG held nodes of flq_bufn_1 and flq_bufp_1, trapezoidal PC at 100 and 50 MHz

.param vdd=1.2 tq=2.5n
.param word=89 tin=50p                  $ bits 1 0 0 1 1 0 1 from bit 0, LSB first
.param per={4*tq}
.func bit(k) {floor(word/2**k) - 2*floor(word/2**(k+1))}

* SUPPLIES AND POWER CLOCK
* Equal quarters (rise, high, fall, low) with PC_N the exact complement.
Vvst vst 0 {vdd}
Vvdd vdd 0 {vdd}
Vpc pc 0 PULSE(0 {vdd} 0 {tq} {tq} {tq} {per})
Vpcn pc_n 0 PULSE({vdd} 0 0 {tq} {tq} {tq} {per})

* INPUT DATA
* Bit k is applied in the middle of the high quarter of cycle k, while x1 holds.
Va a 0 PWL(0 {vdd*bit(0)}
+ {1*per+1.5*tq} {vdd*bit(0)} {1*per+1.5*tq+tin} {vdd*bit(1)}
+ {2*per+1.5*tq} {vdd*bit(1)} {2*per+1.5*tq+tin} {vdd*bit(2)}
+ {3*per+1.5*tq} {vdd*bit(2)} {3*per+1.5*tq+tin} {vdd*bit(3)}
+ {4*per+1.5*tq} {vdd*bit(3)} {4*per+1.5*tq+tin} {vdd*bit(4)}
+ {5*per+1.5*tq} {vdd*bit(4)} {5*per+1.5*tq+tin} {vdd*bit(5)}
+ {6*per+1.5*tq} {vdd*bit(5)} {6*per+1.5*tq+tin} {vdd*bit(6)})
Van a_n 0 PWL(0 {vdd*(1-bit(0))}
+ {1*per+1.5*tq} {vdd*(1-bit(0))} {1*per+1.5*tq+tin} {vdd*(1-bit(1))}
+ {2*per+1.5*tq} {vdd*(1-bit(1))} {2*per+1.5*tq+tin} {vdd*(1-bit(2))}
+ {3*per+1.5*tq} {vdd*(1-bit(2))} {3*per+1.5*tq+tin} {vdd*(1-bit(3))}
+ {4*per+1.5*tq} {vdd*(1-bit(3))} {4*per+1.5*tq+tin} {vdd*(1-bit(4))}
+ {5*per+1.5*tq} {vdd*(1-bit(4))} {5*per+1.5*tq+tin} {vdd*(1-bit(5))}
+ {6*per+1.5*tq} {vdd*(1-bit(5))} {6*per+1.5*tq+tin} {vdd*(1-bit(6))})

* CHAIN
* x2 and x3 are measured. x1 and x4 give each of them a QAPG driver and a QAPG load.
X1 y1 y1_n a a_n pc pc_n vst vdd 0 flq_bufp_1
X2 y2 y2_n y1 y1_n pc pc_n vst vdd 0 flq_bufn_1
X3 y3 y3_n y2 y2_n pc pc_n vst vdd 0 flq_bufp_1
X4 y4 y4_n y3 y3_n pc pc_n vst vdd 0 flq_bufn_1

.control
set wr_singlescale
set wr_vecnames
set written = ( v(pc) v(pc_n) v(vst) v(a) v(a_n) )
set written = ( $written v(x2.held) v(x2.held_n) v(x3.held) v(x3.held_n) )
save $written

* 100 MHz, eight cycles and a quarter, the first two left out
alterparam tq=2.5n
reset
tran 10p 82.5n 0 25p
wrdata hold_100mhz.dat $written

* 50 MHz
alterparam tq=5n
reset
tran 10p 165n 0 25p
wrdata hold_50mhz.dat $written
.endc
.end
