`timescale 1ns / 1ps

// behavioural wake sequence, from the cycle table of the datasheet
module hg_seq_model (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic [4:0] outputs      // {pdb, hold, pre, len, dvalid}
);

    localparam int BIAS_ON = 2;
    localparam int PRESET = 14;
    localparam int RELEASE = 54;
    localparam int LATCH_ON = 60;
    localparam int VALID = 100;

    logic asleep;
    int cycle = 0;

    assign asleep = pd !== 1'b0 || rst_n !== 1'b1;

    always @(posedge asleep)
        cycle = 0;

    always @(posedge clk)
        if (!asleep && cycle < VALID)
            cycle = cycle + 1;

    assign outputs = asleep ? 5'b01000
                            : {cycle >= BIAS_ON, cycle < RELEASE, cycle >= PRESET && cycle < RELEASE,
                               cycle >= LATCH_ON, cycle >= VALID};

endmodule
