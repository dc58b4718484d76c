* BUF_SN: buffer whose inner net SN1 is, to ngspice, the node sn1 that a split of N1 would add
.subckt BUF_SN Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 SN1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 SN1 A VDD VDD sg13_lv_pmos w=0.425u l=0.13u ng=1
XN1 Y SN1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 Y SN1 VDD VDD sg13_lv_pmos w=0.425u l=0.13u ng=1
.ends BUF_SN
