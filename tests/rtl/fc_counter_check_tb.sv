`timescale 1ns / 1ps

module fc_counter_check_tb;

    parameter real ClockPeriod = 20.0;
    parameter real SettlePeriod = 3092.9;
    parameter real Period = 3092.9;
    parameter real LatePeriod = 3092.9;
    parameter real HighFraction = 0.35;
    parameter int Oscillates = 1;
    parameter real Stop = 100000.0;

    logic        clk = 1'b0;
    logic        osc = 1'b0;
    logic        test_en;
    logic [10:0] code;
    logic        done;

    fc_counter_check check (
        .clk(clk),
        .osc_in(osc),
        .test_en(test_en),
        .code(code),
        .done(done)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // periods 1 to 5 are the settling ones, 6 to 13 the counted ones
    initial begin
        int edges;
        real length;
        edges = 0;
        wait (test_en === 1'b1);
        #37.3;
        if (Oscillates != 0)
            forever begin
                edges = edges + 1;
                if (edges <= 5)
                    length = SettlePeriod;
                else if (edges <= 13)
                    length = Period;
                else
                    length = LatePeriod;
                osc = 1'b1;
                #(HighFraction * length);
                osc = 1'b0;
                #((1.0 - HighFraction) * length);
            end
    end

    initial begin
        #(Stop);
        $finish;
    end

endmodule
