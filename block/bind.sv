// The library cells that cistack_ctrl instantiates by name, bound to our cells. bind_kit.sv binds the same
// modules to the kit's cells, so both runs route one RTL.

// Output driver: INV_X4, the strong inverter of the row, y = !a
module ctrl_drive (
  input  logic a,
  output logic y
);

  INV_X4 inverter (.A(a), .Y(y));

endmodule

// Gate of valid's OR tree: NAND4_X1, y = !(a & b & c & d)
module ctrl_nand4 (
  input  logic a, b, c, d,
  output logic y
);

  NAND4_X1 gate (.A(a), .B(b), .C(c), .D(d), .Y(y));

endmodule

// Two-way choice: AOI22_X1, y = !((select & a) | (select_n & b))
module ctrl_choose (
  input  logic select, select_n, a, b,
  output logic y
);

  AOI22_X1 gate (.A1(select), .A2(a), .B1(select_n), .B2(b), .Y(y));

endmodule

// A case of index bit 1 in one quad: OAI211_X1, y = !((a1 | a2) & b & c)
module ctrl_pick (
  input  logic a1, a2, b, c,
  output logic y
);

  OAI211_X1 gate (.A1(a1), .A2(a2), .B(b), .C(c), .Y(y));

endmodule

// IDLE PART
// The low-leakage variants, which only ctrl_idle uses. The platform puts them in DONT_USE_CELLS, which keeps ABC
// and the resizer from using them in the ordinary logic.

// Idle inverter: INV_X1_LL, y = !a
module ctrl_idle_inv (
  input  logic a,
  output logic y
);

  INV_X1_LL inverter (.A(a), .Y(y));

endmodule

// Idle NAND: NAND3_X1_LL, y = !(a & b & c)
module ctrl_idle_nand3 (
  input  logic a, b, c,
  output logic y
);

  NAND3_X1_LL gate (.A(a), .B(b), .C(c), .Y(y));

endmodule

// Idle NOR: NOR3_X1_LL, y = !(a | b | c)
module ctrl_idle_nor3 (
  input  logic a, b, c,
  output logic y
);

  NOR3_X1_LL gate (.A(a), .B(b), .C(c), .Y(y));

endmodule

// Idle AND-OR-invert: AOI21_X1_LL, y = !((a1 & a2) | b)
module ctrl_idle_aoi21 (
  input  logic a1, a2, b,
  output logic y
);

  AOI21_X1_LL gate (.A1(a1), .A2(a2), .B(b), .Y(y));

endmodule

// Idle flip-flop: DFF_X1, q takes d at the rising edge of clock
module ctrl_idle_flop (
  input  logic clock, d,
  output logic q
);

  DFF_X1 flop (.CLK(clock), .D(d), .Q(q));

endmodule
