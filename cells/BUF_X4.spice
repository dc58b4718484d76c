* BUF_X4: buffer with four units of drive; an inverter of one finger drives an inverter of three
.subckt BUF_X4 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
XN0 n A VSS VSS sg13_lv_nmos w=0.985u l=0.13u ng=1
XP0 n A VDD VDD sg13_lv_pmos w=1.385u l=0.13u ng=1
XN1 X n VSS VSS sg13_lv_nmos w=2.955u l=0.13u ng=3
XP1 X n VDD VDD sg13_lv_pmos w=4.155u l=0.13u ng=3
.ends BUF_X4
