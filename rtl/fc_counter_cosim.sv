`timescale 1ns / 1ps

// port order is the order of the d_cosim input and output vectors
module fc_counter_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_in,
    output logic [10:0] code,
    output logic        done
);

    fc_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .osc_in(osc_in),
        .code(code),
        .done(done)
    );

endmodule
