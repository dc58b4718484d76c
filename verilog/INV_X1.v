// Inverter with one unit of drive.
`timescale 1ns / 1ps

module INV_X1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
