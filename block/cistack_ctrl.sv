// Request arbiter with a priority encoder, a one-hot grant decoder, request parity and a fixed identity field.
// The decoder and the output drivers are library cells instantiated by name through ctrl_nand4 and ctrl_drive,
// which bind.sv and bind_kit.sv bind to our cells and to the kit's. Every logic output leaves through
// ctrl_drive, an inverting X4 driver, so the logic computes the complement of each output.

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
  logic        parity_logic;

  // PRIORITY ENCODER
  always_comb begin
    index_logic = '0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (request[bit_index])
        index_logic = bit_index[3:0];
  end

  assign valid_logic = |request;

  // DECODER
  // One NAND4 a grant on the true or complement lines of index; valid is folded into the two lines of bit 0,
  // so every grant is low when no request is asserted. Each NAND4 gives the complement of its grant.
  logic [1:0]  low;            // index[0] low and high, each with valid
  logic [3:1]  high, high_n;   // index[3:1] and their complements
  logic [15:0] grant_n;

  assign low    = {valid_logic & index_logic[0], valid_logic & ~index_logic[0]};
  assign high   = index_logic[3:1];
  assign high_n = ~index_logic[3:1];

  for (genvar entry = 0; entry < 16; entry++) begin : decoder
    ctrl_nand4 gate (.a(low[entry % 2]),
                     .b(entry & 2 ? high[1] : high_n[1]),
                     .c(entry & 4 ? high[2] : high_n[2]),
                     .d(entry & 8 ? high[3] : high_n[3]),
                     .y(grant_n[entry]));
  end

  // PARITY
  assign parity_logic = ^request;

  // OUTPUT DRIVERS
  logic [21:0] complement, driven;
  assign complement = {~valid_logic, ~index_logic, grant_n, ~parity_logic};
  assign {valid, index, grant, parity} = driven;

  for (genvar bit_index = 0; bit_index < 22; bit_index++) begin : drivers
    ctrl_drive driver (.a(complement[bit_index]), .y(driven[bit_index]));
  end

  assign identity = IDENTITY;

endmodule
