// Routed netlist of hg_seq (6_final.v) as the stock flow wrote it through benches/seq_flow.py,
// kept as a test input of tests/test_seq_flow.py and tests/test_seq_netlist.py; rerun the flow to renew it
module hg_seq (acq,
    clk,
    dvalid,
    hold,
    len,
    pd,
    pdb,
    pre,
    rst_n);
 output acq;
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
 wire _36_;
 wire _37_;
 wire _38_;
 wire _39_;
 wire _40_;
 wire _41_;
 wire net1;
 wire net4;
 wire \count[0] ;
 wire \count[1] ;
 wire \count[2] ;
 wire \count[3] ;
 wire \count[4] ;
 wire \count[5] ;
 wire \count[6] ;
 wire net5;
 wire gclk;
 wire halt;
 wire net6;
 wire net7;
 wire net2;
 wire net8;
 wire net9;
 wire reached_len;
 wire reached_valid;
 wire net3;
 wire stop;
 wire sync_first;
 wire sync_held;
 wire net;
 wire clknet_0_gclk;
 wire net11;
 wire net12;
 wire clknet_1_0__leaf_gclk;
 wire clknet_1_1__leaf_gclk;

 sky130_fd_sc_hd__nor2b_1 _47_ (.A(\count[0] ),
    .B_N(\count[1] ),
    .Y(_15_));
 sky130_fd_sc_hd__nor3_1 _48_ (.A(\count[2] ),
    .B(\count[3] ),
    .C(\count[4] ),
    .Y(_16_));
 sky130_fd_sc_hd__a41o_1 _49_ (.A1(\count[5] ),
    .A2(\count[6] ),
    .A3(_15_),
    .A4(_16_),
    .B1(sync_held),
    .X(_17_));
 sky130_fd_sc_hd__nand2_1 _50_ (.A(\count[0] ),
    .B(\count[1] ),
    .Y(_18_));
 sky130_fd_sc_hd__xor2_1 _51_ (.A(\count[2] ),
    .B(_18_),
    .X(_19_));
 sky130_fd_sc_hd__nor2_1 _52_ (.A(_17_),
    .B(_19_),
    .Y(_08_));
 sky130_fd_sc_hd__nand3_1 _53_ (.A(\count[2] ),
    .B(\count[0] ),
    .C(\count[1] ),
    .Y(_20_));
 sky130_fd_sc_hd__xor2_1 _54_ (.A(\count[3] ),
    .B(_20_),
    .X(_21_));
 sky130_fd_sc_hd__nor2_1 _55_ (.A(_17_),
    .B(_21_),
    .Y(_07_));
 sky130_fd_sc_hd__inv_1 _56_ (.A(\count[4] ),
    .Y(_22_));
 sky130_fd_sc_hd__nand4_1 _57_ (.A(\count[2] ),
    .B(\count[3] ),
    .C(\count[0] ),
    .D(\count[1] ),
    .Y(_23_));
 sky130_fd_sc_hd__xnor2_1 _58_ (.A(_22_),
    .B(net11),
    .Y(_24_));
 sky130_fd_sc_hd__nor2_1 _59_ (.A(_17_),
    .B(_24_),
    .Y(_06_));
 sky130_fd_sc_hd__o21ai_1 _60_ (.A1(_22_),
    .A2(net11),
    .B1(\count[5] ),
    .Y(_25_));
 sky130_fd_sc_hd__or3_1 _61_ (.A(_22_),
    .B(\count[5] ),
    .C(net11),
    .X(_26_));
 sky130_fd_sc_hd__a21oi_1 _62_ (.A1(_25_),
    .A2(_26_),
    .B1(sync_held),
    .Y(_05_));
 sky130_fd_sc_hd__inv_1 _63_ (.A(sync_first),
    .Y(_00_));
 sky130_fd_sc_hd__nor2b_2 _64_ (.A(net2),
    .B_N(net3),
    .Y(_04_));
 sky130_fd_sc_hd__inv_1 _65_ (.A(net12),
    .Y(stop));
 sky130_fd_sc_hd__or2_2 _66_ (.A(clk),
    .B(halt),
    .X(gclk));
 sky130_fd_sc_hd__nor2_1 _67_ (.A(\count[3] ),
    .B(\count[6] ),
    .Y(_27_));
 sky130_fd_sc_hd__a21oi_1 _68_ (.A1(\count[4] ),
    .A2(\count[5] ),
    .B1(\count[6] ),
    .Y(_28_));
 sky130_fd_sc_hd__a211oi_1 _69_ (.A1(_20_),
    .A2(_27_),
    .B1(_28_),
    .C1(sync_held),
    .Y(reached_len));
 sky130_fd_sc_hd__or4_1 _70_ (.A(\count[2] ),
    .B(\count[3] ),
    .C(\count[0] ),
    .D(\count[1] ),
    .X(_29_));
 sky130_fd_sc_hd__nor2b_1 _71_ (.A(sync_held),
    .B_N(\count[6] ),
    .Y(_30_));
 sky130_fd_sc_hd__o211a_1 _72_ (.A1(\count[4] ),
    .A2(_29_),
    .B1(_30_),
    .C1(\count[5] ),
    .X(reached_valid));
 sky130_fd_sc_hd__a21boi_1 _73_ (.A1(_22_),
    .A2(net11),
    .B1_N(\count[5] ),
    .Y(_31_));
 sky130_fd_sc_hd__nor4_1 _74_ (.A(\count[3] ),
    .B(\count[4] ),
    .C(\count[5] ),
    .D(\count[6] ),
    .Y(_32_));
 sky130_fd_sc_hd__o21ai_1 _75_ (.A1(\count[0] ),
    .A2(\count[1] ),
    .B1(\count[2] ),
    .Y(_33_));
 sky130_fd_sc_hd__nand2_1 _76_ (.A(_32_),
    .B(_33_),
    .Y(_34_));
 sky130_fd_sc_hd__nor2_1 _77_ (.A(sync_held),
    .B(\count[6] ),
    .Y(_35_));
 sky130_fd_sc_hd__and3b_1 _78_ (.A_N(_31_),
    .B(_34_),
    .C(_35_),
    .X(_03_));
 sky130_fd_sc_hd__or4b_1 _79_ (.A(\count[4] ),
    .B(\count[6] ),
    .C(_23_),
    .D_N(\count[5] ),
    .X(_36_));
 sky130_fd_sc_hd__nand2_1 _80_ (.A(\count[4] ),
    .B(\count[5] ),
    .Y(_37_));
 sky130_fd_sc_hd__or3_1 _81_ (.A(\count[6] ),
    .B(_37_),
    .C(_29_),
    .X(_38_));
 sky130_fd_sc_hd__nand4b_1 _82_ (.A_N(sync_held),
    .B(_34_),
    .C(_36_),
    .D(_38_),
    .Y(_01_));
 sky130_fd_sc_hd__nor3_1 _83_ (.A(\count[2] ),
    .B(\count[0] ),
    .C(\count[1] ),
    .Y(_39_));
 sky130_fd_sc_hd__nor3_1 _84_ (.A(sync_held),
    .B(_34_),
    .C(_39_),
    .Y(_02_));
 sky130_fd_sc_hd__nor2_1 _85_ (.A(\count[0] ),
    .B(_17_),
    .Y(_11_));
 sky130_fd_sc_hd__xnor2_1 _86_ (.A(\count[0] ),
    .B(\count[1] ),
    .Y(_40_));
 sky130_fd_sc_hd__nor2_1 _87_ (.A(sync_held),
    .B(_40_),
    .Y(_10_));
 sky130_fd_sc_hd__nor2_1 _88_ (.A(net11),
    .B(_37_),
    .Y(_41_));
 sky130_fd_sc_hd__mux2_2 _89_ (.A0(_30_),
    .A1(_35_),
    .S(_41_),
    .X(_09_));
 sky130_fd_sc_hd__dfrtp_1 \acq$_DFF_PP0_  (.D(_03_),
    .Q(net4),
    .RESET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_gclk (.A(clknet_0_gclk),
    .X(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_gclk (.A(clknet_0_gclk),
    .X(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PP0P_  (.D(_11_),
    .Q(\count[0] ),
    .RESET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFFE_PP0P_  (.D(_10_),
    .Q(\count[1] ),
    .RESET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[2]$_DFFE_PP0P_  (.D(_08_),
    .Q(\count[2] ),
    .RESET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[3]$_DFFE_PP0P_  (.D(_07_),
    .Q(\count[3] ),
    .RESET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[4]$_DFFE_PP0P_  (.D(_06_),
    .Q(\count[4] ),
    .RESET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[5]$_DFFE_PP0P_  (.D(_05_),
    .Q(\count[5] ),
    .RESET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \count[6]$_DFFE_PP0P_  (.D(_09_),
    .Q(\count[6] ),
    .RESET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \dvalid$_DFF_PP0_  (.D(reached_valid),
    .Q(net5),
    .RESET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \halt$_DFF_PN0_  (.D(net1),
    .Q(halt),
    .RESET_B(stop),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__conb_1 \halt$_DFF_PN0__2  (.HI(net1));
 sky130_fd_sc_hd__dfstp_1 \hold$_DFF_PP1_  (.D(_01_),
    .Q(net6),
    .SET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(pd),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input4 (.A(rst_n),
    .X(net3));
 sky130_fd_sc_hd__dfrtp_1 \len$_DFF_PP0_  (.D(reached_len),
    .Q(net7),
    .RESET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output10 (.A(net9),
    .X(pre));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net4),
    .X(acq));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net5),
    .X(dvalid));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output7 (.A(net6),
    .X(hold));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output8 (.A(net7),
    .X(len));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output9 (.A(net8),
    .X(pdb));
 sky130_fd_sc_hd__dfrtp_1 \pdb$_DFF_PP0_  (.D(_00_),
    .Q(net8),
    .RESET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__buf_2 place12 (.A(_23_),
    .X(net11));
 sky130_fd_sc_hd__buf_2 place13 (.A(_04_),
    .X(net12));
 sky130_fd_sc_hd__dfrtp_1 \pre$_DFF_PP0_  (.D(_02_),
    .Q(net9),
    .RESET_B(net12),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfstp_1 \sync_first$_DFF_PP1_  (.D(net),
    .Q(sync_first),
    .SET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__conb_1 \sync_first$_DFF_PP1__1  (.LO(net));
 sky130_fd_sc_hd__dfstp_1 \sync_held$_DFF_PP1_  (.D(sync_first),
    .Q(sync_held),
    .SET_B(net12),
    .CLK(clknet_1_0__leaf_gclk));
endmodule
