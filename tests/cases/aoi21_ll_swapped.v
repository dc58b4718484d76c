// Deliberate test bug: an AOI21_X1_LL model with inputs A1 and B trading places, so the block's bench on it must
// count wrong standby outputs.
module AOI21_X1_LL (Y, A1, A2, B);
  output Y;
  input A1, A2, B;

  assign Y = ~((B & A2) | A1);
endmodule
