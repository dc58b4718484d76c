* NAND4_X1: four-input NAND, one unit of drive; pull-down from Y through A, B, C and D to VSS
.subckt NAND4_X1 Y A B C D VDD VSS
*.PININFO Y:O A:I B:I C:I D:I VDD:B VSS:B
XN0 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 n1 B n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 n2 C n3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN3 n3 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.345u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=0.345u l=0.13u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=0.345u l=0.13u ng=1
XP3 Y D VDD VDD sg13_lv_pmos w=0.345u l=0.13u ng=1
.ends NAND4_X1
