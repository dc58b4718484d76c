* INV_X4 schematic in ten fingers, so that each NMOS finger of 295 nm is one grid step below the least contacted width
.subckt INV_X4 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=2.95u l=0.13u ng=10
XP0 Y A VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=10
.ends INV_X4
