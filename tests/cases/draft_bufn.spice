* Draft schematic of flq_bufn_1 with M devices and the first port order, a test input of the topology comparison
.SUBCKT flq_bufn_1 A A_N PC PC_N VST Y Y_N VDD VSS
*.PININFO A:I A_N:I PC:I PC_N:I VST:B Y:O Y_N:O VDD:B VSS:B
MB1 boot1 PC eval VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MB2 boot2 PC eval_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 eval_n boot1 PC VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP2 eval boot2 PC VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN1 eval_n PC A_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN2 eval PC A VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MT1 eval PC held VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MTB1 eval PC_N held VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MT2 eval_n PC held_n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MTB2 eval_n PC_N held_n VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MPO1 Y held_n VST VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNO1 Y held_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPO2 Y_N held VST VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNO2 Y_N held VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
