module hm_seq (bias_en,
    clk,
    en_req,
    iq_req,
    pre,
    ready,
    rst_n);
 output bias_en;
 input clk;
 input en_req;
 input iq_req;
 output pre;
 output ready;
 input rst_n;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire _19_;
 wire _20_;
 wire _21_;
 wire _22_;
 wire _23_;
 wire _24_;
 wire _25_;
 wire _26_;
 wire net4;
 wire \cycles[0] ;
 wire \cycles[1] ;
 wire \cycles[2] ;
 wire \cycles[3] ;
 wire net5;
 wire net1;
 wire iq_meta;
 wire net2;
 wire iq_sync;
 wire mode;
 wire net6;
 wire net7;
 wire req_meta;
 wire req_sync;
 wire net3;
 wire clknet_0_clk;
 wire net9;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sky130_fd_sc_hd__xor2_1 _27_ (.A(iq_sync),
    .B(mode),
    .X(_16_));
 sky130_fd_sc_hd__nand2_1 _28_ (.A(net4),
    .B(_16_),
    .Y(_17_));
 sky130_fd_sc_hd__nand3_1 _29_ (.A(_03_),
    .B(\cycles[2] ),
    .C(_17_),
    .Y(_09_));
 sky130_fd_sc_hd__nand2_1 _30_ (.A(\cycles[3] ),
    .B(_17_),
    .Y(_10_));
 sky130_fd_sc_hd__and2_2 _31_ (.A(iq_sync),
    .B(req_sync),
    .X(_00_));
 sky130_fd_sc_hd__and2_1 _32_ (.A(\cycles[3] ),
    .B(_17_),
    .X(_06_));
 sky130_fd_sc_hd__inv_1 _33_ (.A(_11_),
    .Y(_18_));
 sky130_fd_sc_hd__a21boi_0 _34_ (.A1(_18_),
    .A2(net4),
    .B1_N(req_sync),
    .Y(_01_));
 sky130_fd_sc_hd__and3_1 _35_ (.A(req_sync),
    .B(_07_),
    .C(net4),
    .X(_02_));
 sky130_fd_sc_hd__and3_1 _36_ (.A(_03_),
    .B(\cycles[2] ),
    .C(_17_),
    .X(_05_));
 sky130_fd_sc_hd__a21bo_2 _37_ (.A1(net4),
    .A2(_16_),
    .B1_N(req_sync),
    .X(_19_));
 sky130_fd_sc_hd__nand3b_1 _38_ (.A_N(_07_),
    .B(net4),
    .C(_03_),
    .Y(_20_));
 sky130_fd_sc_hd__xor2_1 _39_ (.A(\cycles[2] ),
    .B(_20_),
    .X(_21_));
 sky130_fd_sc_hd__nor2_1 _40_ (.A(_19_),
    .B(_21_),
    .Y(_12_));
 sky130_fd_sc_hd__and2b_4 _41_ (.A_N(_07_),
    .B(net4),
    .X(_22_));
 sky130_fd_sc_hd__mux2i_1 _42_ (.A0(\cycles[1] ),
    .A1(_04_),
    .S(_22_),
    .Y(_23_));
 sky130_fd_sc_hd__nor2_1 _43_ (.A(_19_),
    .B(_23_),
    .Y(_13_));
 sky130_fd_sc_hd__mux2i_1 _44_ (.A0(\cycles[3] ),
    .A1(_08_),
    .S(_22_),
    .Y(_24_));
 sky130_fd_sc_hd__nor2_1 _45_ (.A(_19_),
    .B(_24_),
    .Y(_14_));
 sky130_fd_sc_hd__xnor2_1 _46_ (.A(\cycles[0] ),
    .B(_22_),
    .Y(_25_));
 sky130_fd_sc_hd__nor2_1 _47_ (.A(_19_),
    .B(_25_),
    .Y(_15_));
 sky130_fd_sc_hd__ha_1 _48_ (.A(\cycles[0] ),
    .B(\cycles[1] ),
    .COUT(_03_),
    .SUM(_04_));
 sky130_fd_sc_hd__ha_1 _49_ (.A(_05_),
    .B(_06_),
    .COUT(_07_),
    .SUM(_08_));
 sky130_fd_sc_hd__ha_1 _50_ (.A(_09_),
    .B(_10_),
    .COUT(_11_),
    .SUM(_26_));
 sky130_fd_sc_hd__dfrtp_1 \bias_en$_DFF_PN0_  (.D(req_sync),
    .Q(net4),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkinvlp_2 clkload0 (.A(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \cycles[0]$_DFFE_PN0P_  (.D(_15_),
    .Q(\cycles[0] ),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \cycles[1]$_DFFE_PN0P_  (.D(_13_),
    .Q(\cycles[1] ),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \cycles[2]$_DFFE_PN0P_  (.D(_12_),
    .Q(\cycles[2] ),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \cycles[3]$_DFFE_PN0P_  (.D(_14_),
    .Q(\cycles[3] ),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \en_q$_DFF_PN0_  (.D(_00_),
    .Q(net5),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(en_req),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(iq_req),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(rst_n),
    .X(net3));
 sky130_fd_sc_hd__dfrtp_1 \iq_meta$_DFF_PN0_  (.D(net2),
    .Q(iq_meta),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \iq_sync$_DFF_PN0_  (.D(iq_meta),
    .Q(iq_sync),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \mode$_DFF_PN0_  (.D(iq_sync),
    .Q(mode),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output4 (.A(net4),
    .X(bias_en));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net5),
    .X(en_q));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net6),
    .X(pre));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output7 (.A(net7),
    .X(ready));
 sky130_fd_sc_hd__buf_4 place9 (.A(net3),
    .X(net9));
 sky130_fd_sc_hd__dfrtp_1 \pre$_DFF_PN0_  (.D(_01_),
    .Q(net6),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PN0_  (.D(_02_),
    .Q(net7),
    .RESET_B(net9),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \req_meta$_DFF_PN0_  (.D(net1),
    .Q(req_meta),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \req_sync$_DFF_PN0_  (.D(req_meta),
    .Q(req_sync),
    .RESET_B(net9),
    .CLK(clknet_1_0__leaf_clk));
endmodule
