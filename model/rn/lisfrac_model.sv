// Synthesizer top in real-number models around the control logic, with the model's assertions.
`timescale 1ns / 1fs

module lisfrac_model (
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        clk,            // ref_b, the logic clock
    output logic        lock,
    output logic [2:0]  cal_error,
    output logic        irq
);
    import lisfrac_rn_pkg::*;

    // PARAMETERS
    string params_path;

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model parameters: no +params=<path>");
        read_params(params_path);
    end

    // STEP CLOCK
    logic step = 1'b0;

    initial begin
        wait (loaded);
        forever begin
            step = 1'b1;
            #(STEP_NS / 2.0);
            step = 1'b0;
            #(STEP_NS / 2.0);
        end
    end

    // REFERENCE
    logic ref_clk;

    ref_buffer_rn ref_buffer (.ref_clk(ref_clk), .ref_b(clk));

    // LOGIC
    logic       wide;
    logic [5:0] count_q;
    logic [3:0] band_q;
    logic [7:0] code_q;
    logic [1:0] nsel_q, tap_q;
    logic       carry_q, arm_q, ungated_q, force_q, count_en_q, count_clear_q, vco_en_q, bias_en_q;

    lisfrac_ctrl logic_core (
        .clk        (clk),
        .rst_n      (rst_n),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (pwrite),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .wide       (wide),
        .count_q    (count_q),
        .band       (band_q),
        .code       (code_q),
        .nsel       (nsel_q),
        .carry      (carry_q),
        .arm        (arm_q),
        .ungated    (ungated_q),
        .force_tap  (force_q),
        .tap        (tap_q),
        .count_en   (count_en_q),
        .count_clear(count_clear_q),
        .vco_en     (vco_en_q),
        .bias_en    (bias_en_q),
        .lock       (lock),
        .cal_error  (cal_error),
        .irq        (irq)
    );

    // Clock to output of the logic and its buffers. It also keeps every logic output change
    // apart from the reference edge that the change flop samples.
    localparam real OUTPUT_NS = 0.25;

    logic [3:0] band;
    logic [7:0] code;
    logic [1:0] nsel, tap;
    logic       carry, arm, ungated, force_on, count_en, count_clear, vco_en, bias_en;

    assign #(OUTPUT_NS) band = band_q;
    assign #(OUTPUT_NS) code = code_q;
    assign #(OUTPUT_NS) nsel = nsel_q;
    assign #(OUTPUT_NS) tap = tap_q;
    assign #(OUTPUT_NS) carry = carry_q;
    assign #(OUTPUT_NS) arm = arm_q;
    assign #(OUTPUT_NS) ungated = ungated_q;
    assign #(OUTPUT_NS) force_on = force_q;
    assign #(OUTPUT_NS) count_en = count_en_q;
    assign #(OUTPUT_NS) count_clear = count_clear_q;
    assign #(OUTPUT_NS) vco_en = vco_en_q;
    assign #(OUTPUT_NS) bias_en = bias_en_q;

    // ANALOG BLOCKS
    logic biased, div, change, ref_g, div_g, up, dn;
    real  vforce, zero_v, cp, vctrl, pump_a, fixed_c;
    real  segment_ns, segment_phase, segment_hz, lo_hz;

    bias_rn bias (.en(bias_en === 1'b1), .tap(tap), .ready(biased), .vforce(vforce));

    lc_vco_rn vco (
        .step(step), .en(vco_en === 1'b1 && biased), .band(band), .vctrl(vctrl),
        .segment_ns(segment_ns), .segment_phase(segment_phase), .segment_hz(segment_hz)
    );

    div2_rn div2 (.vco_hz(segment_hz), .lo_hz(lo_hz));

    divider_rn divider (
        .step(step), .segment_ns(segment_ns), .segment_phase(segment_phase),
        .segment_hz(segment_hz), .nsel(nsel), .carry(carry), .div(div)
    );

    freq_counter_rn freq_counter (
        .step(step), .segment_ns(segment_ns), .segment_phase(segment_phase),
        .segment_hz(segment_hz), .en(count_en === 1'b1), .clear(count_clear === 1'b1),
        .q(count_q)
    );

    change_flop_rn change_flop (
        .ref_clk(ref_clk), .div(div), .arm(arm), .ungated(ungated), .change(change)
    );

    gate_mux_rn ref_mux (.clk_in(ref_clk), .change(change), .clk_out(ref_g));
    gate_mux_rn div_mux (.clk_in(div), .change(change), .clk_out(div_g));

    pfd_rn pfd (.ref_g(ref_g), .div_g(div_g), .up(up), .dn(dn), .wide(wide));

    charge_pump_rn pump (
        .up(up), .dn(dn), .code(code), .ungated(ungated === 1'b1), .biased(biased), .cp(cp), .current_a(pump_a),
        .fixed_charge_c(fixed_c)
    );

    loop_filter_rn filter (
        .step(step), .current_a(pump_a), .fixed_charge_c(fixed_c), .force_on(force_on === 1'b1),
        .vforce(vforce), .zero_v(zero_v), .cp(cp), .vctrl(vctrl)
    );

    // CHANNEL IN USE
    // Taken from the CHANNEL writes that the logic must apply, so that the checks below do not
    // trust the logic they check.
    int  target_s = 0, target_q = 4, target_nint = 17;
    int  grace = 0;                 // reference cycles left to react to a new channel

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target_s <= 0;
            target_q <= 4;
            target_nint <= 17;
            grace <= 0;
        end else if (psel && penable && pwrite && paddr == 8'h04) begin
            if (pwdata[14:10] >= 5'd4 && pwdata[14:10] <= 5'd20 && pwdata[9:5] < pwdata[14:10]
                && pwdata[4:0] == 5'd17 && 5 * int'(pwdata[9:5]) <= 4 * int'(pwdata[14:10])) begin
                target_s <= int'(pwdata[9:5]);
                target_q <= int'(pwdata[14:10]);
                target_nint <= int'(pwdata[4:0]);
                grace <= 4;
            end
        end else if (grace > 0) grace <= grace - 1;
    end

    // LO ERROR
    // The LO frequency is taken over one fraction period (q reference cycles), so the
    // accumulator's phase ramp cancels and a locked loop reads its static error.
    real start_ns = 0.0, start_phase = 0.0, start_hz = 0.0;
    real phase_history [32];
    int  history = 0;               // reference cycles with the VCO running
    int  cycle = 0;
    real lo_error_ppm = 0.0;
    bit  lo_error_valid = 1'b0;

    always @(posedge step) begin
        start_ns = segment_ns;
        start_phase = segment_phase;
        start_hz = segment_hz;
    end

    always @(posedge ref_clk) begin
        phase_history[cycle % 32] = start_phase + start_hz * ($realtime - start_ns) * 1e-9;
        history = start_hz > 0.0 ? history + 1 : 0;
        lo_error_valid = history > target_q;
        if (lo_error_valid)
            lo_error_ppm = ((phase_history[cycle % 32] - phase_history[(cycle + 32 - target_q) % 32])
                            / real'(target_q * target_nint + target_s) - 1.0) * 1e6;
        cycle++;
        check_cycle();
    end

    // ASSERTIONS
    int  lock_off_count = 0, vctrl_range_count = 0, change_edge_count = 0, code_count = 0;
    int  assertion_count;
    real lock_off_worst_ppm = 0.0;  // farthest LO error with lock asserted off
    bit  lock_off = 1'b0, vctrl_out = 1'b0, code_bad = 1'b0;
    int  running = 0;               // reference cycles out of reset

    assign assertion_count = lock_off_count + vctrl_range_count + change_edge_count + code_count;

    task automatic fired(inout int count, input string what);
        count++;
        if (count <= 5) $display("assertion %s at %.3f us", what, $realtime / 1000.0);
        if (count == 5) $display("assertion %s: further ones are counted, not printed", what);
    endtask

    // $abs is missing from Verilator.
    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Called once a reference cycle, after the LO error is updated.
    task automatic check_cycle();
        bit now_off, now_out, now_bad;
        running = rst_n === 1'b1 ? running + 1 : 0;

        now_off = lock === 1'b1 && grace == 0 && lo_error_valid
                  && (lo_error_ppm > 20.0 || lo_error_ppm < -20.0);
        if (now_off && !lock_off)
            fired(lock_off_count, $sformatf("lock_off: lock with the LO %.1f ppm off", lo_error_ppm));
        if (now_off && magnitude(lo_error_ppm) > magnitude(lock_off_worst_ppm))
            lock_off_worst_ppm = lo_error_ppm;
        lock_off = now_off;

        now_out = lock === 1'b1 && (vctrl < 0.4 || vctrl > 1.3);
        if (now_out && !vctrl_out)
            fired(vctrl_range_count, $sformatf("vctrl_range: locked at vctrl %.3f V", vctrl));
        vctrl_out = now_out;

        // An 8-bit port can't carry a code above 255, so what remains to catch is an unknown bit.
        now_bad = running > 4 && $isunknown(code_q);
        if (now_bad && !code_bad) fired(code_count, "code: unknown pump code");
        code_bad = now_bad;
    endtask

    // Change falls at the falling div while ref is still high in every gated comparison, which
    // is harmless. Opening while either clock is high would give the PFD a false rising edge.
    always @(posedge change) if (ref_clk || div)
        fired(change_edge_count, $sformatf("change_edge: Change rose with ref %b and div %b",
                                           ref_clk, div));

endmodule
