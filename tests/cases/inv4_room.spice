* INV_X4 schematic in two fingers whose PMOS finger of 1660 nm is exactly the longest that the PMOS band holds
.subckt INV_X4 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=3.32u l=0.13u ng=2
.ends INV_X4
