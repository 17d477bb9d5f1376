* Extracted-style holding stages of an N-type and a P-type cell, devices in Magic's order, and a cell without one
.subckt flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS
X0 eval_n PC held_n VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 eval PC A VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 eval_n PC_N held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X3 VST held_n Y VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X4 VSS held_n Y VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 A_N PC eval_n VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X6 Y_N held VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 held PC_N eval VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.1064p ps=0.94u w=0.56u l=0.13u pre_layout=0
X8 held PC eval VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X9 Y_N held VST VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
Cw0 PC PC_N 9.5745e-16
Cw1 VST held 4.7138e-16
.ends flq_bufn_1

.subckt flq_bufp_1 Y Y_N A A_N PC PC_N VST VDD VSS
X0 Y_N held VST VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X1 eval_n PC_N held_n VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 Y_N held VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 eval_n PC held_n VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X4 VST held_n Y VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X5 VSS held_n Y VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 held PC_N eval VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X7 held PC eval VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.1064p ps=0.94u w=0.56u l=0.13u pre_layout=0
Cw0 PC PC_N 8.9266e-16
.ends flq_bufp_1

.subckt flq_tap_1 VST VDD VSS PC PC_N
.ends flq_tap_1
