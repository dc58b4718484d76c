* FILL_X2: rails, NWell and pSD across a gap of 2 sites, with no devices
.subckt FILL_X2 VDD VSS
*.PININFO VDD:B VSS:B
.ends FILL_X2
