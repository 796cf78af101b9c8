`timescale 1ns / 1ps

module hg_seq #(
    parameter int PDB_CYCLE = 2,
    parameter int PRE_CYCLE = 14,
    parameter int RELEASE_CYCLE = 54,
    parameter int LEN_CYCLE = 60,
    parameter int VALID_CYCLE = 100      // data correct from cycle 77 at ss_cold in the wake bench
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic pdb,
    output logic hold,
    output logic pre,
    output logic len,
    output logic dvalid
);

    // the synchroniser fixes pdb at cycle 2, and the counter starts one cycle later
    localparam int OFFSET = PDB_CYCLE;
    localparam int WIDTH = $clog2(VALID_CYCLE);

    logic stop;
    logic halt;
    logic gclk;
    logic sync_first;
    logic sync_held;
    logic counting;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign stop = pd | ~rst_n;

    // clock gate
    // PH0 meets this OR gate first. halt is set only by a rising edge of gclk, while PH0 is
    // high, so stopping the clock never makes an edge. No flop needs that edge, because a
    // stop sets every output at once. A release clears halt at once, so with PH0 low gclk
    // falls to PH0 and the next edge may be a runt. On that edge only sync_first can
    // change, since every other flop loads the value that it already holds.
    assign gclk = clk | halt;

    always_ff @(posedge gclk or negedge stop) begin
        if (!stop)
            halt <= 1'b0;
        else
            halt <= 1'b1;
    end

    // release synchroniser
    always_ff @(posedge gclk or posedge stop) begin
        if (stop) begin
            sync_first <= 1'b1;
            sync_held <= 1'b1;
        end else begin
            sync_first <= 1'b0;
            sync_held <= sync_first;
        end
    end

    // cycle counter
    assign counting = ~sync_held;
    assign count_next = (count == WIDTH'(VALID_CYCLE - OFFSET)) ? count : count + 1'b1;

    always_ff @(posedge gclk or posedge stop) begin
        if (stop)
            count <= '0;
        else if (!counting)
            count <= '0;
        else
            count <= count_next;
    end

    // every output takes the power-down state as soon as pd or reset is asserted, and
    // holds it with gclk stopped
    always_ff @(posedge gclk or posedge stop) begin
        if (stop) begin
            pdb <= 1'b0;
            hold <= 1'b1;
            pre <= 1'b0;
            len <= 1'b0;
            dvalid <= 1'b0;
        end else begin
            pdb <= !sync_first;
            hold <= !(counting && count_next >= WIDTH'(RELEASE_CYCLE - OFFSET));
            pre <= counting && count_next >= WIDTH'(PRE_CYCLE - OFFSET)
                   && count_next < WIDTH'(RELEASE_CYCLE - OFFSET);
            len <= counting && count_next >= WIDTH'(LEN_CYCLE - OFFSET);
            dvalid <= counting && count_next >= WIDTH'(VALID_CYCLE - OFFSET);
        end
    end

endmodule
