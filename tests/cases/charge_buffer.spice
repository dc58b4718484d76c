* two stages joined by the inner net n
.subckt BUF X A VDD VSS
X0 n A VDD VDD sg13_lv_pmos w=0.425u l=0.13u
X1 n A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 X n VDD VDD sg13_lv_pmos w=0.425u l=0.13u
X3 VSS n X VSS sg13_lv_nmos w=0.3u l=0.13u
.ends BUF
