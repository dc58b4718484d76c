// Every request vector into cistack_ctrl, each output held to the behaviour of block/cistack_ctrl.sv's header;
// prints the count of wrong outputs.
`timescale 1ns / 1ps
module tb;
  reg clock; reg [15:0] request; wire valid, parity, standby, standby_held; wire [3:0] index, identity; wire [15:0] grant;
  reg held;
  integer i, errors, k, lowest;
  cistack_ctrl dut (.clock(clock), .request(request), .valid(valid), .index(index), .grant(grant), .parity(parity),
                    .standby(standby), .standby_held(standby_held), .identity(identity));
  initial begin
    errors = 0;
    clock = 0;
    for (i = 0; i < 65536; i = i + 1) begin
      request = i; #1;
      lowest = -1;
      for (k = 15; k >= 0; k = k - 1) if (request[k]) lowest = k;
      if (valid !== (request != 0)) errors = errors + 1;
      if (index !== (lowest < 0 ? 4'd0 : lowest[3:0])) errors = errors + 1;
      if (grant !== (lowest < 0 ? 16'd0 : (16'd1 << lowest))) errors = errors + 1;
      if (parity !== ^request) errors = errors + 1;
      if (standby !== (lowest < 12)) errors = errors + 1;
      if (identity !== 4'b0110) errors = errors + 1;

      // standby_held keeps the last rising edge's standby through a new vector, and takes this one at the edge
      if (i > 0 && standby_held !== held) errors = errors + 1;
      held = lowest < 12;
      clock = 1; #1;
      if (standby_held !== held) errors = errors + 1;

      // The opposite standby while the clock is high and at its falling edge must not reach standby_held
      request = held ? 16'h1000 : 16'h0001; #1;
      clock = 0; #1;
      if (standby_held !== held) errors = errors + 1;
    end
    $display("errors %0d", errors);
    $finish;
  end
endmodule
