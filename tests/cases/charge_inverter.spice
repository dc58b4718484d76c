* an inverter as Magic writes it, with its wiring
.subckt INV Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.1445p pd=1.53u as=0.1445p ps=1.53u w=0.425u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 A VDD 3.2e-17
Cw1 VSS Y
+ 7.7e-17
.ends INV
