* OAI211_X1 with its PMOS one grid step wider than the pad of A1 under the VDD rail allows
.subckt OAI211_X1 Y A1 A2 B C VDD VSS
*.PININFO Y:O A1:I A2:I B:I C:I VDD:B VSS:B
XN0 Y B n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 n1 C n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 n2 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN3 n2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 p1 A1 VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP1 Y A2 p1 VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP3 Y C VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
.ends OAI211_X1
