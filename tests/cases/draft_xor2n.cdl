* Draft schematic of flq_xor2n_1 in CDL, the base of the planted changes in the thesis topology test
.SUBCKT flq_xor2n_1 Y Y_N A A_N B B_N PC PC_N VST VDD VSS
*.PININFO Y:O Y_N:O A:I A_N:I B:I B_N:I PC:I PC_N:I VST:B VDD:B VSS:B
MB1 boot1 PC eval VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB2 boot2 PC eval_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 eval_n boot1 PC VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP2 eval boot2 PC VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MN1 eval_n PC tree_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2 eval PC tree VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN3 tree B_N A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4 tree B A_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5 tree_n B A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN6 tree_n B_N A_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MT1 eval PC held VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MTB1 eval PC_N held VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MT2 eval_n PC held_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MTB2 eval_n PC_N held_n VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MPO1 Y held_n VST VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MNO1 Y held_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPO2 Y_N held VST VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MNO2 Y_N held VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
