module dc_seq (clk,
    rstn,
    gain,
    decoded,
    registered);
 input clk;
 input rstn;
 input [1:0] gain;
 output decoded;
 output [1:0] registered;

 wire _000_;
 wire _001_;
 wire _002_;
 wire \state_q[0] ;
 wire \state_q[1] ;
 wire net1;

 dfrbpq_1 \state_q[0]$_DFF_PN0_  (.RESET_B(rstn),
    .D(gain[0]),
    .Q(\state_q[0] ),
    .CLK(clk));
 dfrbpq_1 \state_q[1]$_DFF_PN0_  (.RESET_B(rstn),
    .D(net1),
    .Q(\state_q[1] ),
    .CLK(clk));
 tiehi \state_q[1]$_DFF_PN0__2  (.L_HI(net1));
 nand2_1 _003_ (.A(\state_q[0] ),
    .B(\state_q[1] ),
    .Y(_000_));
 buf_1 output1 (.A(_000_),
    .X(decoded));
 nand2_1 _004_ (.A(\state_q[0] ),
    .B(rstn),
    .Y(_001_));
 nand2_1 _005_ (.A(_001_),
    .B(gain[1]),
    .Y(_002_));
 buf_1 output2 (.A(_002_),
    .X(registered[0]));
 buf_1 output3 (.A(\state_q[1] ),
    .X(registered[1]));
endmodule
