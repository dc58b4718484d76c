* AOI21_X1_LL: low-leakage variant of AOI21_X1; AND-OR-invert, Y = !((A1 & A2) | B), one unit of drive; pull-down from Y through A1 and A2 to VSS
.subckt AOI21_X1_LL Y A1 A2 B VDD VSS
*.PININFO Y:O A1:I A2:I B:I VDD:B VSS:B
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 Y B sn2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2B sn2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 n2 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.54u ng=1
XP1 n2 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.54u ng=1
XP2 Y B n2 VDD sg13_lv_pmos w=0.3u l=0.54u ng=1
.ends AOI21_X1_LL
