// Hand-written routed netlist of a clock gate with a tie and a filler, the input of
// tests/test_seq_netlist.py; its cells are those of seq_netlist_kit.spice
module clock_gate (clk,
    gclk,
    stop);
 input clk;
 output gclk;
 input stop;

 wire \halt ;
 wire one;

 tc_tie tie (.HI(one));
 tc_dff \halt$_DFF_PN0_  (.Q(halt),
    .D(one),
    .RESET_B(stop),
    .CLK(gclk));
 tc_or2 gate (.X(gclk),
    .B(halt),
    .A(clk));
 tc_fill FILLER_0_1 ();
endmodule
