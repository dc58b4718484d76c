* FILL_X4: rails, NWell and pSD across a gap of 4 sites, with no devices
.subckt FILL_X4 VDD VSS
*.PININFO VDD:B VSS:B
.ends FILL_X4
