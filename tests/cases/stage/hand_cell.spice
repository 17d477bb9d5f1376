* flq_bufn_1 stand-in for the hand estimate: a PC follower, one PC_N gate and two output inverters
.subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS
XP1 eval boot PC VDD tst_pmos w=1u l=1u
XT1 held PC_N eval VDD tst_pmos w=1u l=1u
XO1 Y held VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO2 Y held VSS VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO3 Y_N held_n VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO4 Y_N held_n VSS VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
Cw0 PC_N PC 1f
Cw1 PC_N VSS 2f
Cw2 PC_N eval 1f
Cw3 PC_N held 1e-15
Cw4 Y VSS 1f
Cw5 Y_N VSS 0.5f
.ends flq_bufn_1
