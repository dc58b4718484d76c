// One instance of every row cell with logic, the _LL cells and DFF_X1 in the idle part, laid out as Yosys writes the
// block after synthesis (attributes, escaped names, one port a line)

(* top =  1  *)
(* src = "block/cistack_ctrl.sv:7.8" *)
module cistack_ctrl(clock, request, valid, parity, standby, standby_held, identity);
  input clock;
  wire clock;
  (* hdlname = "request" *)
  input [15:0] request;
  wire [15:0] request;
  output valid;
  wire valid;
  output parity;
  wire parity;
  output standby;
  wire standby;
  output standby_held;
  wire standby_held;
  output [3:0] identity;
  wire [3:0] identity;
  wire _000_;
  wire _001_;
  wire _002_;
  wire _003_;
  wire _004_;
  wire _005_;
  wire _006_;
  wire _007_;
  wire _008_;
  wire \idle.upper_n ;
  wire \idle.first_n ;
  wire \idle.lower ;
  wire \drivers[22].driver.a ;
  wire \drivers[23].driver.a ;
  (* src = "block/bind.sv:16.12" *)
  NAND4_X1 \halves[0].gate.gate  (
    .A(_000_),
    .B(_001_),
    .C(_002_),
    .D(_003_),
    .Y(_004_)
  );
  NOR2_X2 _100_ (
    .A(request[0]),
    .B(request[1]),
    .Y(_000_)
  );
  NOR3_X1 _101_ (
    .A(request[2]),
    .B(request[3]),
    .C(request[4]),
    .Y(_001_)
  );
  NAND3_X1 _102_ (
    .A(request[5]),
    .B(request[6]),
    .C(request[7]),
    .Y(_002_)
  );
  AOI21_X1 _103_ (
    .A1(request[8]),
    .A2(request[9]),
    .B(request[10]),
    .Y(_003_)
  );
  INV_X1 _104_ (
    .A(_004_),
    .Y(_005_)
  );
  (* hdlname = "quads[1] pick gate" *)
  OAI211_X1 \quads[1].pick.gate  (
    .A1(request[6]),
    .A2(request[7]),
    .B(_000_),
    .C(_001_),
    .Y(_006_)
  );
  (* hdlname = "last gate" *)
  AOI22_X1 \last.gate  (
    .A1(_005_),
    .A2(_006_),
    .B1(_004_),
    .B2(request[11]),
    .Y(_007_)
  );
  BUF_X4 _105_ (
    .A(_007_),
    .X(_008_)
  );
  (* hdlname = "idle upper gate" *)
  NOR3_X1_LL \idle.upper.gate  (
    .A(request[13]),
    .B(request[14]),
    .C(request[15]),
    .Y(\idle.upper_n )
  );
  (* hdlname = "idle first inverter" *)
  INV_X1_LL \idle.first.inverter  (
    .A(request[12]),
    .Y(\idle.first_n )
  );
  (* hdlname = "idle below gate" *)
  NAND3_X1_LL \idle.below.gate  (
    .A(_000_),
    .B(_001_),
    .C(_002_),
    .Y(\idle.lower )
  );
  (* hdlname = "idle status gate" *)
  AOI21_X1_LL \idle.status.gate  (
    .A1(\idle.upper_n ),
    .A2(\idle.first_n ),
    .B(\idle.lower ),
    .Y(\drivers[22].driver.a )
  );
  (* hdlname = "idle held flop" *)
  DFF_X1 \idle.held.flop  (
    .CLK(clock),
    .D(\drivers[22].driver.a ),
    .Q(\drivers[23].driver.a )
  );
  INV_X4 \drivers[0].driver.inverter  (
    .A(_008_),
    .Y(parity)
  );
  INV_X4 \drivers[21].driver.inverter  (
    .A(_005_),
    .Y(valid)
  );
  INV_X4 \drivers[22].driver.inverter  (
    .A(\drivers[22].driver.a ),
    .Y(standby)
  );
  INV_X4 \drivers[23].driver.inverter  (
    .A(\drivers[23].driver.a ),
    .Y(standby_held)
  );
  TIE _106_ (
    .HI(identity[1])
  );
  TIE _107_ (
    .LO(identity[0])
  );
  assign identity[2] = identity[1];
  assign identity[3] = identity[0];
endmodule
