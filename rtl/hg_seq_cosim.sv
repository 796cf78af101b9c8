`timescale 1ns / 1ps

// one input and one output vector, because d_cosim may reorder scalar ports
module hg_seq_cosim (
    input  logic [2:0] din,
    output logic [5:0] dout
);

    // When ngspice rejects a time step after an input event, d_cosim sees the
    // clock fall back and rise again within one step. Changes closer than
    // 0.3 ns to the last accepted one are dropped; PH0 is 2 ns high and low.
    localparam realtime SETTLE = 0.3;

    logic clk = 1'b0;
    realtime last_change = -1.0;

    always @(din[0]) begin
        if (din[0] !== clk && $realtime - last_change > SETTLE) begin
            clk = din[0];
            last_change = $realtime;
        end
    end

    hg_seq sequencer (
        .clk(clk),
        .pd(din[1]),
        .rst_n(din[2]),
        .pdb(dout[0]),
        .hold(dout[1]),
        .pre(dout[2]),
        .acq(dout[3]),
        .len(dout[4]),
        .dvalid(dout[5])
    );

endmodule
