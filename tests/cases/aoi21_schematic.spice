* AOI21 for the side-state case: Y = !((A1 & A2) | B), NMOS at 0.30 um, equal PMOS
.subckt AOI21_X1 Y A1 A2 B VDD VSS
*.PININFO Y:O A1:I A2:I B:I VDD:B VSS:B
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 p1 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP1 p1 A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XP2 Y B p1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends AOI21_X1
