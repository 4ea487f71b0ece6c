// Pass-transistor 2:1 multiplexer: the clock while change is high, ground otherwise.
`timescale 1ns / 1fs

module gate_mux_rn (
    input  logic clk_in,
    input  logic change,
    output logic clk_out
);
    assign clk_out = clk_in & change;
endmodule
