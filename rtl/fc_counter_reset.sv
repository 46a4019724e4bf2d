`timescale 1ns / 1ps

module fc_counter_reset;

    localparam real ClockPeriod = 20.0;
    localparam int Held = 8;
    localparam int Clocked = 4;
    localparam int Instances = Held + Clocked;

    logic rst_n = 1'bx;
    logic clk = 1'b0;
    logic [10:0] code [Instances];
    logic        done [Instances];

    int samples = 0;
    int unknowns = 0;

    always #(ClockPeriod / 2) clk = ~clk;

    // inputs held at every combination of levels, clock included
    for (genvar i = 0; i < Held; i++) begin : held
        localparam logic ClockLevel = 1'((i >> 2) & 1);
        localparam logic StartLevel = 1'((i >> 1) & 1);
        localparam logic OscLevel = 1'(i & 1);
        fc_counter dut (
            .clk(ClockLevel),
            .rst_n(rst_n),
            .start(StartLevel),
            .osc_in(OscLevel),
            .code(code[i]),
            .done(done[i])
        );
    end

    // running clock, start and osc_in held
    for (genvar i = 0; i < Clocked; i++) begin : clocked
        localparam logic StartLevel = 1'((i >> 1) & 1);
        localparam logic OscLevel = 1'(i & 1);
        fc_counter dut (
            .clk(clk),
            .rst_n(rst_n),
            .start(StartLevel),
            .osc_in(OscLevel),
            .code(code[Held + i]),
            .done(done[Held + i])
        );
    end

    task automatic sample(input string phase);
        for (int i = 0; i < Instances; i++) begin
            samples = samples + 1;
            if ($isunknown(code[i]) || $isunknown(done[i])) begin
                unknowns = unknowns + 1;
                $display("unknown  %s  instance %0d  code %b  done %b", phase, i, code[i], done[i]);
            end
        end
    endtask

    initial begin
        // asserted from power-up, where every flop is unknown
        #3.3 rst_n = 1'b0;
        #0.1 sample("asserted");
        repeat (4) #(ClockPeriod * 0.7) sample("during");

        // released between clock edges, then clocked for a while
        #3.1 rst_n = 1'b1;
        #0.1 sample("released");
        repeat (200) begin
            @(posedge clk);
            #1 sample("after");
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
