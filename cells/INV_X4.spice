* INV_X4: inverter with four units of drive, in three fingers of one width a strip
.subckt INV_X4 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=2.955u l=0.13u ng=3
XP0 Y A VDD VDD sg13_lv_pmos w=4.155u l=0.13u ng=3
.ends INV_X4
