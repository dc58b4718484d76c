* inverter schematic that lost its PMOS
.subckt INV_X1 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends INV_X1
