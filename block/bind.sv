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
