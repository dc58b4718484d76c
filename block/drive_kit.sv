// Output driver of cistack_ctrl on the kit's library: sg13g2_inv_4, its four-finger inverter, y = !a.

module ctrl_drive (
  input  logic a,
  output logic y
);

  sg13g2_inv_4 inverter (.A(a), .Y(y));

endmodule
