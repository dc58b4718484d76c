// Request arbiter with a priority encoder, a one-hot grant decoder, request parity and a fixed identity field.

module cistack_ctrl (
  input  logic [15:0] request,
  output logic        valid,     // any request asserted
  output logic [3:0]  index,     // lowest asserted request
  output logic [15:0] grant,     // one-hot of index, zero when no request
  output logic        parity,    // even parity over request
  output logic [3:0]  identity   // fixed field
);

  localparam logic [3:0] IDENTITY = 4'b0110;

  // PRIORITY ENCODER
  always_comb begin
    index = '0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (request[bit_index])
        index = bit_index[3:0];
  end

  assign valid = |request;

  // DECODER
  always_comb begin
    grant = '0;
    if (valid)
      grant[index] = 1'b1;
  end

  // PARITY
  assign parity = ^request;

  assign identity = IDENTITY;

endmodule
