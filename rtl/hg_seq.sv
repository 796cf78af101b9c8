`timescale 1ns / 1ps

module hg_seq #(
    parameter int PDB_CYCLE = 2,
    parameter int PRE_CYCLE = 14,
    parameter int RELEASE_CYCLE = 54,
    parameter int LEN_CYCLE = 60,
    parameter int VALID_CYCLE = 160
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
    logic busy;
    logic run;
    logic gclk;
    logic sync_first;
    logic sync_held;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign stop = pd | ~rst_n;

    // clock gate
    // An OR gate is the first gate on clk: enable moves only after a rising edge or
    // asynchronously on release, and neither can cut a pulse into an extra edge.
    assign busy = pdb | ~hold | pre;
    assign run = ~stop | busy;
    assign gclk = clk | ~run;

    // release synchroniser, set at once by pd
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
    assign count_next = (count == WIDTH'(VALID_CYCLE - OFFSET)) ? count : count + 1'b1;

    always_ff @(posedge gclk or posedge sync_held) begin
        if (sync_held)
            count <= '0;
        else
            count <= count_next;
    end

    // analog controls follow a stop by one cycle
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            pdb <= 1'b0;
            hold <= 1'b1;
            pre <= 1'b0;
        end else if (sync_first) begin
            pdb <= 1'b0;
            hold <= 1'b1;
            pre <= 1'b0;
        end else begin
            pdb <= 1'b1;
            hold <= !sync_held && count_next >= WIDTH'(RELEASE_CYCLE - OFFSET) ? 1'b0 : 1'b1;
            pre <= !sync_held && count_next >= WIDTH'(PRE_CYCLE - OFFSET)
                   && count_next < WIDTH'(RELEASE_CYCLE - OFFSET);
        end
    end

    // data path controls fall at once with a stop
    always_ff @(posedge gclk or posedge sync_held) begin
        if (sync_held) begin
            len <= 1'b0;
            dvalid <= 1'b0;
        end else begin
            len <= count_next >= WIDTH'(LEN_CYCLE - OFFSET);
            dvalid <= count_next >= WIDTH'(VALID_CYCLE - OFFSET);
        end
    end

endmodule
