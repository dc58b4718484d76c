// Deliberate test bug: an OAI211_X1 model with inputs A1 and B trading places, as the planted schematic fault
// has them, so the block's bench on it must count wrong outputs.
module OAI211_X1 (Y, A1, A2, B, C);
  output Y;
  input A1, A2, B, C;

  assign Y = ~((B | A2) & A1 & C);
endmodule
