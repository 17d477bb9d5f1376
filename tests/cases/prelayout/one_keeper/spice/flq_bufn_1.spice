* flq_bufn_1 of the half latch frame with the keeper XK2 left out, a case of the width sweep tests
.SUBCKT flq_bufn_1 Y Y_N A A_N PC PC_N VST VDD VSS
*.PININFO Y:O Y_N:O A:I A_N:I PC:I PC_N:I VST:B VDD:B VSS:B
XB1 boot1 PC eval VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XB2 boot2 PC eval_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 eval_n boot1 PC VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XP2 eval boot2 PC VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
XN1 eval_n PC A_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 eval PC A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XT1 eval PC held VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XT2 eval_n PC held_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XK1 held held_n VST VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XPO1 Y held_n VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNO1 Y held_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPO2 Y_N held VST VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNO2 Y_N held VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ENDS
