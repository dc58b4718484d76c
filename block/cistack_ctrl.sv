// Request arbiter with a priority encoder, a one-hot grant decoder, request parity and a fixed identity field.
// The two NAND4 gates of valid's OR tree, the encoders' OAI211 and AOI22 gates and the output drivers are
// library cells, instantiated by name through ctrl_nand4, ctrl_pick, ctrl_choose and ctrl_drive, which bind.sv
// and bind_kit.sv bind to our cells and to the kit's. Every logic output leaves through ctrl_drive, an
// inverting X4 driver, so the logic computes the complement of each output.

module cistack_ctrl (
  input  logic [15:0] request,
  output logic        valid,     // any request asserted
  output logic [3:0]  index,     // lowest asserted request
  output logic [15:0] grant,     // one-hot of index, zero when no request
  output logic        parity,    // even parity over request
  output logic [3:0]  identity   // fixed field
);

  localparam logic [3:0] IDENTITY = 4'b0110;

  logic        valid_logic;
  logic [3:0]  index_logic;
  logic [2:0]  index_low_n;   // complement of index[2:0], from ctrl_choose
  logic [15:0] grant_logic;
  logic        parity_logic;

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
  // Each half has its own encoder of the lowest request, and the lower half wins when it holds one. Bit 1 of
  // a half's encoding is set where its lowest request is the third or fourth of a quad: request 2 or 3 with 0
  // and 1 clear, or request 6 or 7 with 4 and 5 clear and the lower quad empty. The second case is one
  // OR-AND-invert gate (ctrl_pick). A ctrl_choose a bit then picks between the halves' encodings and gives the
  // complement that ctrl_drive inverts.
  logic [2:0] half_index [2];

  for (genvar part = 0; part < 2; part++) begin : encoders
    logic [7:0] requests;
    logic       lower_quad_n, upper_late_n;

    assign requests = request[8 * part +: 8];
    assign lower_quad_n = pair_n[4 * part] & pair_n[4 * part + 1];

    ctrl_pick pick (.a1(requests[6]), .a2(requests[7]), .b(pair_n[4 * part + 2]), .c(lower_quad_n), .y(upper_late_n));

    always_comb begin
      half_index[part] = '0;
      for (int bit_index = 7; bit_index >= 0; bit_index--)
        if (requests[bit_index])
          half_index[part] = bit_index[2:0];
      half_index[part][1] = ((requests[2] | requests[3]) & pair_n[4 * part]) | ~upper_late_n;
    end
  end

  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : choices
    ctrl_choose gate (.select(half[0]), .select_n(~half[0]), .a(half_index[0][bit_index]), .b(half_index[1][bit_index]),
                      .y(index_low_n[bit_index]));
  end

  assign index_logic = {~half[0] & half[1], ~index_low_n};

  // DECODER
  // The grant is found from the requests rather than from index, because synthesis can't look through the
  // encoder's instantiated gates. It is the one-hot of index when a request is set, and zero otherwise.
  always_comb begin
    grant_logic = '0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (request[bit_index])
        grant_logic = 16'b1 << bit_index;
  end

  // PARITY
  assign parity_logic = ^request;

  // OUTPUT DRIVERS
  logic [21:0] complement, driven;
  assign complement = {~valid_logic, ~index_logic[3], index_low_n, ~grant_logic, ~parity_logic};
  assign {valid, index, grant, parity} = driven;

  for (genvar bit_index = 0; bit_index < 22; bit_index++) begin : drivers
    ctrl_drive driver (.a(complement[bit_index]), .y(driven[bit_index]));
  end

  assign identity = IDENTITY;

endmodule
