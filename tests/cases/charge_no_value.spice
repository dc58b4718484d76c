* a capacitor without its value
.subckt INV Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 Y VSS
.ends INV
