// The netlist of block_synth_every_cell.v cut off inside an instance, as a flow stopped while writing it leaves

(* top =  1  *)
(* src = "block/cistack_ctrl.sv:7.8" *)
module cistack_ctrl(request, valid, parity, standby, identity);
  (* hdlname = "request" *)
  input [15:0] request;
  wire [15:0] request;
  output valid;
  wire valid;
  output parity;
  wire parity;
  output standby;
  wire standby;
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
   