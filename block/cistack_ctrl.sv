// Request arbiter with a priority encoder, a one-hot grant decoder, request parity and a fixed identity field.
// The two NAND4 gates of valid's OR tree, the AOI22 gates that choose between the halves' encodings and the
// output drivers are library cells, instantiated by name through ctrl_nand4, ctrl_choose and ctrl_drive, which
// bind.sv and bind_kit.sv bind to our cells and to the kit's. Every logic output leaves through ctrl_drive, an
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
  // Each half has its own encoder of the lowest request. The lower half wins when it holds one, and a
  // ctrl_choose a bit picks between the halves' encodings and gives the complement that ctrl_drive inverts.
  logic [2:0] lower_index, upper_index;

  always_comb begin
    lower_index = '0;
    upper_index = '0;
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      if (request[bit_index])
        lower_index = bit_index[2:0];
      if (request[bit_index + 8])
        upper_index = bit_index[2:0];
    end
  end

  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : choices
    ctrl_choose gate (.select(half[0]), .select_n(~half[0]), .a(lower_index[bit_index]), .b(upper_index[bit_index]),
                      .y(index_low_n[bit_index]));
  end

  assign index_logic = {~half[0] & half[1], ~index_low_n};

  // DECODER
  always_comb begin
    grant_logic = '0;
    if (valid_logic)
      grant_logic[index_logic] = 1'b1;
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
