// Deliberate test bug: an AOI22_X1 model that pairs A1 with B1 and A2 with B2 instead of A1 with A2 and B1 with
// B2, so the block's bench on it must count wrong outputs.
module AOI22_X1 (Y, A1, A2, B1, B2);
  output Y;
  input A1, A2, B1, B2;

  assign Y = ~((A1 & B1) | (A2 & B2));
endmodule
