* never closed
.subckt INV Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
