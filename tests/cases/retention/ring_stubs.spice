* Stand-ins for flq_bufn_1 and flq_bufp_1 in the retention ring, at VDD = 1.2 V. A cell writes held from A and
* held_n from A_N while it is open: an N cell from PC = 0.85 V rising to 0.75 V falling, a P cell from 0.35 V
* falling to 0.45 V rising, so that no two stages are open at once. Each held node leaks to a level of its own
* through a resistor of its own on 1 pF. Y and Y_N invert held_n and held from VST through 100 ohm, and VST draws a
* fixed current and a share that scales with PC.

.param bufn_leak=1e20 bufn_leak_n=1e20 bufp_leak=1e20 bufp_leak_n=1e20 toward=0.6 toward_n=0.6
.param bufn_ua=0 bufp_ua=0 clocked_ua=0

.model stub_switch sw vt=0.8 vh=0.05 ron=10 roff=1e20

.subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS base={bufn_ua} leak={bufn_leak} leak_n={bufn_leak_n}
Swrite A held PC VSS stub_switch
Swrite_n A_N held_n PC VSS stub_switch
Cheld held VSS 1p
Cheld_n held_n VSS 1p
Vtoward towards VSS {toward}
Vtoward_n towards_n VSS {toward_n}
Rleak held towards {leak}
Rleak_n held_n towards_n {leak_n}
By y_inner VSS V=v(VST)*0.5*(1-tanh(40*(v(held_n)-v(VST)/2)))
By_n y_n_inner VSS V=v(VST)*0.5*(1-tanh(40*(v(held)-v(VST)/2)))
Ry y_inner Y 100
Ry_n y_n_inner Y_N 100
Bvst VST VSS I={1e-6*base}+{1e-6*clocked_ua}*v(PC)/v(VDD)
Rpc_n PC_N VSS 1meg
.ends

.subckt flq_bufp_1 Y Y_N A A_N PC PC_N VST VDD VSS base={bufp_ua} leak={bufp_leak} leak_n={bufp_leak_n}
Swrite A held VDD PC stub_switch
Swrite_n A_N held_n VDD PC stub_switch
Cheld held VSS 1p
Cheld_n held_n VSS 1p
Vtoward towards VSS {toward}
Vtoward_n towards_n VSS {toward_n}
Rleak held towards {leak}
Rleak_n held_n towards_n {leak_n}
By y_inner VSS V=v(VST)*0.5*(1-tanh(40*(v(held_n)-v(VST)/2)))
By_n y_n_inner VSS V=v(VST)*0.5*(1-tanh(40*(v(held)-v(VST)/2)))
Ry y_inner Y 100
Ry_n y_n_inner Y_N 100
Bvst VST VSS I={1e-6*base}+{1e-6*clocked_ua}*v(PC)/v(VDD)
Rpc_n PC_N VSS 1meg
.ends
