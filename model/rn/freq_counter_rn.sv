// Six-bit ripple count of VCO cycles, gated by count_en and cleared by count_clear.
`timescale 1ns / 1fs

module freq_counter_rn (
    input  logic       step,
    input  real        segment_ns,
    input  real        segment_phase,
    input  real        segment_hz,
    input  logic       en,
    input  logic       clear,
    output logic [5:0] q
);
    import lisfrac_rn_pkg::*;

    real start_ns = 0.0, start_phase = 0.0, hz = 0.0;
    real open_cycle = 0.0;          // last VCO cycle before the gate opened
    int  held = 0;                  // count while the gate is shut
    int  generation = 0;            // drops q[5] edges placed before a clear or a close
    bit  counting = 1'b0;

    initial q = 6'd0;

    function automatic real phase_at(real time_ns);
        return start_phase + hz * (time_ns - start_ns) * 1e-9;
    endfunction

    function automatic int count_at(real time_ns);
        return held + int'($floor(phase_at(time_ns)) - open_cycle);
    endfunction

    // Q5 EDGES
    // Bit 5 is placed at its own VCO edge. Its half period (at least 15.5 ns) is far longer than
    // a step, so one pending edge is enough. The lower bits are refreshed once a step and are
    // only valid after the gate closes, as in the ripple counter.
    bit   pending = 1'b0;
    real  pending_ns;
    logic pending_value;
    int   pending_generation;

    always begin
        wait (pending);
        if (pending_ns > $realtime) #(pending_ns - $realtime);
        if (pending_generation == generation) q[5] = pending_value;
        pending = 1'b0;
    end

    task automatic place_edges(input real from_ns);
        int first = count_at(from_ns);
        int last = count_at(start_ns + STEP_NS);
        int edge_count = (first / 32 + 1) * 32;
        if (edge_count <= last && !pending) begin
            pending_ns = start_ns + (open_cycle + real'(edge_count - held) - start_phase) / hz * 1e9;
            pending_value = edge_count[5];
            pending_generation = generation;
            pending = 1'b1;
        end
    endtask

    task automatic restart();
        generation++;
        held = 0;
        q = 6'd0;
        open_cycle = $floor(phase_at($realtime));
    endtask

    always @(posedge step) begin
        start_ns = segment_ns;
        start_phase = segment_phase;
        hz = segment_hz;
        if (clear) restart();
        else if (counting) begin
            q[4:0] = 5'(count_at($realtime));
            if (hz > 0.0) place_edges($realtime);
        end
    end

    always @(posedge clear) restart();

    always @(posedge en) begin
        counting = 1'b1;
        open_cycle = $floor(phase_at($realtime));
        if (hz > 0.0 && !clear) place_edges($realtime);
    end

    always @(negedge en) begin
        if (counting) begin
            generation++;
            held = clear ? 0 : count_at($realtime);
            q = 6'(held);
        end
        counting = 1'b0;
    end

endmodule
