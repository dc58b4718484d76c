* inverter schematic of one finger whose NMOS of 2960 nm is longer than the NMOS band holds
.subckt INV_X1 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends INV_X1
