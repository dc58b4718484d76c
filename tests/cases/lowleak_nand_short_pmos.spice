* NAND3_X1_LL: low-leakage variant of NAND3_X1; three-input NAND, one unit of drive; pull-down from Y through A, B and C to VSS
.subckt NAND3_X1_LL Y A B C VDD VSS
*.PININFO Y:O A:I B:I C:I VDD:B VSS:B
XN0 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.25u ng=1
XN1 n1 B n2 VSS sg13_lv_nmos w=0.30u l=0.25u ng=1
XN2 n2 C VSS VSS sg13_lv_nmos w=0.30u l=0.25u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
.ends NAND3_X1_LL
