* SIZES, extracted: the .subckt is never closed
.subckt SIZES Y A B VDD VSS
X0 Y A net_b VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 net_b A Y VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 net_b B net_a VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 VSS B net_a VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 VDD A Y VDD sg13_lv_pmos ad=0.153p pd=1.58u as=85.5f ps=0.83u w=0.45u l=0.13u pre_layout=0
X5 Y B VDD VDD sg13_lv_pmos ad=0.2p pd=2.03u as=85.5f ps=0.83u
+ w=0.75u l=0.13u pre_layout=0
Cw0 A VSS 3.466e-17
Cw1 Y VDD 1.85e-17
