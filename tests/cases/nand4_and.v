// Deliberate test bug: a NAND4_X1 model that gives the AND of its inputs instead of the NAND, so the block's
// bench on it must count wrong outputs.
module NAND4_X1 (Y, A, B, C, D);
  output Y;
  input A, B, C, D;

  assign Y = A & B & C & D;
endmodule
