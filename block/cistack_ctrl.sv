// Request arbiter with a priority encoder, a one-hot grant decoder, request parity and a fixed identity field.
// Every logic output leaves through ctrl_drive, the library's inverting X4 driver, so the logic computes the
// complement of each output. ctrl_drive is defined once for each library (drive.sv, drive_kit.sv).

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
  logic [15:0] grant_logic;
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
  always_comb begin
    grant_logic = '0;
    if (valid_logic)
      grant_logic[index_logic] = 1'b1;
  end

  // PARITY
  assign parity_logic = ^request;

  // OUTPUT DRIVERS
  logic [21:0] complement, driven;
  assign complement = ~{valid_logic, index_logic, grant_logic, parity_logic};
  assign {valid, index, grant, parity} = driven;

  for (genvar bit_index = 0; bit_index < 22; bit_index++) begin : drivers
    ctrl_drive driver (.a(complement[bit_index]), .y(driven[bit_index]));
  end

  assign identity = IDENTITY;

endmodule
