// Accumulator with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module lisfrac_loop_cosim (
    input  logic [12:0] din,    // {rst_n, clk, gated, q4..q0, s4..s0}
    output logic [4:0]  dout    // {carry, nsel1, nsel0, arm, ungated}
);

    // The integer part stays at 17 in the loop runs, so it is not brought out.
    localparam logic [4:0] NINT = 5'd17;

    lisfrac_accum accum (
        .clk    (din[11]),
        .rst_n  (din[12]),
        .s      (din[4:0]),
        .q      (din[9:5]),
        .nint   (NINT),
        .gated  (din[10]),
        .carry  (dout[4]),
        .nsel   (dout[3:2]),
        .arm    (dout[1]),
        .ungated(dout[0])
    );

endmodule
