// The library cells that cistack_ctrl instantiates by name, bound to the kit's cells of the same function, so
// that the kit's run routes the same RTL as ours (bind.sv). The kit has no OAI211, so ctrl_pick holds its
// function and synthesis maps it onto the kit's cells.

// Output driver: sg13g2_inv_4, the kit's four-finger inverter, y = !a
module ctrl_drive (
  input  logic a,
  output logic y
);

  sg13g2_inv_4 inverter (.A(a), .Y(y));

endmodule

// Gate of valid's OR tree: sg13g2_nand4_1, y = !(a & b & c & d)
module ctrl_nand4 (
  input  logic a, b, c, d,
  output logic y
);

  sg13g2_nand4_1 gate (.A(a), .B(b), .C(c), .D(d), .Y(y));

endmodule

// Two-way choice: sg13g2_a22oi_1, y = !((select & a) | (select_n & b))
module ctrl_choose (
  input  logic select, select_n, a, b,
  output logic y
);

  sg13g2_a22oi_1 gate (.A1(select), .A2(a), .B1(select_n), .B2(b), .Y(y));

endmodule

// A case of index bit 1 in one quad: y = !((a1 | a2) & b & c)
module ctrl_pick (
  input  logic a1, a2, b, c,
  output logic y
);

  assign y = ~((a1 | a2) & b & c);

endmodule

// IDLE PART
// The kit has no low-leakage set, so the idle part takes the kit's cells of the same function.

// Idle inverter: sg13g2_inv_1, y = !a
module ctrl_idle_inv (
  input  logic a,
  output logic y
);

  sg13g2_inv_1 inverter (.A(a), .Y(y));

endmodule

// Idle NAND: sg13g2_nand3_1, y = !(a & b & c)
module ctrl_idle_nand3 (
  input  logic a, b, c,
  output logic y
);

  sg13g2_nand3_1 gate (.A(a), .B(b), .C(c), .Y(y));

endmodule

// Idle NOR: sg13g2_nor3_1, y = !(a | b | c)
module ctrl_idle_nor3 (
  input  logic a, b, c,
  output logic y
);

  sg13g2_nor3_1 gate (.A(a), .B(b), .C(c), .Y(y));

endmodule

// Idle AND-OR-invert: sg13g2_a21oi_1, y = !((a1 & a2) | b)
module ctrl_idle_aoi21 (
  input  logic a1, a2, b,
  output logic y
);

  sg13g2_a21oi_1 gate (.A1(a1), .A2(a2), .B1(b), .Y(y));

endmodule

// Idle flip-flop: sg13g2_dfrbpq_1, q takes d at the rising edge of clock. The kit has no flip-flop without a
// reset, so RESET_B is tied high.
module ctrl_idle_flop (
  input  logic clock, d,
  output logic q
);

  sg13g2_dfrbpq_1 flop (.CLK(clock), .D(d), .RESET_B(1'b1), .Q(q));

endmodule
