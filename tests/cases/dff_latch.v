// Deliberate test bug: a DFF_X1 model that is a latch, open while CLK is high, so the block's bench on it must
// count wrong standby_held outputs.
module DFF_X1 (Q, CLK, D);
  output reg Q;
  input CLK, D;

  always @(CLK or D)
    if (CLK)
      Q <= D;
endmodule
