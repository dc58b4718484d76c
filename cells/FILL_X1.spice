* FILL_X1: rails, NWell and pSD across a gap of 1 site, with no devices
.subckt FILL_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ends FILL_X1
