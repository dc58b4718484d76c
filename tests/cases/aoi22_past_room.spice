* AOI22_X1 with its PMOS one grid step wider than the strap above the strip allows
.subckt AOI22_X1 Y A1 A2 B1 B2 VDD VSS
*.PININFO Y:O A1:I A2:I B1:I B2:I VDD:B VSS:B
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 Y B1 n3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN3 n3 B2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 n2 A1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XP1 n2 A2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XP2 Y B1 n2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XP3 Y B2 n2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends AOI22_X1
