`timescale 1ns / 1ps

module fc_counter_tb;

    localparam real ClockPeriod = 20.0;
    localparam int TimeoutCycles = 4096;
    localparam int SettleEdges = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        osc = 1'b0;
    logic [10:0] code;
    logic        done;

    int passed = 0;
    int failed = 0;
    int seed = 7;
    int unknowns = 0;
    bit watch_unknowns = 1'b0;

    fc_counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .osc_in(osc),
        .code(code),
        .done(done)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // oscillation source
    // the first SettleEdges periods are slow_period, the next eight period and the rest
    // fast_period, so a run that starts or ends on the wrong edge reads a different
    // code, and all three are equal for a steady oscillation
    real period = 0.0;
    real slow_period = 0.0;
    real fast_period = 0.0;
    real high_fraction = 0.35;
    bit  osc_enable = 1'b0;
    int  osc_edges = 0;
    real osc_length;

    function automatic real scheduled_period(int index);
        if (index <= SettleEdges)
            return slow_period;
        else if (index <= SettleEdges + 8)
            return period;
        else
            return fast_period;
    endfunction

    always begin
        wait (osc_enable);
        osc_edges = 0;
        fork
            forever begin
                osc_edges = osc_edges + 1;
                osc_length = scheduled_period(osc_edges);
                osc = 1'b1;
                #(high_fraction * osc_length);
                osc = 1'b0;
                #((1.0 - high_fraction) * osc_length);
            end
            wait (!osc_enable);
        join_any
        disable fork;
        osc = 1'b0;
    end

    // unknown outputs after the first reset
    always @(posedge clk or negedge clk)
        if (watch_unknowns && ($isunknown(code) || $isunknown(done)))
            unknowns = unknowns + 1;

    // helpers
    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed = passed + 1;
            $display("pass  %s", name);
        end else begin
            failed = failed + 1;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    function automatic real ideal_code(real osc_period);
        return 8.0 * osc_period / ClockPeriod;
    endfunction

    function automatic bit within_one(logic [10:0] value, real expected);
        real difference;
        if ($isunknown(value))
            return 1'b0;
        difference = real'(value) - expected;
        return difference <= 1.0 && difference >= -1.0;
    endfunction

    task automatic steady(input real osc_period);
        osc_enable = 1'b0;
        period = osc_period;
        slow_period = osc_period;
        fast_period = osc_period;
        #(($urandom(seed) % 1000) * ClockPeriod / 1000.0 + 50.0);
        seed = seed + 1;
        osc_enable = 1'b1;
    endtask

    task automatic stop_osc();
        osc_enable = 1'b0;
        #5;
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #2 start = 1'b1;
        @(posedge clk);
        #2 start = 1'b0;
    endtask

    task automatic raise_start();
        @(posedge clk);
        #2 start = 1'b1;
    endtask

    task automatic drop_start();
        @(posedge clk);
        #2 start = 1'b0;
    endtask

    task automatic wait_done(input int limit, output bit seen, output int cycles);
        seen = 1'b0;
        for (cycles = 0; cycles < limit; cycles++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic known_answer(input string name, input real osc_period);
        bit seen;
        int cycles;
        real expected;
        expected = ideal_code(osc_period);
        steady(osc_period);
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check(name, seen && within_one(code, expected),
              $sformatf("done %0b code %0d, expected %.2f", seen, code, expected));
    endtask

    initial begin
        bit seen;
        int cycles;
        logic [10:0] held;
        real expected;

        // reset before the first clock edge
        #1 rst_n = 1'b0;
        #2;
        check("reset_without_clock", done === 1'b0 && code === 11'd0,
              $sformatf("done %b code %b", done, code));
        #30 rst_n = 1'b1;
        #40;
        check("reset_state", done === 1'b0 && code === 11'd0,
              $sformatf("done %b code %b", done, code));
        watch_unknowns = 1'b1;

        // known answers at the three channel settings
        known_answer("code_bt", 3092.9);
        known_answer("code_dect", 1820.35);
        known_answer("code_wcdma", 630.45);
        known_answer("code_mid", 2000.0 / 3.0);

        // only the edges after the ignored ones count, eight periods of them
        stop_osc();
        slow_period = 1.5 * 3092.9;
        period = 3092.9;
        fast_period = 0.6 * 3092.9;
        pulse_start();
        #777 osc_enable = 1'b1;
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("settle_window", seen && within_one(code, ideal_code(period)),
              $sformatf("done %0b code %0d, expected %.2f", seen, code, ideal_code(period)));

        // saturation
        steady(5112.0);
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("near_full_scale", seen && within_one(code, ideal_code(5112.0)),
              $sformatf("done %0b code %0d, expected %.2f", seen, code, ideal_code(5112.0)));

        steady(6000.0);
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("saturation", seen && code === 11'd2047 && cycles < TimeoutCycles - 100,
              $sformatf("done %0b code %0d after %0d cycles", seen, code, cycles));

        // timeout without edges
        stop_osc();
        pulse_start();
        wait_done(TimeoutCycles - 20, seen, cycles);
        check("timeout_not_early", !seen, $sformatf("done after %0d cycles", cycles));
        wait_done(40, seen, cycles);
        check("timeout", seen && code === 11'd2047,
              $sformatf("done %0b code %0d", seen, code));

        // timeout when the oscillation stops during the measurement
        steady(1820.35);
        pulse_start();
        wait (osc_edges == SettleEdges + 4);
        stop_osc();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("timeout_lost_oscillation", seen && code === 11'd2047,
              $sformatf("done %0b code %0d", seen, code));

        // done clears on the clock after a new start and code holds until the result
        steady(630.45);
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        held = code;
        steady(1820.35);
        @(posedge clk);
        #2 start = 1'b1;
        @(posedge clk);
        #0.5;
        check("done_clears", done === 1'b0, $sformatf("done %b one clock after start", done));
        #1.5 start = 1'b0;
        wait_cycles(200);
        check("code_holds", code === held, $sformatf("code %0d, held %0d", code, held));
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("code_after_restart", seen && within_one(code, ideal_code(1820.35)),
              $sformatf("done %0b code %0d", seen, code));

        // done falls on the clock, not with start
        @(posedge clk);
        #2 start = 1'b1;
        @(negedge clk);
        check("done_until_clock", done === 1'b1, "done fell before the clock");
        drop_start();
        wait_done(TimeoutCycles + 10, seen, cycles);

        // a start held high measures once
        steady(1820.35);
        raise_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        held = code;
        check("held_start_first", seen && within_one(code, ideal_code(1820.35)),
              $sformatf("done %0b code %0d", seen, code));
        steady(630.45);
        wait_cycles(2 * TimeoutCycles);
        check("held_start_once", done === 1'b1 && code === held,
              $sformatf("done %b code %0d, held %0d", done, code, held));
        drop_start();
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("held_start_release", seen && within_one(code, ideal_code(630.45)),
              $sformatf("done %0b code %0d", seen, code));

        // starts during a run are ignored
        stop_osc();
        slow_period = 1.5 * 1820.35;
        period = 1820.35;
        fast_period = 0.6 * 1820.35;
        pulse_start();
        #313 osc_enable = 1'b1;
        wait (osc_edges == SettleEdges / 2);
        pulse_start();
        wait (osc_edges == SettleEdges + 4);
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("start_ignored_while_running", seen && within_one(code, ideal_code(period)),
              $sformatf("done %0b code %0d, expected %.2f", seen, code, ideal_code(period)));

        // reset in the middle of a run
        steady(1820.35);
        pulse_start();
        wait (osc_edges == SettleEdges + 4);
        #7.3 rst_n = 1'b0;
        #1;
        check("reset_clears", done === 1'b0 && code === 11'd0,
              $sformatf("done %b code %b", done, code));
        #101.1 rst_n = 1'b1;
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("reset_stops_run", !seen, "done without a start");
        pulse_start();
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("run_after_reset", seen && within_one(code, ideal_code(1820.35)),
              $sformatf("done %0b code %0d", seen, code));

        // a start held through reset is not a new request
        raise_start();
        #5.1 rst_n = 1'b0;
        #100.3 rst_n = 1'b1;
        wait_done(TimeoutCycles + 10, seen, cycles);
        check("start_held_through_reset", !seen, "done without a new start edge");
        drop_start();

        check("no_unknowns", unknowns == 0, $sformatf("%0d unknown samples", unknowns));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop;
        $finish;
    end

    // whole-run guard
    initial begin
        #200ms;
        $display("FAIL  guard: testbench did not finish");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $stop;
        $finish;
    end

endmodule
