// Prescaler and swallow counters: one div pulse every 16 + nsel + carry VCO cycles.
`timescale 1ns / 1fs

module divider_rn (
    input  logic       step,
    input  real        segment_ns,
    input  real        segment_phase,
    input  real        segment_hz,
    input  logic [1:0] nsel,
    input  logic       carry,
    output logic       div
);
    import lisfrac_rn_pkg::*;

    localparam real NOT_YET = 1e30;

    real start_ns, start_phase, hz;
    real edge_phase = 17.0;         // VCO cycle that launches the next div pulse
    real launched_phase;

    initial div = 1'b0;

    // A phase kick can leave the launching edge just behind the segment start, so the wait
    // never goes negative.
    task automatic pulse(input real wait_ns);
        #((wait_ns > 0.0 ? wait_ns : 0.0) + div_delay_s * 1e9);
        div = 1'b1;
        edge_phase = launched_phase + 16.0 + real'(nsel) + real'(carry);
        #(div_width_s * 1e9);
        div = 1'b0;
    endtask

    always @(posedge step) begin
        start_ns = segment_ns;
        start_phase = segment_phase;
        hz = segment_hz;
        if (hz > 0.0 && edge_phase <= start_phase + hz * STEP_NS * 1e-9) begin
            launched_phase = edge_phase;
            edge_phase = NOT_YET;
            fork
                pulse(start_ns + (launched_phase - start_phase) / hz * 1e9 - $realtime);
            join_none
        end
    end

endmodule
