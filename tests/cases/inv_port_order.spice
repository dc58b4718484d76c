* inverter schematic with its ports in another order
.subckt INV_X1 A VSS Y VDD
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends INV_X1
