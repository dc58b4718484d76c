* NOR3_X1_LL: low-leakage variant of NOR3_X1; three-input NOR, one unit of drive; pull-up from VDD through A, B and C to Y
.subckt NOR3_X1_LL Y A B C VDD VSS
*.PININFO Y:O A:I B:I C:I VDD:B VSS:B
XP0 n1 A VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XP1 n2 B n1 VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XP2 Y C n2 VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XN0 Y A sn0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN0B sn0 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 Y B sn1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1B sn1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 Y C VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends NOR3_X1_LL
