// Self-checking testbench of the accumulator against a cycle model of the divider and change flop.
`timescale 1ns / 1ps

module tb_accum;

    localparam real PERIOD      = 10.0;
    localparam real OUT_DELAY   = 0.3;   // logic clock-to-output plus the standard-cell buffer
    localparam real LOAD_DELAY  = 1.0;   // counters take nsel + carry inside the div pulse
    localparam real PULSE_WIDTH = 2.3;   // div high for one pclk period
    localparam int  MAX_RECORD  = 512;

    // DUT
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [4:0] s = 5'd1, q = 5'd4, nint = 5'd17;
    logic       gated = 1'b1;
    logic       carry, arm, ungated;
    logic [1:0] nsel;

    lisfrac_accum dut (
        .clk(~ref_clk), .rst_n(rst_n), .s(s), .q(q), .nint(nint), .gated(gated),
        .carry(carry), .nsel(nsel), .arm(arm), .ungated(ungated)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // OUTPUT DELAY
    logic       carry_pin = 1'b0, arm_pin = 1'b0, ungated_pin = 1'b1;
    logic [1:0] nsel_pin = 2'd1;

    always @(carry)   carry_pin   <= #(OUT_DELAY) carry;
    always @(arm)     arm_pin     <= #(OUT_DELAY) arm;
    always @(ungated) ungated_pin <= #(OUT_DELAY) ungated;
    always @(nsel)    nsel_pin    <= #(OUT_DELAY) nsel;

    // DIVIDER AND CHANGE FLOP MODEL
    // Phase is the divider edge time minus the rising reference edge, in units of 1/q of a VCO
    // period, so it stays an integer. The flop treats ungated as a level set, which is the worst
    // case for a late handover because Change then outlives ungated.
    int   n_vco = 17, s_vco = 1, q_vco = 4;   // channel the model VCO runs at
    int   period_count = 17;              // VCO cycles of the running divider period
    int   phase = 0;
    logic change = 1'b1;

    always @(posedge ref_clk) begin
        #(LOAD_DELAY) period_count = 16 + nsel_pin + carry_pin;
    end

    always @(posedge ref_clk) begin
        #(PULSE_WIDTH) if (!ungated_pin) change = 1'b0;
    end

    always @(negedge ref_clk) begin
        if (arm_pin || ungated_pin) change = 1'b1;
    end

    always @(posedge ungated_pin) change = 1'b1;

    // RECORDING
    bit recording = 1'b0;
    int cycle = 0;
    int phase_max, phase_min;
    int period_log [MAX_RECORD];
    int periods = 0;
    int compare_phase [MAX_RECORD];
    int compare_cycle [MAX_RECORD];
    int compares = 0;
    int ungated_compares = 0;
    int ungated_low_while_open = 0;       // cycles where gated was low yet ungated was not high
    int gated_rise_cycle = -1;
    logic gated_seen_low = 1'b0;
    int acc_log [MAX_RECORD];              // dut.acc loaded at each falling edge, by cycle

    always @(negedge ref_clk) begin
        #0.1 if (recording && cycle < MAX_RECORD) acc_log[cycle] = dut.acc;
    end

    always @(posedge ref_clk) begin
        phase = phase + q_vco * period_count - (n_vco * q_vco + s_vco);
        if (recording) begin
            cycle = cycle + 1;
            if (periods < MAX_RECORD) period_log[periods] = period_count;
            periods = periods + 1;
            if (periods == 1) begin
                phase_max = phase;
                phase_min = phase;
            end
            if (phase > phase_max) phase_max = phase;
            if (phase < phase_min) phase_min = phase;
            if (change && !ungated_pin) begin
                if (compares < MAX_RECORD) begin
                    compare_phase[compares] = phase;
                    compare_cycle[compares] = cycle;
                end
                compares = compares + 1;
            end else if (change) begin
                ungated_compares = ungated_compares + 1;
            end
            if (gated_seen_low && !gated && !ungated_pin)
                ungated_low_while_open = ungated_low_while_open + 1;
        end
    end

    // SCORE
    int passed = 0, failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int gcd_of(input int a, input int b);
        int t;
        while (b != 0) begin
            t = a % b;
            a = b;
            b = t;
        end
        return a;
    endfunction

    function automatic int target_of(input int s_value, input int q_value);
        int g;
        g = (s_value == 0) ? q_value : gcd_of(q_value, s_value);
        return g * ((q_value / g) / 2);
    endfunction

    // CASE STEPS
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    task automatic set_channel(input int s_value, input int q_value);
        @(negedge ref_clk);
        #(OUT_DELAY);
        s = 5'(s_value);
        q = 5'(q_value);
        s_vco = s_value;
        q_vco = q_value;
    endtask

    task automatic start_window();
        @(negedge ref_clk);
        recording = 1'b1;
        cycle = 0;
        periods = 0;
        compares = 0;
        ungated_compares = 0;
        ungated_low_while_open = 0;
        gated_rise_cycle = -1;
        gated_seen_low = !gated;
    endtask

    task automatic stop_window();
        @(negedge ref_clk);
        recording = 1'b0;
    endtask

    // Gated comparisons must all sit at the target state, which is its distance below the
    // latest divider edge of the window (state 0), and must come exactly q cycles apart.
    task automatic score_gated(input int s_value, input int q_value, input int n_value,
                               input int first_cycle, input string name);
        int g, target, state, spacing_errors, state_errors, sum, modulus_errors, register_errors;
        g = (s_value == 0) ? q_value : gcd_of(q_value, s_value);
        target = target_of(s_value, q_value);
        state_errors = 0;
        spacing_errors = 0;
        register_errors = 0;
        for (int i = 0; i < compares && i < MAX_RECORD; i++) begin
            // the same state read from the register loaded two edges before the compared one
            if (compare_cycle[i] >= 2 && acc_log[compare_cycle[i] - 2] != target)
                register_errors++;
            state = phase_max - compare_phase[i];
            if (state != target) begin
                state_errors++;
                if (state_errors <= 3)
                    $display("  %s comparison %0d at cycle %0d meets state %0d, want %0d",
                             name, i, compare_cycle[i], state, target);
            end
            if (i > 0 && compare_cycle[i] - compare_cycle[i - 1] != q_value) spacing_errors++;
        end
        modulus_errors = 0;
        for (int i = 0; i + q_value <= periods && i + q_value <= MAX_RECORD; i++) begin
            sum = 0;
            for (int j = 0; j < q_value; j++) sum += period_log[i + j];
            if (sum != n_value * q_value + s_value) modulus_errors++;
        end
        check(compares >= 4, $sformatf("%s: only %0d gated comparisons", name, compares));
        check(state_errors == 0, $sformatf("%s: %0d comparisons off target %0d",
                                           name, state_errors, target));
        check(register_errors == 0, $sformatf("%s: %0d comparisons where acc(k) is not %0d",
                                              name, register_errors, target));
        check(spacing_errors == 0, $sformatf("%s: %0d comparison gaps other than q",
                                             name, spacing_errors));
        check(phase_max - phase_min == q_value - g,
              $sformatf("%s: phase spans %0d states, want %0d", name,
                        phase_max - phase_min, q_value - g));
        check(modulus_errors == 0, $sformatf("%s: %0d windows of q periods not %0d cycles",
                                             name, modulus_errors, n_value * q_value + s_value));
        if (first_cycle >= 0)
            check(compares > 0 && compare_cycle[0] >= first_cycle
                  && compare_cycle[0] <= first_cycle + q_value + 2,
                  $sformatf("%s: first gated comparison at cycle %0d, gated rose at %0d",
                            name, compare_cycle[0], first_cycle));
    endtask

    task automatic run_gated(input int s_value, input int q_value, input bit with_reset,
                             input string name);
        if (with_reset) begin
            rst_n = 1'b0;
            set_channel(s_value, q_value);
            gated = 1'b1;
            wait_cycles(2);
            rst_n = 1'b1;
        end else begin
            set_channel(s_value, q_value);
        end
        wait_cycles(2 * q_value + 40);
        start_window();
        wait_cycles(10 * q_value + 8);
        stop_window();
        score_gated(s_value, q_value, 17, -1, name);
        if (compares > 0)
            $display("  %-22s g=%0d target=%0d met=%0d comparisons=%0d", name,
                     (s_value == 0) ? q_value : gcd_of(q_value, s_value),
                     target_of(s_value, q_value), phase_max - compare_phase[0], compares);
    endtask

    // STIMULUS
    int named_s [7] = '{1, 1, 0, 8, 2, 7, 3};
    int named_q [7] = '{4, 20, 4, 20, 6, 10, 8};

    initial begin
        wait_cycles(3);

        $display("named channels");
        for (int i = 0; i < 7; i++)
            run_gated(named_s[i], named_q[i], 1'b1,
                      $sformatf("s/q=%0d/%0d", named_s[i], named_q[i]));

        $display("every s < q for q = 4 to 20, channel changed without reset");
        for (int q_value = 4; q_value <= 20; q_value++)
            for (int s_value = 0; s_value < q_value; s_value++)
                run_gated(s_value, q_value, 1'b0, $sformatf("sweep %0d/%0d", s_value, q_value));

        $display("ungated holds Change open");
        rst_n = 1'b0;
        set_channel(3, 8);
        gated = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(40);
        start_window();
        wait_cycles(100);
        stop_window();
        check(compares == 0, $sformatf("ungated: %0d comparisons with ungated low", compares));
        check(periods >= 100 && ungated_compares == periods,
              $sformatf("ungated: %0d of %0d cycles compared", ungated_compares, periods));
        check(ungated_low_while_open == 0, "ungated: ungated low while gated low");
        begin
            int modulus_errors, sum;
            modulus_errors = 0;
            for (int i = 0; i + 8 <= periods; i++) begin
                sum = 0;
                for (int j = 0; j < 8; j++) sum += period_log[i + j];
                if (sum != 17 * 8 + 3) modulus_errors++;
            end
            check(modulus_errors == 0, "ungated: average modulus");
        end

        $display("handover to gated at every offset");
        for (int offset = 0; offset < 20; offset++) begin
            int s_value, q_value;
            s_value = (offset % 3 == 0) ? 1 : (offset % 3 == 1) ? 8 : 7;
            q_value = (offset % 3 == 0) ? 20 : (offset % 3 == 1) ? 20 : 10;
            gated = 1'b0;
            set_channel(s_value, q_value);
            wait_cycles(2 * q_value + 40);
            start_window();
            wait_cycles(offset + 3);
            #(OUT_DELAY) gated = 1'b1;
            gated_rise_cycle = cycle;
            wait_cycles(6 * q_value);
            stop_window();
            check(ungated_compares >= offset + 2,
                  $sformatf("handover %0d: ungated compared %0d times", offset, ungated_compares));
            score_gated(s_value, q_value, 17, gated_rise_cycle,
                        $sformatf("handover %0d at %0d/%0d", offset, s_value, q_value));
        end

        $display("return to ungated");
        set_channel(1, 4);
        gated = 1'b1;
        wait_cycles(60);
        @(negedge ref_clk);
        #(OUT_DELAY) gated = 1'b0;
        wait_cycles(1);
        #(OUT_DELAY + 0.1);
        check(ungated_pin === 1'b1, "return: ungated not high one cycle after gated fell");

        $display("integer part 18");
        nint = 5'd18;
        n_vco = 18;
        gated = 1'b1;
        set_channel(3, 10);
        wait_cycles(2 * 10 + 40);
        start_window();
        wait_cycles(10 * 10 + 8);
        stop_window();
        check(nsel_pin == 2'd2, "nint=18: nsel not 2");
        score_gated(3, 10, 18, -1, "nint=18 at 3/10");
        nint = 5'd17;
        n_vco = 17;

        $display("tb_accum: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_accum failed");
        $finish;
    end

endmodule
