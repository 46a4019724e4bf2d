`timescale 1ns / 1ps

// port order is the order of the d_cosim input and output vectors
module fc_counter_check (
    input  logic        clk,
    input  logic        osc_in,
    output logic        test_en,
    output logic [10:0] code,
    output logic        done
);

    localparam real ClockPeriod = 20.0;
    localparam real ClockTolerance = 0.001;
    localparam int SettleEdges = 5;
    localparam int Periods = 8;
    localparam int OpenEdge = SettleEdges + 1;
    localparam int CloseEdge = OpenEdge + Periods;
    localparam int LastEdge = CloseEdge + 2;
    localparam int TimeoutCycles = 4096;
    localparam int QuietCycles = 4;

    logic rst_n = 1'bx;
    logic start = 1'b0;

    fc_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .osc_in(osc_in),
        .code(code),
        .done(done)
    );

    initial test_en = 1'b0;

    // osc_in rising edges, timed from the start decision on
    real rise_times [$];
    real last_rise = -1.0e9;
    bit  armed = 1'b0;
    int  rises = 0;

    always @(posedge osc_in) begin
        last_rise = $realtime;
        if (armed) begin
            rise_times.push_back($realtime);
            rises = rises + 1;
        end
    end

    // clock period over the run
    real first_clock = 0.0;
    real last_clock = 0.0;
    int  clocks = 0;

    always @(posedge clk)
        if (armed && done !== 1'b1) begin
            if (clocks == 0)
                first_clock = $realtime;
            last_clock = $realtime;
            clocks = clocks + 1;
        end

    // unknown outputs once reset is asserted
    int unknowns = 0;

    always @(posedge clk or negedge clk)
        if (rst_n === 1'b0 || rst_n === 1'b1)
            if ($isunknown(code) || $isunknown(done))
                unknowns = unknowns + 1;

    int failures = 0;

    task automatic fail(input string detail);
        failures = failures + 1;
        $display("fc_counter_check FAIL %s", detail);
    endtask

    initial begin
        int edges_at_done;
        real window;
        real clock_period;
        real expected;
        real error;
        bit  seen;
        int  shown;

        // reset from power-up, released between clock edges
        #1 rst_n = 1'b0;
        repeat (10) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (10) @(posedge clk);

        // start together with test_en, once osc_in has been quiet for a few cycles, so
        // that every edge the counter takes comes after the decision below
        while ($realtime - last_rise < QuietCycles * ClockPeriod)
            @(posedge clk);
        armed = 1'b1;
        #2;
        test_en = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #2 start = 1'b0;

        // done, or two edges past the closing one, or 64 cycles past the counter's timeout
        seen = 1'b0;
        fork
            begin
                wait (done === 1'b1);
                seen = 1'b1;
            end
            wait (rises >= LastEdge);
            repeat (TimeoutCycles + 64) @(posedge clk);
        join_any
        disable fork;
        edges_at_done = rises;

        // a run that closed early is still held against the whole window
        if (seen && rises > 1 && rises < CloseEdge) begin
            fork
                wait (rises >= CloseEdge);
                repeat (TimeoutCycles) @(posedge clk);
            join_any
            disable fork;
        end

        // result against eight periods of the same run
        window = 0.0;
        expected = 0.0;
        clock_period = 0.0;
        if (clocks > 1)
            clock_period = (last_clock - first_clock) / (clocks - 1);
        if (rises >= CloseEdge) begin
            window = rise_times[CloseEdge - 1] - rise_times[OpenEdge - 1];
            expected = window / ClockPeriod;
        end

        if (!seen)
            fail($sformatf("no done after %0d edges", edges_at_done));
        else if (edges_at_done < CloseEdge)
            fail($sformatf("done after %0d edges, before edge %0d", edges_at_done, CloseEdge));
        else if (edges_at_done > CloseEdge)
            fail($sformatf("done after %0d edges, later than edge %0d", edges_at_done, CloseEdge));
        if (seen && rises >= CloseEdge) begin
            error = real'(code) - expected;
            if ($isunknown(code) || error > 1.0 || error < -1.0)
                fail($sformatf("code %0d, expected %.3f", code, expected));
        end
        if (clock_period < ClockPeriod * (1.0 - ClockTolerance)
                || clock_period > ClockPeriod * (1.0 + ClockTolerance))
            fail($sformatf("clock period %.4f ns", clock_period));
        if (unknowns > 0)
            fail($sformatf("%0d unknown output samples", unknowns));

        // an unknown code prints as -1, so the line stays readable
        shown = $isunknown(code) ? -1 : int'(code);
        $display("fc_counter_check code %0d expected %.3f period %.4f clock %.5f edges %0d unknowns %0d failures %0d",
                 shown, expected, window / Periods, clock_period, edges_at_done, unknowns, failures);
    end

endmodule
