// LC VCO by its phase: one straight phase segment a step, from the band's tuning curve at vctrl.
`timescale 1ns / 1fs

module lc_vco_rn (
    input  logic       step,
    input  logic       en,
    input  logic [3:0] band,
    input  real        vctrl,
    output real        segment_ns,     // start of the segment in use from the next rising step
    output real        segment_phase,  // VCO cycles at segment_ns
    output real        segment_hz
);
    import lisfrac_rn_pkg::*;

    // TESTBENCH SETTINGS
    real swing_scale = 1.0;         // varactor swing about the middle of the grid
    real offset_hz = 0.0;
    real temperature_rise_c = 0.0;  // against temp_c of the parameter file
    real kick_cycles = 0.0;         // phase step, taken once at the next segment

    initial begin
        segment_ns = 0.0;
        segment_phase = 0.0;
        segment_hz = 0.0;
    end

    function automatic real frequency_hz(real control);
        real middle = tuning_hz(int'(band), grid_middle_v());
        real hz = middle + swing_scale * (tuning_hz(int'(band), control) - middle);
        hz += offset_hz + vco_drift_hz_per_c * temperature_rise_c;
        return hz > 0.0 ? hz : 0.0;
    endfunction

    // NEXT SEGMENT
    // Computed half a step ahead, so every edge a consumer places lies in its future.
    always @(negedge step) begin
        segment_phase = segment_phase + segment_hz * STEP_NS * 1e-9 + kick_cycles;
        kick_cycles = 0.0;
        segment_ns = $realtime + STEP_NS / 2.0;
        segment_hz = (en && !$isunknown(band)) ? frequency_hz(vctrl) : 0.0;
    end

endmodule
