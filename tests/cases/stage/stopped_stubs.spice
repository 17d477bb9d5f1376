* Stand-ins for flq_bufn_1 and flq_bufp_1 in the pc_stopped deck. Each draws from VST a base current, a share
* that scales with a node written to VDD while PC is high (0 V at the operating point), a share that scales with a
* node written to VSS while PC is high (VDD at the operating point), a share that scales with PC, and a share that
* scales with held. held is written to VDD while PC is high and kept at either rail by a regenerative source, so an
* unseeded operating point leaves it at 0 V and one seeded from the stopped transient at VDD. The source takes its
* rails from the vdd parameter, so that the first Newton step at 0 V finds it conducting.

.param bufn_ua=0 bufn_up_ua=0 bufn_down_ua=0 bufn_pc_ua=0 bufn_kept_ua=0
.param bufp_ua=0 bufp_up_ua=0 bufp_down_ua=0 bufp_pc_ua=0 bufp_kept_ua=0
.param leak=1e15                        $ ohms, with 1 pF a written node decays in leak * 1 pF
.param regenerate=1e-3                  $ A/V^3 of the source that keeps held at a rail

.model stub_switch sw vt=0.6 vh=0.1 ron=100 roff=1e20

.subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS base={bufn_ua} up={bufn_up_ua} down={bufn_down_ua}
+ clocked={bufn_pc_ua} kept={bufn_kept_ua}
Sup VDD up PC VSS stub_switch
Cup up VSS 1p
Rup up VSS {leak}
Sdown down VSS PC VSS stub_switch
Cdown down VSS 1p
Rdown down VDD {leak}
Sheld VDD held PC VSS stub_switch
Cheld held VSS 1p
Bkeep held VSS I={regenerate}*v(held)*(v(held)-{vdd/2})*(v(held)-{vdd})
Bvst VST VSS I={1e-6*base} + {1e-6*up}*v(up)/v(VDD) + {1e-6*down}*v(down)/v(VDD) + {1e-6*clocked}*v(PC)/v(VDD)
+ + {1e-6*kept}*v(held)/v(VDD)
Rheld_n held_n VSS 1meg
Reval eval VSS 1meg
Reval_n eval_n VSS 1meg
Rboot1 boot1 VSS 1meg
Rboot2 boot2 VSS 1meg
Ry Y VSS 1meg
Ryn Y_N VSS 1meg
Ra A VSS 1meg
Ran A_N VSS 1meg
Rpcn PC_N VSS 1meg
.ends

.subckt flq_bufp_1 Y Y_N A A_N PC PC_N VST VDD VSS base={bufp_ua} up={bufp_up_ua} down={bufp_down_ua}
+ clocked={bufp_pc_ua} kept={bufp_kept_ua}
Sup VDD up PC VSS stub_switch
Cup up VSS 1p
Rup up VSS {leak}
Sdown down VSS PC VSS stub_switch
Cdown down VSS 1p
Rdown down VDD {leak}
Sheld VDD held PC VSS stub_switch
Cheld held VSS 1p
Bkeep held VSS I={regenerate}*v(held)*(v(held)-{vdd/2})*(v(held)-{vdd})
Bvst VST VSS I={1e-6*base} + {1e-6*up}*v(up)/v(VDD) + {1e-6*down}*v(down)/v(VDD) + {1e-6*clocked}*v(PC)/v(VDD)
+ + {1e-6*kept}*v(held)/v(VDD)
Rheld_n held_n VSS 1meg
Reval eval VSS 1meg
Reval_n eval_n VSS 1meg
Rboot1 boot1 VSS 1meg
Rboot2 boot2 VSS 1meg
Ry Y VSS 1meg
Ryn Y_N VSS 1meg
Ra A VSS 1meg
Ran A_N VSS 1meg
Rpcn PC_N VSS 1meg
.ends
