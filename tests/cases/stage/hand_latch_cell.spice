* flq_bufn_1 stand-in for the half latch: two evaluated nodes charged from PC, each writing a held node through
* an nmos on PC, a cross-coupled pair of pmos keepers from VST on the held nodes, and an inverter on each held node
.subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS
XC1 eval eval_n PC VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XC2 eval_n eval PC VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XI1 eval PC A VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XI2 eval_n PC A_N VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XW1 eval PC held VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XW2 eval_n PC held_n VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XK1 held held_n VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XK2 held_n held VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO1 Y held_n VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO2 Y held_n VSS VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO3 Y_N held VST VDD tst_pmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
XO4 Y_N held VSS VSS tst_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
Cw0 PC PC_N 1f
Cw1 held VSS 2f
Cw2 held held_n 0.5f
Cw3 eval held 1f
Cw4 PC held_n 0.25f
Cw5 Y_N held 0.5f
.ends flq_bufn_1
