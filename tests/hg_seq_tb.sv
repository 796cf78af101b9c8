`timescale 1ns / 1ps

module hg_seq_tb;

    localparam realtime HALF = 2.0;
    localparam logic [4:0] ASLEEP = 5'b01000;   // {pdb, hold, pre, len, dvalid}

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic pdb, hold, pre, len, dvalid;

    int failures = 0;
    realtime pd_since = 0.0;

    hg_seq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .pdb(pdb),
        .hold(hold),
        .pre(pre),
        .len(len),
        .dvalid(dvalid)
    );

    // PH0 rises at 2, 6, 10 ns and so on, and stays low while clock_on is 0
    always begin
        #HALF clk = clock_on;
        #HALF clk = 1'b0;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%0.3f ns: %s (pdb hold pre len dvalid = %b)", $realtime, what,
                     {pdb, hold, pre, len, dvalid});
    endtask

    function automatic logic [4:0] expected(input int cycle);
        expected = {cycle >= 2, cycle < 54, cycle >= 14 && cycle < 54, cycle >= 60,
                    cycle >= sequencer.VALID_CYCLE};
    endfunction

    // power-down state from 10 ps after pd rises, sampled between the 50 ps steps that pd moves on
    always @(posedge pd) pd_since = $realtime;

    initial #0.025 forever #0.05
        if (pd === 1'b1 && $realtime - pd_since >= 0.01 && {pdb, hold, pre, len, dvalid} !== ASLEEP)
            fail("outputs left the power-down state while pd is high");

    // the gated clock may rise only with PH0, and must stop in power-down
    always @(posedge sequencer.gclk) begin
        if (clk !== 1'b1)
            fail("gated clock rose while PH0 is low");
        if (pd === 1'b1 && $realtime - pd_since > 4 * HALF + 0.1)
            fail("gated clock still running in power-down");
    end

    // outputs after each PH0 edge of a wake, from the first edge after the release
    task automatic check_wake(input int cycles);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge clk);
            #(HALF / 2);
            if ({pdb, hold, pre, len, dvalid} !== expected(cycle))
                fail($sformatf("cycle %0d: expected %b", cycle, expected(cycle)));
        end
    endtask

    task automatic report(input string name, input int earlier);
        $display("%s: %0d failures", name, failures - earlier);
    endtask

    task automatic release_at(input realtime at);
        if (at < $realtime)
            fail($sformatf("the previous case ran past %0.3f ns", at));
        #(at - $realtime);
        pd = 1'b0;
    endtask

    task automatic raise_at(input realtime at);
        if (at < $realtime)
            fail($sformatf("the previous case ran past %0.3f ns", at));
        #(at - $realtime);
        pd = 1'b1;
    endtask

    // reset and pd get real edges, as in the wake bench
    initial begin
        int earlier;

        earlier = failures;
        #1;
        rst_n = 1'b0;
        pd = 1'b1;
        #4 rst_n = 1'b1;
        release_at(20.0);
        check_wake(sequencer.VALID_CYCLE + 5);
        report("reset and normal wake", earlier);

        earlier = failures;
        raise_at(1000.0);
        release_at(1020.0);
        raise_at(1025.0);
        release_at(1249.0);
        check_wake(sequencer.VALID_CYCLE + 5);
        report("pd pulse in the second cycle, PH0 running", earlier);

        earlier = failures;
        raise_at(2000.0);
        release_at(2020.0);
        raise_at(2025.0);
        clock_on = 1'b0;
        #225;
        report("pd pulse in the second cycle, PH0 stopped after pd", earlier);

        earlier = failures;
        release_at(2300.0);
        #100;
        if ({pdb, hold, pre, len, dvalid} !== ASLEEP)
            fail("outputs moved without PH0");
        clock_on = 1'b1;
        check_wake(sequencer.VALID_CYCLE + 5);
        report("release with PH0 stopped", earlier);

        earlier = failures;
        raise_at(4000.0);
        release_at(4020.0);
        raise_at(4245.0);
        release_at(4245.5);
        check_wake(sequencer.VALID_CYCLE + 5);
        report("pd pulse shorter than a cycle, after cycle 56", earlier);

        earlier = failures;
        raise_at(6000.0);
        release_at(6021.95);
        check_wake(sequencer.VALID_CYCLE + 5);
        report("runt first edge", earlier);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
