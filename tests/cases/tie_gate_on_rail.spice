* TIE with the NMOS gate on VDD, so that gate meets a rail
.subckt TIE HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
XN0 LO VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 HI LO VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends TIE
