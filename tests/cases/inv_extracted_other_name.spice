* INV_X1, a test netlist whose subcircuit has another name
.subckt INV_OTHER Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 3.924e-17
Cw1 A VDD 8.862e-17
Cw2 A VSS 3.613e-17
Cw3 A VSS 1.3977e-16
Cw4 A Y 6.199e-17
Cw5 VDD VSS 2.13e-18
Cw6 VDD VSS 3.35e-18
Cw7 VDD VSS 1.5542e-16
Cw8 VDD Y 2.193e-17
Cw9 VDD Y 1.1057e-16
Cw10 VSS Y 7.11e-17
Cw11 VSS Y 1.1555e-16
.ends INV_OTHER
