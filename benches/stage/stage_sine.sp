QAPG stage energy, sinusoidal PC at 100 and 50 MHz

.param vdd=1.2 tq=2.5n toggle=1

* POWER CLOCK
* Sinusoids that cross mid-rail where the trapezoid does (T/8 rising, 5T/8 falling), so that the quarters
* keep their names. PC_N is the exact complement. One source pair a stage.
Vpc1 pc1 0 SIN({vdd/2} {vdd/2} {1/(4*tq)} 0 0 -45)
Vpc2 pc2 0 SIN({vdd/2} {vdd/2} {1/(4*tq)} 0 0 -45)
Vpc3 pc3 0 SIN({vdd/2} {vdd/2} {1/(4*tq)} 0 0 -45)
Vpc4 pc4 0 SIN({vdd/2} {vdd/2} {1/(4*tq)} 0 0 -45)
Vpc5 pc5 0 SIN({vdd/2} {vdd/2} {1/(4*tq)} 0 0 -45)
Vpcn1 pcn1 0 SIN({vdd/2} {-vdd/2} {1/(4*tq)} 0 0 -45)
Vpcn2 pcn2 0 SIN({vdd/2} {-vdd/2} {1/(4*tq)} 0 0 -45)
Vpcn3 pcn3 0 SIN({vdd/2} {-vdd/2} {1/(4*tq)} 0 0 -45)
Vpcn4 pcn4 0 SIN({vdd/2} {-vdd/2} {1/(4*tq)} 0 0 -45)
Vpcn5 pcn5 0 SIN({vdd/2} {-vdd/2} {1/(4*tq)} 0 0 -45)

.include benches/stage/qapg_chain.inc

.control
* Supplies of the four counted stages: the voltage and current of each source
set wr_singlescale
set wr_vecnames
set written = ( v(pc1) v(pc2) v(pc3) v(pc4) v(pcn1) v(pcn2) v(pcn3) v(pcn4) )
set written = ( $written v(vst1) v(vst2) v(vst3) v(vst4) v(vdd1) v(vdd2) v(vdd3) v(vdd4) )
set written = ( $written i(vpc1) i(vpc2) i(vpc3) i(vpc4) i(vpcn1) i(vpcn2) i(vpcn3) i(vpcn4) )
set written = ( $written i(vvst1) i(vvst2) i(vvst3) i(vvst4) i(vvdd1) i(vvdd2) i(vvdd3) i(vvdd4) )
save $written

* 100 MHz, four cycles, the first two left out of the sums
alterparam tq=2.5n
alterparam toggle=1
reset
tran 10p 40n 0 25p
wrdata sine_100mhz_toggle.dat $written
alterparam toggle=0
reset
tran 10p 40n 0 25p
wrdata sine_100mhz_idle.dat $written

* 50 MHz
alterparam tq=5n
alterparam toggle=1
reset
tran 10p 80n 0 25p
wrdata sine_50mhz_toggle.dat $written
alterparam toggle=0
reset
tran 10p 80n 0 25p
wrdata sine_50mhz_idle.dat $written
.endc
.end
