`timescale 1ns / 1ps

module hg_seq #(
    parameter int PDB_CYCLE = 2,
    parameter int PRE_CYCLE = 4,
    parameter int ACQ_CYCLE = 8,
    parameter int CLAMP_CYCLE = 50,
    parameter int RELEASE_CYCLE = 52,
    parameter int LEN_CYCLE = 58,
    parameter int VALID_CYCLE = 100
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic pdb,
    output logic hold,
    output logic pre,
    output logic acq,
    output logic len,
    output logic dvalid
);

    // the synchroniser fixes pdb at cycle 2, and the counter starts one cycle later
    localparam int OFFSET = PDB_CYCLE;
    localparam int LEAD = OFFSET + 1;
    localparam int WIDTH = $clog2(VALID_CYCLE);

    // counts in the order of the wake
    if (PDB_CYCLE != 2 || PRE_CYCLE <= PDB_CYCLE || ACQ_CYCLE <= PRE_CYCLE || CLAMP_CYCLE <= ACQ_CYCLE
        || RELEASE_CYCLE <= CLAMP_CYCLE || LEN_CYCLE < RELEASE_CYCLE || VALID_CYCLE < LEN_CYCLE)
        $error("hg_seq: PDB_CYCLE must be 2 and the other counts must follow it in the order of the wake");

    logic stop;
    logic halt;
    logic gclk;
    logic sync_first;
    logic sync_held;
    logic counting;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic reached_pre;
    logic reached_acq;
    logic reached_clamp;
    logic reached_release;
    logic reached_len;
    logic reached_valid;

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

    // The edge of cycle N finds count at N - LEAD. Comparing count rather than count_next
    // keeps the incrementer out of the outputs' setup paths.
    assign reached_pre = counting && count >= WIDTH'(PRE_CYCLE - LEAD);
    assign reached_acq = counting && count >= WIDTH'(ACQ_CYCLE - LEAD);
    assign reached_clamp = counting && count >= WIDTH'(CLAMP_CYCLE - LEAD);
    assign reached_release = counting && count >= WIDTH'(RELEASE_CYCLE - LEAD);
    assign reached_len = counting && count >= WIDTH'(LEN_CYCLE - LEAD);
    assign reached_valid = counting && count >= WIDTH'(VALID_CYCLE - LEAD);

    // every output takes the power-down state as soon as pd or reset is asserted, and
    // holds it with gclk stopped. hold and acq are loaded on the same edge, so before
    // CLAMP_CYCLE the clamps are open exactly while the sink is diode-connected.
    always_ff @(posedge gclk or posedge stop) begin
        if (stop) begin
            pdb <= 1'b0;
            hold <= 1'b1;
            pre <= 1'b0;
            acq <= 1'b0;
            len <= 1'b0;
            dvalid <= 1'b0;
        end else begin
            pdb <= !sync_first;
            hold <= !reached_acq || (reached_clamp && !reached_release);
            pre <= reached_pre && !reached_acq;
            acq <= reached_acq && !reached_clamp;
            len <= reached_len;
            dvalid <= reached_valid;
        end
    end

endmodule
