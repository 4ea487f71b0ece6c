// Divide-by-2 to the LO, carried as a frequency because nothing downstream needs its edges.
`timescale 1ns / 1fs

module div2_rn (
    input  real vco_hz,
    output real lo_hz
);
    assign lo_hz = vco_hz / 2.0;
endmodule
