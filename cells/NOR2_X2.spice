* NOR2_X2: two-input NOR, two units of drive; each pull-up is two chains from VDD through A and B to Y
.subckt NOR2_X2 Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XN1 Y B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 n1 A VDD VDD sg13_lv_pmos w=1.165u l=0.13u ng=1
XP1 Y B n1 VDD sg13_lv_pmos w=1.165u l=0.13u ng=1
XP2 n2 A VDD VDD sg13_lv_pmos w=1.165u l=0.13u ng=1
XP3 Y B n2 VDD sg13_lv_pmos w=1.165u l=0.13u ng=1
.ends NOR2_X2
