// Deliberate test bug: a DFF_X1 model that takes D at the falling edge of CLK, so the block's bench on it must
// count wrong standby_held outputs.
module DFF_X1 (Q, CLK, D);
  output reg Q;
  input CLK, D;

  always @(negedge CLK)
    Q <= D;
endmodule
