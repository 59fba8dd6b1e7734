module encoder (clk,
    rst_n,
    test,
    tstb,
    dout,
    therm,
    tout);
 input clk;
 input rst_n;
 input test;
 output tstb;
 output [3:0] dout;
 input [15:1] therm;
 output [3:0] tout;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire clknet_0_clk;
 wire \captured[1] ;

 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_nor4_1 _100_ (.A(therm[1]),
    .B(therm[2]),
    .C(therm[3]),
    .D(therm[4]),
    .Y(_000_));
 sg13g2_nor4_1 _101_ (.A(therm[5]),
    .B(therm[6]),
    .C(therm[7]),
    .D(therm[8]),
    .Y(_001_));
 sg13g2_nor4_1 _102_ (.A(therm[9]),
    .B(therm[10]),
    .C(therm[11]),
    .D(therm[12]),
    .Y(_002_));
 sg13g2_nor4_1 _103_ (.A(therm[13]),
    .B(therm[14]),
    .C(therm[15]),
    .D(test),
    .Y(_003_));
 sg13g2_dfrbpq_1 \captured[1]$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_000_),
    .Q(\captured[1] ),
    .RESET_B(rst_n));
 sg13g2_buf_1 _104_ (.A(\captured[1] ),
    .X(dout[0]));
 sg13g2_buf_1 _105_ (.A(_001_),
    .X(dout[1]));
 sg13g2_buf_1 _106_ (.A(_002_),
    .X(dout[2]));
 sg13g2_buf_1 _107_ (.A(_003_),
    .X(dout[3]));
 sg13g2_buf_1 _108_ (.A(_000_),
    .X(tout[0]));
 sg13g2_buf_1 _109_ (.A(_001_),
    .X(tout[1]));
 sg13g2_buf_1 _110_ (.A(_002_),
    .X(tout[2]));
 sg13g2_buf_1 _111_ (.A(_003_),
    .X(tout[3]));
 assign tstb = \captured[1] ;
endmodule
