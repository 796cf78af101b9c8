`timescale 1ns / 1ps

// one input and one output vector, because d_cosim may reorder scalar ports
module hg_seq_cosim (
    input  logic [2:0] din,
    output logic [4:0] dout
);

    hg_seq sequencer (
        .clk(din[0]),
        .pd(din[1]),
        .rst_n(din[2]),
        .pdb(dout[0]),
        .hold(dout[1]),
        .pre(dout[2]),
        .len(dout[3]),
        .dvalid(dout[4])
    );

endmodule
