* a device straight across the rails
.subckt BAD Y A VDD VSS
X0 VDD A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends BAD
