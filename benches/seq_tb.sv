`timescale 1ns / 1ps

module seq_tb;

    localparam realtime HALF = 2.0;

    realtime phases[2] = '{0.5, 2.5};
    realtime widths[4] = '{0.05, 0.5, 1.3, 3.3};
    int counts[$];
    int steps[$];
    int wake;

    logic grid = 1'b0;
    logic clock_on = 1'b1;
    logic runt = 1'b0;
    logic clk;
    logic rst_n;
    logic pd;
    logic [5:0] got;
    logic [5:0] want;

    int failures = 0;
    int checks = 0;
    int case_start = 0;
    int gated_edges = 0;
    logic checking = 1'b0;
    string case_name = "";

    assign clk = grid | runt;

    hg_seq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .pdb(got[5]),
        .hold(got[4]),
        .pre(got[3]),
        .acq(got[2]),
        .len(got[1]),
        .dvalid(got[0])
    );

    hg_seq_model model (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .outputs(want)
    );

    // PH0 rises at 2, 6, 10 ns and so on, and stays low while clock_on is 0
    always begin
        #HALF grid = clock_on;
        #HALF grid = 1'b0;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%0.3f ns, %s: %s", $realtime, case_name, what);
    endtask

    // every change from the first reset on is compared 1 ps later, so no two stimuli may be
    // closer than that
    always @(negedge rst_n)
        checking = 1'b1;

    always @(clk, rst_n, pd, got, want) begin
        #0.001;
        if (checking)
            checks++;
        if (checking && got !== want)
            fail($sformatf("pdb hold pre acq len dvalid %b against the model's %b", got, want));
    end

    // gated clock
    always @(posedge pd, negedge rst_n)
        gated_edges = 0;

    always @(posedge sequencer.gclk) begin
        if (clk !== 1'b1)
            fail("gated clock rose while PH0 is low");
        if (pd !== 1'b0 || rst_n !== 1'b1) begin
            gated_edges++;
            if (gated_edges > 1)
                fail("gated clock still running in power-down");
        end
    end

    task automatic start_case(input string name);
        if (case_name != "")
            $display("%s: %0d failures", case_name, failures - case_start);
        case_name = name;
        case_start = failures;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic add_step(input int step);
        if (step < 1)
            return;
        foreach (steps[s])
            if (steps[s] == step)
                return;
        steps.push_back(step);
    endtask

    // the model's counts, each with its neighbours, the middle of every step and a wake
    // that has settled
    task automatic plan_steps;
        counts = '{model.BIAS_ON, model.PRESET, model.ACQUIRE, model.CLAMP, model.RELEASE, model.LATCH_ON,
                   model.VALID};
        wake = model.VALID;
        add_step(1);
        foreach (counts[c]) begin
            add_step(counts[c] - 1);
            add_step(counts[c]);
            add_step(counts[c] + 1);
            if (c > 0)
                add_step((counts[c - 1] + counts[c]) / 2);
        end
        add_step(wake + 3);
    endtask

    initial begin
        plan_steps();

        start_case("reset and whole wake");
        #1 rst_n = 1'b0;
        pd = 1'b1;
        #4 rst_n = 1'b1;
        #15.3 pd = 1'b0;
        cycles(wake + 10);

        foreach (phases[p]) begin
            start_case($sformatf("pd in every cycle, PH0 running, %0.1f ns after its edge", phases[p]));
            #(phases[p]) pd = 1'b1;
            #9 pd = 1'b0;
            for (int k = 1; k <= wake + 2; k++) begin
                cycles(k);
                #(phases[p]) pd = 1'b1;
                #9 pd = 1'b0;
            end
        end

        foreach (phases[p]) begin
            start_case($sformatf("pd in every cycle, PH0 stopped after pd, released stopped, %0.1f ns after its edge",
                                 phases[p]));
            for (int k = 1; k <= wake + 2; k++) begin
                cycles(k);
                #(phases[p]) pd = 1'b1;
                #0.7 clock_on = 1'b0;
                #30 pd = 1'b0;
                #20 clock_on = 1'b1;
            end
        end

        start_case("release with PH0 stopped, whole wake");
        cycles(3);
        #0.5 pd = 1'b1;
        #0.7 clock_on = 1'b0;
        #50 pd = 1'b0;
        #100 clock_on = 1'b1;
        cycles(wake + 5);

        start_case("pd pulses shorter than a cycle");
        foreach (widths[w])
            foreach (phases[p])
                foreach (steps[s]) begin
                    cycles(steps[s]);
                    #(phases[p]) pd = 1'b1;
                    #(widths[w]) pd = 1'b0;
                end

        start_case("reset pulses during a wake");
        foreach (phases[p])
            foreach (steps[s]) begin
                cycles(steps[s]);
                #(phases[p]) rst_n = 1'b0;
                #1 rst_n = 1'b1;
            end

        // a release 50 ps before PH0 rises gives the gated clock a 50 ps low pulse
        start_case("runt first edge of the gated clock");
        cycles(3);
        #0.5 pd = 1'b1;
        @(posedge clk);
        #3.95 pd = 1'b0;
        cycles(wake + 5);

        start_case("release 50 ps after PH0 rises");
        #0.5 pd = 1'b1;
        @(posedge clk);
        #0.05 pd = 1'b0;
        cycles(wake + 5);

        start_case("runt first edge of PH0");
        #0.5 pd = 1'b1;
        #0.7 clock_on = 1'b0;
        #10 runt = 1'b1;
        #0.1 runt = 1'b0;
        #10 pd = 1'b0;
        #10 runt = 1'b1;
        #0.1 runt = 1'b0;
        #10 clock_on = 1'b1;
        cycles(wake + 5);

        start_case("end");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that stops advancing fails instead of running on
    initial begin
        #1ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $fatal(1, "time-out");
    end

endmodule
