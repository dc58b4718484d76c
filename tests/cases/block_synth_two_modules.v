// The block after synthesis with its idle part kept as a module of its own, which the netlist check refuses
// because its instance paths are only whole in a flat netlist
module ctrl_idle(request, lower_n, standby_n);
  input [3:0] request;
  input [2:0] lower_n;
  output standby_n;
  wire upper_n;
  wire first_n;
  wire lower;
  NOR3_X1_LL \upper.gate  (.A(request[1]), .B(request[2]), .C(request[3]), .Y(upper_n));
  INV_X1_LL \first.inverter  (.A(request[0]), .Y(first_n));
  NAND3_X1_LL \below.gate  (.A(lower_n[0]), .B(lower_n[1]), .C(lower_n[2]), .Y(lower));
  AOI21_X1_LL \status.gate  (.A1(upper_n), .A2(first_n), .B(lower), .Y(standby_n));
endmodule

module cistack_ctrl(request, standby);
  input [15:0] request;
  output standby;
  wire standby_n;
  ctrl_idle idle (.request(request[15:12]), .lower_n(request[2:0]), .standby_n(standby_n));
  INV_X4 \drivers[22].driver.inverter  (.A(standby_n), .Y(standby));
endmodule
