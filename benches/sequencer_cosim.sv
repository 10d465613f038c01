// Top level of the sequencer for the d_cosim block of the carrier run, with the scalar pins of the
// routed netlist. ivlng hands the inputs in and the outputs out in the order declared here.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic a1,
    input  logic a2,
    input  logic slow,
    input  logic d0,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    input  logic d4,
    input  logic d5,
    output logic wl0,
    output logic wl1,
    output logic wl2,
    output logic wl3,
    output logic mod,
    output logic rate_slow
);

    // The shim sets every input to 0 before the first time step, which the RTL does not see as a
    // falling edge of rst_n, so its registers would stay X. We hold reset released for the first
    // picosecond and then pass rst_n on, which gives the RTL the falling edge that the cells see.
    logic started = 1'b0;
    logic reset_n;

    initial #0.001 started = 1'b1;
    assign reset_n = started ? rst_n : 1'b1;

    sequencer logic_core (
        .clk      (clk),
        .rst_n    (reset_n),
        .a1       (a1),
        .a2       (a2),
        .slow     (slow),
        .d        ({d5, d4, d3, d2, d1, d0}),
        .wl       ({wl3, wl2, wl1, wl0}),
        .mod      (mod),
        .rate_slow(rate_slow)
    );

endmodule
