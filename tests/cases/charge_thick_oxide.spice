* a thick-oxide device, whose channel current is not read
.subckt HV Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends HV
