// Request arbiter with a priority encoder, a one-hot grant, request parity and a fixed identity field.
// The two NAND4 gates of valid's OR tree, three OAI211 gates of the encoder, the AOI22 of parity's last stage and
// the output drivers are library cells, instantiated by name through ctrl_nand4, ctrl_pick, ctrl_choose and
// ctrl_drive, which bind.sv and bind_kit.sv bind to our cells and to the kit's. Every logic output leaves
// through ctrl_drive, an inverting X4 driver, so the logic computes the complement of each output. The standby
// status is built by ctrl_idle from the low-leakage cells alone, and its one flip-flop holds the status of the
// last rising edge of clock.

module cistack_ctrl (
  input  logic        clock,
  input  logic [15:0] request,
  output logic        valid,         // any request asserted
  output logic [3:0]  index,         // lowest asserted request
  output logic [15:0] grant,         // one-hot of index, zero when no request
  output logic        parity,        // even parity over request
  output logic        standby,       // no grant among requests 12 to 15
  output logic        standby_held,  // standby at the last rising edge of clock
  output logic [3:0]  identity       // fixed field
);

  localparam logic [3:0] IDENTITY = 4'b0110;

  logic        valid_logic;
  logic [3:0]  index_logic;
  logic [15:0] grant_logic;

  // VALID
  // An OR tree: a NOR over each pair of requests, then one NAND4 a half over the pairs, so a half's output
  // is high when it holds a request. The NAND4 gates are library cells (ctrl_nand4).
  logic [7:0] pair_n;          // no request in the pair
  logic [1:0] half;            // some request in the half

  for (genvar pair = 0; pair < 8; pair++) begin : pairs
    assign pair_n[pair] = ~(request[2 * pair] | request[2 * pair + 1]);
  end

  for (genvar part = 0; part < 2; part++) begin : halves
    ctrl_nand4 gate (.a(pair_n[4 * part]), .b(pair_n[4 * part + 1]), .c(pair_n[4 * part + 2]), .d(pair_n[4 * part + 3]),
                     .y(half[part]));
  end

  assign valid_logic = |half;

  // PRIORITY ENCODER
  // Bit 1 of index is set where the lowest request is the third or fourth of its quad: in quad q, request
  // 4q+2 or 4q+3 with 4q and 4q+1 clear and every lower quad empty. In quads 1 to 3 each case is one
  // OR-AND-invert gate (ctrl_pick), which gives its complement.
  logic [2:0] quad_n;          // no request in the quad
  logic [3:0] below_n;         // no request in any lower quad
  logic [3:0] third_n;         // the lowest request is not the quad's third or fourth

  assign below_n[0] = 1'b1;
  assign third_n[0] = ~((request[2] | request[3]) & pair_n[0]);

  for (genvar quad = 1; quad < 4; quad++) begin : quads
    assign quad_n[quad - 1] = pair_n[2 * quad - 2] & pair_n[2 * quad - 1];
    assign below_n[quad] = below_n[quad - 1] & quad_n[quad - 1];
    ctrl_pick pick (.a1(request[4 * quad + 2]), .a2(request[4 * quad + 3]), .b(pair_n[2 * quad]), .c(below_n[quad]),
                    .y(third_n[quad]));
  end

  // The same search gives the grant, the one-hot of the lowest request and zero when none is asserted, so
  // the grant is not decoded from index and stays off the encoder's path.
  always_comb begin
    index_logic = '0;
    grant_logic = '0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (request[bit_index]) begin
        index_logic = bit_index[3:0];
        grant_logic = 16'b1 << bit_index;
      end
    index_logic[1] = ~&third_n;
  end

  // PARITY
  // The last stage is an XNOR of the halves' parities: a ctrl_choose picks the upper half's parity or its
  // complement by the lower half's, which gives the complement of parity that ctrl_drive inverts.
  logic [1:0] half_parity;
  logic       parity_n;

  assign half_parity = {^request[15:8], ^request[7:0]};

  ctrl_choose last (.select(half_parity[0]), .select_n(~half_parity[0]), .a(~half_parity[1]), .b(half_parity[1]),
                    .y(parity_n));

  // STANDBY
  // The requesters of the last quad (12 to 15) may stay idle while none of them is granted, that is while the
  // quad holds no request or a lower quad holds one.
  logic standby_n;
  logic held_n;

  ctrl_idle idle (.clock(clock), .request(request[15:12]), .lower_n(quad_n), .standby_n(standby_n), .held_n(held_n));

  // OUTPUT DRIVERS
  // standby and standby_held take the top drivers, so the drivers of the other outputs keep their indices
  logic [23:0] complement, driven;
  assign complement = {held_n, standby_n, ~valid_logic, ~index_logic, ~grant_logic, parity_n};
  assign {standby_held, standby, valid, index, grant, parity} = driven;

  for (genvar bit_index = 0; bit_index < 24; bit_index++) begin : drivers
    ctrl_drive driver (.a(complement[bit_index]), .y(driven[bit_index]));
  end

  assign identity = IDENTITY;

endmodule

// Standby of the last quad, made of the low-leakage cells alone, and its registered copy. The platform keeps ABC
// off the _LL cells, so each is instantiated by name here, and the flow's netlist check refuses an _LL or DFF_X1
// instance outside this module's instance.
module ctrl_idle (
  input  logic       clock,
  input  logic [3:0] request,    // requests 12 to 15
  input  logic [2:0] lower_n,    // no request in quads 0, 1 and 2
  output logic       standby_n,  // a request of the quad is granted
  output logic       held_n      // standby_n at the last rising edge of clock
);

  logic upper_n;               // none of requests 13 to 15
  logic first_n;               // request 12 clear
  logic lower;                 // some request in quads 0 to 2

  ctrl_idle_nor3 upper (.a(request[1]), .b(request[2]), .c(request[3]), .y(upper_n));
  ctrl_idle_inv first (.a(request[0]), .y(first_n));
  ctrl_idle_nand3 below (.a(lower_n[0]), .b(lower_n[1]), .c(lower_n[2]), .y(lower));
  ctrl_idle_aoi21 status (.a1(upper_n), .a2(first_n), .b(lower), .y(standby_n));
  ctrl_idle_flop held (.clock(clock), .d(standby_n), .q(held_n));

endmodule
