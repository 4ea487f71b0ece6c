// Change retiming flop: set at the falling reference edge while armed, cleared at the falling div.
`timescale 1ns / 1fs

module change_flop_rn (
    input  logic ref_clk,
    input  logic div,
    input  logic arm,
    input  logic ungated,
    output logic change
);
    // The flop holds whichever of its set and clear came last, and a clear wins a tie.
    real set_ns = -1.0, clear_ns = 0.0;

    always @(negedge ref_clk) if (arm === 1'b1) set_ns = $realtime;
    always @(negedge div) clear_ns = $realtime;

    assign change = (set_ns > clear_ns) | (ungated === 1'b1);

endmodule
