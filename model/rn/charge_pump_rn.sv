// Current-steering pump: up sinks from cp, dn sources into it, code times the LSB.
`timescale 1ns / 1fs

module charge_pump_rn (
    input  logic       up,
    input  logic       dn,
    input  logic [7:0] code,
    input  logic       ungated,
    input  logic       biased,
    input  real        cp,
    output real        current_a,        // into cp
    output real        fixed_charge_c    // running sum of the fixed charge a comparison
);
    import lisfrac_rn_pkg::*;

    // TESTBENCH SETTINGS
    real mismatch = 0.0;                  // (source - sink) / mean

    // At the bottom each half takes the compliance the detector bench measured. At the top the
    // source fades out over 0.2 V below 1.6 V, which no bench has measured.
    function automatic real fade(real headroom);
        return headroom >= 0.2 ? 1.0 : headroom <= 0.0 ? 0.0 : headroom / 0.2;
    endfunction

    initial fixed_charge_c = 0.0;

    real unit, source, sink;

    always @* begin
        unit = (ungated ? pump_ungated_gain_ratio * pump_unit_a : pump_at(real'(code), 1'b0)) * real'(code);
        source = unit * (1.0 + mismatch / 2.0) * fade(vdd - 0.2 - cp) * compliance_ratio(cp, 1'b0);
        sink = unit * (1.0 - mismatch / 2.0) * compliance_ratio(cp, 1'b1);
        if (!biased || $isunknown(code) || !loaded) current_a = 0.0;
        else current_a = (dn ? source : 0.0) - (up ? sink : 0.0);
    end

    // Both outputs fall together at the end of every comparison. Gated, the fixed charge follows
    // the code as swept at lock. Ungated, the comparisons are 10 ns apart and the charge is the
    // one measured so at code/q. An idle pump at code 0 gives none.
    always @(negedge up)
        if (biased && code !== 8'd0 && !$isunknown(code))
            fixed_charge_c = fixed_charge_c + (ungated === 1'b1 ? pump_ungated_fixed_c
                                               : pump_at(real'(code), 1'b1));

endmodule
