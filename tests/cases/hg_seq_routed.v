// Routed netlist of hg_seq (6_final.v) as the stock flow wrote it through benches/seq_flow.py,
// kept as a test input of tests/test_seq_flow.py and tests/test_seq_netlist.py; rerun the flow to renew it
module hg_seq (clk,
    dvalid,
    hold,
    len,
    pd,
    pdb,
    pre,
    rst_n);
 input clk;
 output dvalid;
 output hold;
 output len;
 input pd;
 output pdb;
 output pre;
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
 wire _27_;
 wire _28_;
 wire _29_;
 wire _30_;
 wire _31_;
 wire _32_;
 wire _33_;
 wire _34_;
 wire _35_;
 wire net1;
 wire \count[0] ;
 wire \count[1] ;
 wire \count[2] ;
 wire \count[3] ;
 wire \count[4] ;
 wire \count[5] ;
 wire \count[6] ;
 wire net4;
 wire gclk;
 wire halt;
 wire net5;
 wire net6;
 wire net2;
 wire net7;
 wire net8;
 wire net3;
 wire stop;
 wire sync_first;
 wire sync_held;
 wire net;
 wire clknet_0_gclk;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire clknet_1_0__leaf_gclk;
 wire clknet_1_1__leaf_gclk;
 wire net15;

 sky130_fd_sc_hd__inv_1 _38_ (.A(sync_first),
    .Y(_00_));
 sky130_fd_sc_hd__inv_1 _39_ (.A(_21_),
    .Y(_18_));
 sky130_fd_sc_hd__inv_1 _40_ (.A(\count[2] ),
    .Y(_17_));
 sky130_fd_sc_hd__nor2b_2 _41_ (.A(sync_held),
    .B_N(_13_),
    .Y(_10_));
 sky130_fd_sc_hd__nor2b_1 _42_ (.A(sync_held),
    .B_N(_14_),
    .Y(_09_));
 sky130_fd_sc_hd__nor2b_2 _43_ (.A(sync_held),
    .B_N(_16_),
    .Y(_08_));
 sky130_fd_sc_hd__nor2b_1 _44_ (.A(sync_held),
    .B_N(_20_),
    .Y(_07_));
 sky130_fd_sc_hd__nor2b_1 _45_ (.A(sync_held),
    .B_N(_22_),
    .Y(_06_));
 sky130_fd_sc_hd__nor4b_1 _46_ (.A(\count[2] ),
    .B(\count[4] ),
    .C(\count[3] ),
    .D_N(\count[5] ),
    .Y(_24_));
 sky130_fd_sc_hd__a311oi_1 _47_ (.A1(net12),
    .A2(\count[6] ),
    .A3(_24_),
    .B1(net13),
    .C1(sync_held),
    .Y(_05_));
 sky130_fd_sc_hd__nor2b_2 _48_ (.A(net2),
    .B_N(net3),
    .Y(_23_));
 sky130_fd_sc_hd__inv_1 _49_ (.A(net14),
    .Y(stop));
 sky130_fd_sc_hd__mux2i_1 _50_ (.A0(_19_),
    .A1(net11),
    .S(\count[3] ),
    .Y(_25_));
 sky130_fd_sc_hd__nor2b_1 _51_ (.A(\count[6] ),
    .B_N(\count[4] ),
    .Y(_26_));
 sky130_fd_sc_hd__xnor2_2 _52_ (.A(_12_),
    .B(\count[6] ),
    .Y(_27_));
 sky130_fd_sc_hd__nor2_2 _53_ (.A(sync_held),
    .B(_27_),
    .Y(_11_));
 sky130_fd_sc_hd__a31oi_1 _54_ (.A1(_10_),
    .A2(_25_),
    .A3(_26_),
    .B1(_11_),
    .Y(_01_));
 sky130_fd_sc_hd__nor2b_1 _55_ (.A(_19_),
    .B_N(\count[3] ),
    .Y(_28_));
 sky130_fd_sc_hd__nor3_1 _56_ (.A(sync_held),
    .B(_12_),
    .C(\count[6] ),
    .Y(_29_));
 sky130_fd_sc_hd__nand3_1 _57_ (.A(_13_),
    .B(_25_),
    .C(_26_),
    .Y(_30_));
 sky130_fd_sc_hd__o311a_1 _58_ (.A1(\count[4] ),
    .A2(\count[5] ),
    .A3(_28_),
    .B1(_29_),
    .C1(_30_),
    .X(_02_));
 sky130_fd_sc_hd__or2_2 _59_ (.A(clk),
    .B(halt),
    .X(gclk));
 sky130_fd_sc_hd__o2111ai_1 _60_ (.A1(_22_),
    .A2(_20_),
    .B1(_08_),
    .C1(_26_),
    .D1(_13_),
    .Y(_31_));
 sky130_fd_sc_hd__o21ai_1 _61_ (.A1(sync_held),
    .A2(_27_),
    .B1(_31_),
    .Y(_03_));
 sky130_fd_sc_hd__o41ai_1 _62_ (.A1(_22_),
    .A2(_20_),
    .A3(_16_),
    .A4(_14_),
    .B1(_10_),
    .Y(_32_));
 sky130_fd_sc_hd__nor2_1 _63_ (.A(_32_),
    .B(_27_),
    .Y(_04_));
 sky130_fd_sc_hd__ha_4 _64_ (.A(\count[5] ),
    .B(_33_),
    .COUT(_12_),
    .SUM(_13_));
 sky130_fd_sc_hd__ha_4 _65_ (.A(\count[4] ),
    .B(_34_),
    .COUT(_33_),
    .SUM(_14_));
 sky130_fd_sc_hd__ha_4 _66_ (.A(\count[3] ),
    .B(_15_),
    .COUT(_34_),
    .SUM(_16_));
 sky130_fd_sc_hd__ha_1 _67_ (.A(_17_),
    .B(_18_),
    .COUT(_19_),
    .SUM(_20_));
 sky130_fd_sc_hd__ha_2 _68_ (.A(\count[2] ),
    .B(_21_),
    .COUT(_15_),
    .SUM(_35_));
 sky130_fd_sc_hd__ha_4 _69_ (.A(\count[1] ),
    .B(\count[0] ),
    .COUT(_21_),
    .SUM(_22_));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_gclk (.A(clknet_0_gclk),
    .X(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_gclk (.A(clknet_0_gclk),
    .X(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PP0_  (.D(_05_),
    .Q(\count[0] ),
    .RESET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFF_PP0_  (.D(_06_),
    .Q(\count[1] ),
    .RESET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[2]$_DFF_PP0_  (.D(_07_),
    .Q(\count[2] ),
    .RESET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[3]$_DFF_PP0_  (.D(_08_),
    .Q(\count[3] ),
    .RESET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[4]$_DFF_PP0_  (.D(_09_),
    .Q(\count[4] ),
    .RESET_B(net14),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[5]$_DFF_PP0_  (.D(net10),
    .Q(\count[5] ),
    .RESET_B(net14),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[6]$_DFF_PP0_  (.D(_11_),
    .Q(\count[6] ),
    .RESET_B(net14),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \dvalid$_DFF_PP0_  (.D(_04_),
    .Q(net4),
    .RESET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \halt$_DFF_PN0_  (.D(net1),
    .Q(halt),
    .RESET_B(stop),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__conb_1 \halt$_DFF_PN0__2  (.HI(net1));
 sky130_fd_sc_hd__dfstp_1 \hold$_DFF_PP1_  (.D(_01_),
    .Q(net5),
    .SET_B(net14),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(pd),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input4 (.A(rst_n),
    .X(net3));
 sky130_fd_sc_hd__dfrtp_1 \len$_DFF_PP0_  (.D(_03_),
    .Q(net6),
    .RESET_B(net14),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net4),
    .X(dvalid));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net5),
    .X(hold));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output7 (.A(net6),
    .X(len));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output8 (.A(net7),
    .X(pdb));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output9 (.A(net8),
    .X(pre));
 sky130_fd_sc_hd__dfrtp_1 \pdb$_DFF_PP0_  (.D(_00_),
    .Q(net7),
    .RESET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__buf_2 place11 (.A(_10_),
    .X(net10));
 sky130_fd_sc_hd__buf_2 place12 (.A(_15_),
    .X(net11));
 sky130_fd_sc_hd__buf_2 place13 (.A(net15),
    .X(net12));
 sky130_fd_sc_hd__buf_2 place14 (.A(\count[0] ),
    .X(net13));
 sky130_fd_sc_hd__buf_2 place15 (.A(_23_),
    .X(net14));
 sky130_fd_sc_hd__dfrtp_1 \pre$_DFF_PP0_  (.D(_02_),
    .Q(net8),
    .RESET_B(net14),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__buf_2 rebuffer16 (.A(\count[1] ),
    .X(net15));
 sky130_fd_sc_hd__dfstp_1 \sync_first$_DFF_PP1_  (.D(net),
    .Q(sync_first),
    .SET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__conb_1 \sync_first$_DFF_PP1__1  (.LO(net));
 sky130_fd_sc_hd__dfstp_1 \sync_held$_DFF_PP1_  (.D(sync_first),
    .Q(sync_held),
    .SET_B(net14),
    .CLK(clknet_1_1__leaf_gclk));
endmodule
