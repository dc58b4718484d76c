* TAP: well and substrate ties, placed by tapcell and as endcap
.subckt TAP VDD VSS
*.PININFO VDD:B VSS:B
.ends TAP
