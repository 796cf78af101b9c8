`timescale 1ns / 1ps

module seq_reset;

    localparam realtime HALF = 2.0;
    localparam int CASES = 4;
    localparam int OUTPUTS = 6;

    logic grid = 1'b0;
    logic [CASES-1:0] clock_known = '0;
    logic [CASES-1:0] clk;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] pd;
    logic [CASES-1:0] armed = '0;
    logic [OUTPUTS*CASES-1:0] outputs;

    int unknowns = 0;
    int samples = 0;

    always begin
        #HALF grid = 1'b1;
        #HALF grid = 1'b0;
    end

    for (genvar i = 0; i < CASES; i++) begin : bench
        assign clk[i] = clock_known[i] ? grid : 1'bx;

        hg_seq sequencer (
            .clk(clk[i]),
            .rst_n(rst_n[i]),
            .pd(pd[i]),
            .pdb(outputs[OUTPUTS*i+5]),
            .hold(outputs[OUTPUTS*i+4]),
            .pre(outputs[OUTPUTS*i+3]),
            .acq(outputs[OUTPUTS*i+2]),
            .len(outputs[OUTPUTS*i+1]),
            .dvalid(outputs[OUTPUTS*i])
        );
    end

    task automatic count_unknowns;
        for (int i = 0; i < CASES; i++) begin
            if (rst_n[i] === 1'b0)
                armed[i] = 1'b1;
            if (armed[i])
                for (int bit_index = OUTPUTS * i; bit_index < OUTPUTS * (i + 1); bit_index++) begin
                    samples++;
                    if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                        unknowns++;
                        if (unknowns <= 20)
                            $display("%0.3f ns, case %0d: output %0d is %b", $realtime, i, bit_index - OUTPUTS * i,
                                     outputs[bit_index]);
                    end
                end
        end
    endtask

    // every 100 ps, and 1 ps after every change
    initial begin
        #0.05;
        forever begin
            count_unknowns();
            #0.1;
        end
    end

    always @(outputs, rst_n, pd, clk) begin
        #0.001;
        count_unknowns();
    end

    // PH0, reset and pd unknown until reset, PH0 known only after the release
    initial begin
        #3 rst_n[0] = 1'b0;
        #2 pd[0] = 1'b1;
        #5 clock_known[0] = 1'b1;
        #5.3 rst_n[0] = 1'b1;
        #25 pd[0] = 1'b0;
        #600 pd[0] = 1'b1;
        #0.5 pd[0] = 1'b0;
    end

    // PH0 running and pd low from the start, reset unknown until 1.3 ns, a wake from reset alone
    initial begin
        clock_known[1] = 1'b1;
        pd[1] = 1'b0;
        #1.3 rst_n[1] = 1'b0;
        #11.8 rst_n[1] = 1'b1;
        #500 rst_n[1] = 1'b0;
        #0.3 rst_n[1] = 1'b1;
    end

    // reset asserted while PH0 is high, pd unknown until after it
    initial begin
        clock_known[2] = 1'b1;
        #2.5 rst_n[2] = 1'b0;
        #6.2 pd[2] = 1'b1;
        #11.8 rst_n[2] = 1'b1;
        #30 pd[2] = 1'b0;
    end

    // pd high and reset low from time zero, as at power-up
    initial begin
        clock_known[3] = 1'b1;
        pd[3] = 1'b1;
        rst_n[3] = 1'b0;
        #9.7 rst_n[3] = 1'b1;
        #40 pd[3] = 1'b0;
    end

    initial begin
        #1500;
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
