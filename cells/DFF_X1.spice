* DFF_X1: rising-edge D flip-flop of transmission-gate latches with its own clock inverters, one unit of drive
.subckt DFF_X1 Q CLK D VDD VSS
*.PININFO Q:O CLK:I D:I VDD:B VSS:B
XN0 clkn CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 clkn CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN1 clkp clkn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 clkp clkn VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN2 db D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP2 db D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN3 db clkn ma VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP3 db clkp ma VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN4 mb ma VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP4 mb ma VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN5 ma clkp n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN6 n1 mb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP5 ma clkn p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP6 p1 mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN7 mb clkp sa VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP7 mb clkn sa VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN8 sb sa VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP8 sb sa VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN9 sa clkn n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN10 n2 sb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP9 sa clkp p2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP10 p2 sb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN11 Q sb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP11 Q sb VDD VDD sg13_lv_pmos w=0.425u l=0.13u ng=1
.ends DFF_X1
