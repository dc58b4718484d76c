// A final netlist laid out as OpenROAD writes it, with every row cell, the idle part whole and one NOR3_X1_LL
// outside it (_101_), as a resizer that may pick the _LL cells would leave it
module cistack_ctrl (parity,
    standby,
    standby_held,
    valid,
    identity,
    clock,
    request);
 output parity;
 output standby;
 output standby_held;
 output valid;
 output [3:0] identity;
 input clock;
 input [15:0] request;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire net1;
 wire \idle.upper_n ;
 wire \idle.first_n ;
 wire \idle.lower ;
 wire \drivers[22].driver.a ;
 wire \drivers[23].driver.a ;

 BUF_X4 input1 (.A(request[0]),
    .X(net1));
 NAND4_X1 \halves[0].gate.gate  (.Y(_004_),
    .A(_000_),
    .B(_001_),
    .C(_002_),
    .D(_003_));
 NOR2_X2 _100_ (.Y(_000_),
    .A(net1),
    .B(request[1]));
 NOR3_X1_LL _101_ (.Y(_001_),
    .A(request[2]),
    .B(request[3]),
    .C(request[4]));
 NOR3_X1 _109_ (.Y(_007_),
    .A(request[2]),
    .B(request[11]),
    .C(_006_));
 NAND3_X1 _102_ (.Y(_002_),
    .A(request[5]),
    .B(request[6]),
    .C(request[7]));
 AOI21_X1 _103_ (.Y(_003_),
    .A1(request[8]),
    .A2(request[9]),
    .B(request[10]));
 INV_X1 _104_ (.Y(_005_),
    .A(_004_));
 OAI211_X1 \quads[1].pick.gate  (.Y(_006_),
    .A1(request[6]),
    .A2(request[7]),
    .B(_000_),
    .C(_001_));
 AOI22_X1 \last.gate  (.Y(_008_),
    .A1(_005_),
    .A2(_006_),
    .B1(_004_),
    .B2(_007_));
 NOR3_X1_LL \idle.upper.gate  (.Y(\idle.upper_n ),
    .A(request[13]),
    .B(request[14]),
    .C(request[15]));
 INV_X1_LL \idle.first.inverter  (.Y(\idle.first_n ),
    .A(request[12]));
 NAND3_X1_LL \idle.below.gate  (.Y(\idle.lower ),
    .A(_000_),
    .B(_001_),
    .C(_002_));
 AOI21_X1_LL \idle.status.gate  (.Y(\drivers[22].driver.a ),
    .A1(\idle.upper_n ),
    .A2(\idle.first_n ),
    .B(\idle.lower ));
 DFF_X1 \idle.held.flop  (.Q(\drivers[23].driver.a ),
    .CLK(clock),
    .D(\drivers[22].driver.a ));
 INV_X4 \drivers[0].driver.inverter  (.Y(parity),
    .A(_008_));
 INV_X4 \drivers[21].driver.inverter  (.Y(valid),
    .A(_005_));
 INV_X4 \drivers[22].driver.inverter  (.Y(standby),
    .A(\drivers[22].driver.a ));
 INV_X4 \drivers[23].driver.inverter  (.Y(standby_held),
    .A(\drivers[23].driver.a ));
 TIE _238__1 (.LO(identity[0]));
 TIE _239__3 (.HI(identity[1]));
 TIE _240__4 (.HI(identity[2]));
 TIE _241__2 (.LO(identity[3]));
endmodule
