* SIZES: a two-finger device, a stack of two and a parallel pair, for the exact size check
.subckt SIZES Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
XN0 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
XN1 n1 B n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 n2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP2 VDD B Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends SIZES
