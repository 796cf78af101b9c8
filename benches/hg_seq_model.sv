`timescale 1ns / 1ps

// behavioural wake sequence, from the cycle table of the datasheet
module hg_seq_model #(
    parameter int BIAS_ON = 2,
    parameter int PRESET = 4,
    parameter int ACQUIRE = 8,
    parameter int CLAMP = 50,
    parameter int RELEASE = 52,
    parameter int LATCH_ON = 58,
    parameter int VALID = 100
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic [5:0] outputs      // {pdb, hold, pre, acq, len, dvalid}
);

    logic asleep;
    int cycle = 0;

    assign asleep = pd !== 1'b0 || rst_n !== 1'b1;

    always @(posedge asleep)
        cycle = 0;

    always @(posedge clk)
        if (!asleep && cycle < VALID)
            cycle = cycle + 1;

    assign outputs = asleep ? 6'b010000
                            : {cycle >= BIAS_ON,
                               cycle < ACQUIRE || (cycle >= CLAMP && cycle < RELEASE),
                               cycle >= PRESET && cycle < ACQUIRE,
                               cycle >= ACQUIRE && cycle < CLAMP,
                               cycle >= LATCH_ON,
                               cycle >= VALID};

endmodule
