// Output driver of cistack_ctrl on our library: INV_X4, the strong inverter of the row, y = !a.

module ctrl_drive (
  input  logic a,
  output logic y
);

  INV_X4 inverter (.A(a), .Y(y));

endmodule
