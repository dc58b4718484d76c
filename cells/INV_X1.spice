* INV_X1: inverter with one unit of drive
.subckt INV_X1 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.425u l=0.13u ng=1
.ends INV_X1
