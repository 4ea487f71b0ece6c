// Self-checking bench of the control logic closed around the real-number models.
`timescale 1ns / 1fs

module tb_logic;
    import lisfrac_rn_pkg::*;

    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [15:0] pwdata = 16'h0000;
    logic [15:0] prdata;
    logic        pready, pslverr, clk, lock, irq;
    logic [2:0]  cal_error;

    lisfrac_model model (
        .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr), .clk(clk),
        .lock(lock), .cal_error(cal_error), .irq(irq)
    );

    localparam logic [7:0] CTRL = 8'h00, CHANNEL = 8'h04, TRIM = 8'h08, STATUS = 8'h0C;
    localparam logic [7:0] GAIN = 8'h10, TRIM_A = 8'h14, CODE = 8'h18, SETTLE = 8'h1C;
    localparam logic [7:0] QUIET = 8'h20;

    // SETTLE fields: start wait in 4 cycles, acquisition in 20, gated settle in 25
    localparam logic [15:0] SETTLE_RESET = {1'b0, 5'd14, 5'd25, 5'd25};    // 100, 500, 350 cycles
    localparam logic [15:0] SETTLE_SHORT = {1'b0, 5'd1, 5'd2, 5'd2};       // 8, 40, 25 cycles
    localparam logic [15:0] SETTLE_LEAST = {1'b0, 5'd12, 5'd24, 5'd12};
    localparam logic [15:0] SETTLE_LONG  = {1'b0, 5'd12, 5'd31, 5'd12};

    // QUIET in 25 cycles from the gated switch
    localparam logic [15:0] QUIET_RESET = 16'd14;                           // 350 cycles
    localparam logic [15:0] QUIET_SHORT = 16'd2;                            // 50 cycles
    localparam logic [15:0] QUIET_LEAST = 16'd12;

    // SETTLE_LEAST and QUIET_LEAST are the register block's minima. SETTLE_SHORT and QUIET_SHORT
    // are the counts the transistor start-up run of bench loop wrote, below the minima.

    function automatic string quiet_label(logic [15:0] quiet);
        return $sformatf("QUIET %0d (%0d cycles)", quiet, 25 * quiet);
    endfunction

    function automatic string settle_label(logic [15:0] settle);
        return $sformatf("SETTLE %h (start %0d, acquisition %0d, settle %0d cycles)", settle,
                         4 * settle[4:0], 20 * settle[9:5], 25 * settle[14:10]);
    endfunction

    // APB
    `include "lisfrac_apb.svh"

    function automatic logic [15:0] channel_word(int s, int q, int nint = 17);
        return 16'((q << 10) | (s << 5) | nint);
    endfunction

    // SCORE
    int    failures = 0, cases = 0;
    string ended = "";              // why a wait of the case ended early
    string label = "";              // parameter file other than the typical one

    task automatic report(input string name, input bit passed, input string reason);
        string suffix = "";
        if (label != "") suffix = {"_", label};
        cases++;
        if (!passed) failures++;
        $display("case %s%s %s %s%s", name, suffix, passed ? "pass" : "fail", reason, ended);
    endtask

    // ERROR STOP
    // A sequence that has ended in an error can't lock or switch any more, so every wait for
    // such an event ends at once, and the case fails with the error in its reason.
    localparam logic [3:0] FAIL_STATE = 4'd11;

    function automatic bit sequence_failed();
        return cal_error !== 3'd0 || model.logic_core.state_code === FAIL_STATE;
    endfunction

    function automatic void note_stop(string wait_name);
        if (ended == "")
            ended = $sformatf(", %s ended at cal_error %0d state %0d at %.2f us", wait_name,
                              cal_error, model.logic_core.state_code, $realtime / 1000.0);
    endfunction

    // WATCHERS
    // A band search is recognised at the analog ports (a count with the filter forced to the mid
    // tap), so that the checks do not depend on the sequencer's state encoding.
    int band_searches = 0, ungated_rises = 0;

    always @(posedge model.count_en)
        if (model.force_on === 1'b1 && model.tap === 2'b01) band_searches++;

    always @(posedge model.ungated) ungated_rises++;

    int assertions_at_start, change_edges_at_start;

    function automatic int case_assertions();
        return model.assertion_count - assertions_at_start;
    endfunction

    function automatic int change_edges();
        return model.change_edge_count - change_edges_at_start;
    endfunction

    function automatic bit in_lock();
        return lock === 1'b1 && model.lo_error_valid && model.lo_error_ppm <= 20.0
               && model.lo_error_ppm >= -20.0;
    endfunction

    // Lock within 20 ppm, held for hold_us, within timeout_us from now.
    task automatic wait_lock(input real timeout_us, output bit locked, output real lock_us,
                             input real hold_us = 2.0);
        real begin_ns = $realtime, good_ns = -1.0;
        locked = 1'b0;
        lock_us = -1.0;
        while ($realtime - begin_ns < timeout_us * 1000.0 && !locked) begin
            if (sequence_failed()) begin
                note_stop("wait for lock");
                break;
            end
            @(posedge clk);
            if (in_lock()) begin
                if (good_ns < 0.0) good_ns = $realtime;
                if ($realtime - good_ns >= hold_us * 1000.0) locked = 1'b1;
            end else begin
                good_ns = -1.0;
            end
        end
        if (locked) lock_us = (good_ns - begin_ns) / 1000.0;
    endtask

    task automatic wait_error(input real timeout_us);
        real begin_ns = $realtime;
        while ($realtime - begin_ns < timeout_us * 1000.0 && cal_error === 3'd0) @(posedge clk);
    endtask

    // CASE SET-UP
    task automatic begin_case();
        rst_n = 1'b0;
        model.vco.swing_scale = 1.0;
        model.vco.offset_hz = 0.0;
        model.vco.temperature_rise_c = 0.0;
        model.vco.kick_cycles = 0.0;
        model.pump.mismatch = 0.0;
        ended = "";
        repeat (5) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        assertions_at_start = model.assertion_count;
        change_edges_at_start = model.change_edge_count;
    endtask

    task automatic start_channel(input int s, input int q, input logic [15:0] control = 16'h0001);
        apb_write(CHANNEL, channel_word(s, q));
        apb_write(CTRL, control);
    endtask

    function automatic real mid_tap_hz(int band);
        return tuning_hz(band, grid_middle_v());
    endfunction

    // Lowest band whose mid-tap frequency is at or above the given one.
    function automatic int band_above(real hz);
        int found = BANDS - 1;
        for (int band = BANDS - 1; band >= 0; band--)
            if (mid_tap_hz(band) >= hz) found = band;
        return found;
    endfunction

    // CASES
    task automatic gated_lock(input string name, input int s, input int q);
        bit locked;
        real lock_us;
        logic [15:0] status;
        begin_case();
        start_channel(s, q);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        report(name, locked && status[10] && cal_error == 3'd0 && case_assertions() == 0,
               $sformatf("s/q %0d/%0d lock_us %.2f gated %b band %0d error_ppm %.2f cal_error %0d assertions %0d",
                         s, q, lock_us, status[10], status[9:6], model.lo_error_ppm, cal_error,
                         case_assertions()));
    endtask

    task automatic midway_between_bands();
        real target_hz = 1e8 * (17.0 + 3.0 / 8.0);
        int  upper = band_above(target_hz);
        int  lower = upper - 1;
        bit  locked;
        real lock_us;
        logic [15:0] status;
        begin_case();
        model.vco.offset_hz = target_hz - (mid_tap_hz(lower) + mid_tap_hz(upper)) / 2.0;
        start_channel(3, 8);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        report("midway_bands", locked && (status[9:6] == 4'(lower) || status[9:6] == 4'(upper))
               && case_assertions() == 0,
               $sformatf("bands %0d and %0d, chose %0d, lock_us %.2f vctrl %.3f V assertions %0d",
                         lower, upper, status[9:6], lock_us, model.vctrl, case_assertions()));
    endtask

    // Kvco over the bands and corners reaches down to 28 MHz/V, so the varactor's swing is
    // scaled to give that between the taps in the band of the channel. Each of the two counts
    // is good to one cycle, so the gain may miss the curve by up to two.
    task automatic lowest_gain();
        int  band = band_above(1e8 * (17.0 + 1.0 / 20.0));
        real scale = 28e6 * (tap_high_v - tap_low_v)
                     / (tuning_hz(band, tap_low_v) - tuning_hz(band, tap_high_v));
        bit  locked;
        real lock_us, expected_gain;
        int  modulus = 20 * 17 + 1, unclamped, expected_code;
        logic [15:0] status, gain, code, trim_a;
        begin_case();
        model.vco.swing_scale = scale;
        start_channel(1, 20);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        apb_read(GAIN, gain);
        apb_read(CODE, code);
        apb_read(TRIM_A, trim_a);
        expected_gain = 320.0 / ref_hz * scale * (tuning_hz(int'(status[9:6]), tap_low_v)
                                                  - tuning_hz(int'(status[9:6]), tap_high_v));
        unclamped = int'($floor(real'(trim_a) / 16.0 * modulus / real'(gain[11:0])));
        expected_code = unclamped;
        if (expected_code > 255) expected_code = 255;
        if (expected_code < 1) expected_code = 1;
        report("lowest_gain", locked && gain[11:0] > 0
               && real'(gain[11:0]) > expected_gain - 2.5 && real'(gain[11:0]) < expected_gain + 2.5
               && code[7:0] >= expected_code - 1 && code[7:0] <= expected_code + 1
               && case_assertions() == 0,
               $sformatf("swing x%.2f, gain %0d (expected %.1f) code %0d (expected %0d, unclamped %0d) lock_us %.2f assertions %0d",
                         scale, gain[11:0], expected_gain, code[7:0], expected_code, unclamped, lock_us,
                         case_assertions()));
    endtask

    // At 0/4 the band target is 128 x 17 = 2176 = 34 x 64. The VCO is moved so that one band's
    // mid-tap count lands half a count above it, right at a wrap of the six-bit counter.
    task automatic count_at_wrap();
        real wrap_hz = (2176.0 + 0.5) * ref_hz / 128.0;
        int  band = band_above(wrap_hz);
        bit  locked;
        real lock_us;
        logic [15:0] status;
        begin_case();
        model.vco.offset_hz = wrap_hz - mid_tap_hz(band);
        start_channel(0, 4);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        report("count_at_wrap", locked && status[9:6] == 4'(band) && case_assertions() == 0,
               $sformatf("band %0d expected %0d, lock_us %.2f assertions %0d", status[9:6], band,
                         lock_us, case_assertions()));
    endtask

    // A 3 ns divider lag while gated: the first wide comparison must return to ungated
    // acquisition, and the loop must relock without a new calibration.
    task automatic gated_fallback();
        bit  locked, relocked;
        real lock_us, relock_us;
        int  rises, searches, later;
        logic [15:0] status;
        begin_case();
        start_channel(1, 4);
        wait_lock(60.0, locked, lock_us);
        rises = ungated_rises;
        searches = band_searches;
        @(posedge clk);
        model.vco.kick_cycles = -3e-9 * model.segment_hz;

        // The kick is a 75000 ppm error over the averaging window while lock is still high, and
        // it opens Change with div high, so the assertions count only once lock has fallen.
        repeat (20) @(posedge clk);
        later = model.lock_off_count + model.vctrl_range_count + model.code_count;
        repeat (180) @(posedge clk);
        apb_read(STATUS, status);
        wait_lock(40.0, relocked, relock_us);
        later = model.lock_off_count + model.vctrl_range_count + model.code_count - later;
        report("gated_fallback", locked && ungated_rises > rises && status[1] && !status[0]
               && relocked && band_searches == searches && later == 0,
               $sformatf("ungated again %b lost %b lock 2 us after %b relock_us %.2f band searches %0d assertions after lock fell %0d, at the kick %0d",
                         ungated_rises > rises, status[1], status[0], relock_us,
                         band_searches - searches, later, case_assertions() - later));
    endtask

    // q below 4, q above 20, s equal to q, nint 18, N = 17.9 and nint 16
    function automatic logic [15:0] bad_channel(int index);
        case (index)
            0: return channel_word(0, 3);
            1: return channel_word(0, 21);
            2: return channel_word(5, 5);
            3: return channel_word(0, 4, 18);
            4: return channel_word(9, 10);
            default: return channel_word(0, 4, 16);
        endcase
    endfunction

    task automatic bad_channels();
        bit  locked, all_rejected = 1'b1;
        real lock_us;
        logic [15:0] kept, readback, status;
        string reason = "";
        begin_case();
        start_channel(1, 4);
        wait_lock(60.0, locked, lock_us);
        apb_read(CHANNEL, kept);
        for (int i = 0; i < 6; i++) begin
            apb_write(CHANNEL, bad_channel(i));
            repeat (3) @(posedge clk);
            apb_read(CHANNEL, readback);
            apb_read(STATUS, status);
            if (readback != kept || status[5:3] != 3'd5 || !status[0]) begin
                all_rejected = 1'b0;
                reason = {reason, $sformatf(" write %h: channel %h cal_error %0d lock %b;",
                                            bad_channel(i), readback, status[5:3], status[0])};
            end
        end
        if (!locked) reason = "no lock before the writes";
        else if (all_rejected) reason = "six writes rejected with cal_error 5, lock kept";
        report("bad_channels", locked && all_rejected && case_assertions() == 0, reason);
    endtask

    task automatic channel_hop();
        bit  locked, relocked;
        real lock_us, relock_us;
        int  searches;
        logic [15:0] first, second;
        begin_case();
        start_channel(1, 20);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, first);
        searches = band_searches;
        apb_write(CHANNEL, channel_word(4, 5));
        wait_lock(60.0, relocked, relock_us);
        apb_read(STATUS, second);
        report("channel_hop", locked && relocked && band_searches > searches
               && second[9:6] != first[9:6] && case_assertions() == 0,
               $sformatf("band %0d to %0d, band searches %0d, relock_us %.2f assertions %0d",
                         first[9:6], second[9:6], band_searches - searches, relock_us,
                         case_assertions()));
    endtask

    // Warm-up after calibration, then a jump past the band's reach. The segmented varactor leaves
    // the VCO's own drift at a few kHz/C, so the case slows it by the first build's -197 kHz/C
    // over 125 C in 100 us instead, from 0.4 band step off the mid tap on the side the drift
    // drives vctrl toward. The wider reach holds that in the band, so a further step of 1.5 band
    // steps must then take the reacquisition time-out back to the band search and another band.
    task automatic warm_up();
        real target_hz = 1e8 * (17.0 + 3.0 / 8.0);
        int  band = band_above(target_hz);
        real step_hz = mid_tap_hz(band + 1) - mid_tap_hz(band);
        real start_hz;
        bit  locked, relocked, moved;
        real lock_us, relock_us, moved_us;
        int  searches;
        logic [15:0] first, second, third;
        begin_case();
        start_hz = target_hz - mid_tap_hz(band) - 0.4 * step_hz;
        model.vco.offset_hz = start_hz;
        start_channel(3, 8);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, first);

        for (int i = 1; i <= 1000 && !sequence_failed(); i++) begin
            #100 model.vco.offset_hz = start_hz - 197e3 * 125.0 * i / 1000.0;
        end
        wait_lock(80.0, relocked, relock_us);
        apb_read(STATUS, second);
        searches = band_searches;

        model.vco.offset_hz = model.vco.offset_hz - 1.5 * step_hz;
        #1000;
        wait_lock(80.0, moved, moved_us);
        apb_read(STATUS, third);

        // The drift and the step are far faster than any real warm-up, so the LO leaves 20 ppm
        // before the lock detector sees the phase move. The assertions are printed, not held
        // against the case.
        report("warm_up", locked && relocked && moved && band_searches > searches
               && third[9:6] != second[9:6],
               $sformatf("band %0d, %0d after the drift (relock_us %.2f), %0d after the step (band searches %0d, relock_us %.2f), vctrl %.3f V, assertions %0d",
                         first[9:6], second[9:6], relock_us, third[9:6], band_searches - searches,
                         moved_us, model.vctrl, case_assertions()));
    endtask

    task automatic failed_calibration(input string name, input real scale, input real offset_hz,
                                      input logic [2:0] expected, input int expected_band);
        logic [15:0] status;
        begin_case();
        model.vco.swing_scale = scale;
        model.vco.offset_hz = offset_hz;
        start_channel(1, 4);
        wait_error(40.0);
        repeat (10) @(posedge clk);
        apb_read(STATUS, status);
        report(name, status[5:3] == expected && !status[0] && model.force_on !== 1'b1
               && (expected_band < 0 || status[9:6] == 4'(expected_band)),
               $sformatf("cal_error %0d (expected %0d) band %0d lock %b force %b", status[5:3],
                         expected, status[9:6], status[0], model.force_on));
    endtask

    task automatic ungated_only();
        bit  locked;
        real lock_us;
        int  rises;
        logic [15:0] status;
        begin_case();
        start_channel(1, 4, 16'h0005);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        report("force_ungated", locked && !status[10] && model.ungated === 1'b1
               && case_assertions() == 0,
               $sformatf("lock_us %.2f gated %b assertions %0d", lock_us, status[10],
                         case_assertions()));
    endtask


    // WAIT REGISTERS AND STORED CALIBRATION
    function automatic bit settle_legal(logic [15:0] settle);
        return settle[4:0] >= SETTLE_LEAST[4:0] && settle[9:5] >= SETTLE_LEAST[9:5]
               && settle[14:10] >= SETTLE_LEAST[14:10];
    endfunction

    function automatic bit quiet_legal(logic [15:0] quiet);
        return quiet[5:0] >= QUIET_LEAST[5:0];
    endfunction

    // A write below a minimum must be refused with cal_error 6 and leave the register as it
    // was, and any other must be applied. held is what the register holds after the write.
    task automatic write_wait(input logic [7:0] address, input logic [15:0] value,
                              output logic [15:0] held, inout bit writes_right);
        logic [15:0] previous, status;
        bit legal;
        legal = address == SETTLE ? settle_legal(value) : quiet_legal(value);
        apb_read(address, previous);
        apb_write(address, value);
        apb_read(address, held);
        apb_read(STATUS, status);
        if (legal ? held != value : held != previous || status[5:3] != 3'd6) writes_right = 1'b0;
    endtask

    function automatic string wait_label(logic [15:0] written, logic [15:0] held, bit is_settle);
        string text, kept;
        if (is_settle) begin
            text = settle_label(written);
            kept = settle_label(held);
        end else begin
            text = quiet_label(written);
            kept = quiet_label(held);
        end
        if (held != written)
            text = {text, " refused, kept ", kept};
        return text;
    endfunction

    // The band, code and start tap that software reads back after a calibration, as TRIM with
    // both enables.
    function automatic logic [15:0] stored_word(logic [15:0] status, logic [15:0] code);
        return {code[9:8], 2'b11, status[9:6], code[7:0]};
    endfunction

    // The start clears a standing cal_error one cycle after its write.
    task automatic start_again();
        apb_write(CTRL, 16'h0003);
        repeat (2) @(posedge clk);
    endtask

    // Normal calibration, then a restart from the band, code and start tap it found with both
    // overrides set, which the start takes. Acquisition must begin within the start wait and 22
    // cycles of the restart, and lock must not come before the LO is within 20 ppm. A SETTLE
    // below the minima must be refused first.
    task automatic stored_relock(input string name, input int s, input int q,
                                 input logic [15:0] settle);
        bit  locked, relocked, acquired, writes_right = 1'b1;
        real lock_us, relock_us, written_ns, acquire_ns = -1.0;
        int  searches, entry_cycles;
        logic [15:0] status, code, applied, armed, taken;
        begin_case();
        start_channel(s, q);
        wait_lock(60.0, locked, lock_us);
        if (!locked) begin
            report(name, 1'b0, "no first lock to store");
            return;
        end
        apb_read(STATUS, status);
        apb_read(CODE, code);
        searches = band_searches;
        write_wait(SETTLE, settle, applied, writes_right);
        entry_cycles = 4 * int'(applied[4:0]) + 22;
        apb_write(TRIM, stored_word(status, code));
        apb_read(TRIM, armed);
        written_ns = $realtime;
        start_again();
        fork
            begin
                wait_acquire(60.0, acquired);
                if (acquired)
                    acquire_ns = $realtime;
            end
            wait_lock(60.0, relocked, relock_us);
        join
        apb_read(TRIM, taken);
        report(name, locked && relocked && writes_right && armed[13:12] == 2'b11 && taken[13:12] == 2'b00
               && band_searches == searches && acquire_ns > 0.0
               && acquire_ns - written_ns < real'(entry_cycles) / ref_hz * 1e9 && case_assertions() == 0,
               $sformatf("%s, band %0d code %0d tap %0d, enables %b then %b, acquisition after %.0f ns, relock_us %.2f band searches %0d assertions %0d",
                         wait_label(settle, applied, 1'b1), status[9:6], code[7:0], code[9:8],
                         armed[13:12], taken[13:12], acquire_ns - written_ns, relock_us,
                         band_searches - searches, case_assertions()));
        apb_write(TRIM, 16'h0000);
        apb_write(SETTLE, SETTLE_RESET);
    endtask

    // Stored calibration after the VCO has moved, so that the stored band's reach at vctrl = 0 V
    // ends 0.2 % below the channel. The stored start must time out into a band search and lock
    // in the band it finds, with no lock while the LO is more than 20 ppm off and no cal_error.
    task automatic stored_short_reach(input string name, input logic [15:0] settle,
                                      input logic [15:0] quiet);
        real target_hz = 1e8 * (17.0 + 1.0 / 4.0);
        bit  locked, relocked, searched = 1'b0, writes_right = 1'b1;
        real lock_us, relock_us, written_ns, search_us = -1.0;
        int  searches, lock_offs;
        logic [15:0] status, code, final_status, applied_settle, applied_quiet;
        begin_case();
        start_channel(1, 4);
        wait_lock(60.0, locked, lock_us);
        if (!locked) begin
            report(name, 1'b0, "no first lock to store");
            return;
        end
        apb_read(STATUS, status);
        apb_read(CODE, code);
        searches = band_searches;
        lock_offs = model.lock_off_count;
        write_wait(SETTLE, settle, applied_settle, writes_right);
        write_wait(QUIET, quiet, applied_quiet, writes_right);
        apb_write(TRIM, stored_word(status, code));
        written_ns = $realtime;
        start_again();
        for (int cycle = 0; cycle < 10 && lock === 1'b1; cycle++) @(posedge clk);
        model.vco.offset_hz = 0.998 * target_hz - tuning_hz(int'(status[9:6]), 0.0);
        while (!searched && $realtime - written_ns < 40e3 && !sequence_failed()) begin
            @(posedge clk);
            searched = band_searches > searches;
        end
        if (searched) search_us = ($realtime - written_ns) / 1000.0;
        wait_lock(60.0, relocked, relock_us);
        apb_read(STATUS, final_status);
        lock_offs = model.lock_off_count - lock_offs;
        report(name, locked && writes_right && searched && relocked && final_status[5:3] == 3'd0
               && lock_offs == 0,
               $sformatf("%s, %s, stored band %0d code %0d, band search %.2f us after the start, then band %0d, relock_us %.2f cal_error %0d locks off %0d error_ppm %.2f vctrl %.3f V",
                         wait_label(settle, applied_settle, 1'b1), wait_label(quiet, applied_quiet, 1'b0),
                         status[9:6], code[7:0], search_us, final_status[9:6], relock_us,
                         final_status[5:3], lock_offs, model.lo_error_ppm, model.vctrl));
        apb_write(TRIM, 16'h0000);
        apb_write(SETTLE, SETTLE_RESET);
        apb_write(QUIET, QUIET_RESET);
    endtask

    // Store 1/4 and relock from it, then write 1/20 alone. The start took the overrides, so the
    // new channel is calibrated in full and locks at its own code.
    task automatic stored_hop();
        bit  locked, relocked, hopped;
        real lock_us, relock_us, hop_us;
        int  searches, after_relock, modulus = 20 * 17 + 1, expected;
        logic [15:0] status, code, taken, gain, trim_a, second, second_code;
        begin_case();
        start_channel(1, 4);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        apb_read(CODE, code);
        searches = band_searches;
        apb_write(TRIM, stored_word(status, code));
        start_again();
        wait_lock(40.0, relocked, relock_us);
        apb_read(TRIM, taken);
        after_relock = band_searches;
        apb_write(CHANNEL, channel_word(1, 20));
        wait_lock(60.0, hopped, hop_us);
        apb_read(STATUS, second);
        apb_read(CODE, second_code);
        apb_read(GAIN, gain);
        apb_read(TRIM_A, trim_a);
        expected = gain[11:0] == 12'd0 ? -1
                 : (int'(trim_a[11:0]) * modulus + 8 * int'(gain[11:0])) / (16 * int'(gain[11:0]));
        if (expected > 255) expected = 255;
        report("stored_hop", locked && relocked && after_relock == searches && taken[13:12] == 2'b00
               && hopped && band_searches > after_relock && second_code[7:0] == 8'(expected)
               && second_code[7:0] != code[7:0] && case_assertions() == 0,
               $sformatf("1/4 band %0d code %0d, stored relock_us %.2f with %0d band searches, enables then %b; 1/20 alone: %0d band searches, band %0d code %0d (trim %0d), lock_us %.2f error_ppm %.2f assertions %0d",
                         status[9:6], code[7:0], relock_us, after_relock - searches, taken[13:12],
                         band_searches - after_relock, second[9:6], second_code[7:0], expected, hop_us,
                         model.lo_error_ppm, case_assertions()));
    endtask

    // Calibrate 1/4 and keep its values, hop to 1/20 in full, then write TRIM and CHANNEL 1/4:
    // the relock takes the stored band and code with no band search.
    task automatic stored_channel();
        bit  locked, hopped, relocked;
        real lock_us, hop_us, relock_us;
        int  searches;
        logic [15:0] status, code, between, back, back_code;
        begin_case();
        start_channel(1, 4);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        apb_read(CODE, code);
        apb_write(CHANNEL, channel_word(1, 20));
        wait_lock(60.0, hopped, hop_us);
        apb_read(STATUS, between);
        searches = band_searches;
        apb_write(TRIM, stored_word(status, code));
        apb_write(CHANNEL, channel_word(1, 4));
        wait_lock(40.0, relocked, relock_us);
        apb_read(STATUS, back);
        apb_read(CODE, back_code);
        report("stored_channel", locked && hopped && relocked && band_searches == searches
               && back[9:6] == status[9:6] && back_code[7:0] == code[7:0] && case_assertions() == 0,
               $sformatf("1/4 band %0d code %0d, 1/20 band %0d after a full calibration, TRIM then CHANNEL 1/4: band %0d code %0d, band searches %0d, relock_us %.2f error_ppm %.2f assertions %0d",
                         status[9:6], code[7:0], between[9:6], back[9:6], back_code[7:0],
                         band_searches - searches, relock_us, model.lo_error_ppm, case_assertions()));
    endtask

    // A cold start and then a relock from its stored calibration from enable, at the given
    // counts. Writes one below each minimum must be refused first.
    task automatic least_counts(input string name, input int s, input int q, input logic [15:0] settle);
        bit  locked, relocked, writes_right = 1'b1;
        real lock_us, relock_us;
        int  searches;
        logic [15:0] held, status, code;
        begin_case();
        for (int field = 0; field < 3; field++)
            if (SETTLE_LEAST[5 * field +: 5] > 5'd1)
                write_wait(SETTLE, settle - (16'd1 << (5 * field)), held, writes_right);
        if (QUIET_LEAST > 16'd1)
            write_wait(QUIET, QUIET_LEAST - 16'd1, held, writes_right);
        write_wait(SETTLE, settle, held, writes_right);
        write_wait(QUIET, QUIET_LEAST, held, writes_right);
        start_channel(s, q);
        repeat (2) @(posedge clk);
        wait_lock(60.0, locked, lock_us, 10.0);
        apb_read(STATUS, status);
        apb_read(CODE, code);
        searches = band_searches;
        apb_write(CTRL, 16'h0000);
        apb_write(TRIM, stored_word(status, code));
        apb_write(CTRL, 16'h0001);
        wait_lock(40.0, relocked, relock_us, 10.0);
        report(name, writes_right && locked && relocked && band_searches == searches && case_assertions() == 0,
               $sformatf("s/q %0d/%0d %s %s, writes below the minima refused %b, lock_us %.2f, stored band %0d code %0d tap %0d relock_us %.2f band searches %0d, both held 10 us, assertions %0d",
                         s, q, settle_label(settle), quiet_label(QUIET_LEAST), writes_right, lock_us,
                         status[9:6], code[7:0], code[9:8], relock_us, band_searches - searches,
                         case_assertions()));
        apb_write(SETTLE, SETTLE_RESET);
        apb_write(QUIET, QUIET_RESET);
        apb_write(TRIM, 16'h0000);
    endtask

    // force_ungated set while locked gated, and cleared while locked ungated. Lock must fall
    // within a few cycles, the loop must go to the other mode and lock soundly there, and only
    // a wide comparison may set lost.
    task automatic mode_change(input string name, input bit to_ungated);
        bit  locked, relocked, fell = 1'b0, changed = 1'b0;
        real lock_us, relock_us;
        int  rises;
        logic [15:0] first, second;
        string change = "switched gated";
        if (to_ungated) change = "ungated again";
        begin_case();
        start_channel(1, 4, to_ungated ? 16'h0001 : 16'h0005);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, first);
        rises = ungated_rises;
        apb_write(CTRL, to_ungated ? 16'h0005 : 16'h0001);
        for (int cycle = 0; cycle < 4 && !fell; cycle++) begin
            @(posedge clk);
            fell = lock === 1'b0;
        end
        for (int cycle = 0; cycle < 2000 && !changed && !sequence_failed(); cycle++) begin
            @(posedge clk);
            changed = to_ungated ? ungated_rises > rises : model.ungated === 1'b0;
        end
        wait_lock(40.0, relocked, relock_us);
        apb_read(STATUS, second);
        report(name, locked && first[10] == to_ungated && fell && changed && relocked
               && second[10] == !to_ungated && !second[1] && case_assertions() == 0,
               $sformatf("gated %b, lock fell %b, %s %b, relock_us %.2f gated %b lost %b error_ppm %.2f assertions %0d",
                         first[10], fell, change, changed,
                         relock_us, second[10], second[1], model.lo_error_ppm, case_assertions()));
    endtask

    // A channel out of range written before enable: neither enable nor start may start the
    // loop while the refusal stands, and cal_error 5 stays. A valid write then locks.
    task automatic refused_before_enable();
        bit  locked, started = 1'b0, rose = 1'b0;
        real lock_us;
        logic [15:0] status, after;
        begin_case();
        apb_write(CHANNEL, channel_word(17, 19));
        apb_write(CTRL, 16'h0001);
        repeat (100) @(posedge clk);
        apb_write(CTRL, 16'h0003);
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(posedge clk);
            started = started || model.bias_en === 1'b1 || model.vco_en === 1'b1;
            rose = rose || lock === 1'b1;
        end
        apb_read(STATUS, status);
        apb_write(CHANNEL, channel_word(1, 4));
        repeat (2) @(posedge clk);
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, after);
        report("refused_before_enable", !started && !rose && status[5:3] == 3'd5 && status[14:11] == 4'd0
               && locked && after[5:3] == 3'd0 && case_assertions() == 0,
               $sformatf("17/19 then enable and start: started %b lock %b cal_error %0d state %0d; 1/4: lock_us %.2f cal_error %0d assertions %0d",
                         started, rose, status[5:3], status[14:11], lock_us, after[5:3], case_assertions()));
    endtask

    // vctrl where the band's tuning curve meets the given VCO frequency, by bisection over the
    // supply range. The curve falls with vctrl.
    function automatic real lock_voltage(int band, real hz);
        real low = 0.0, high = vdd, middle;
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (tuning_hz(band, middle) > hz) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // Stored calibration at 1/4 started as the transistor start-up run starts. The filter is
    // preset at the start (at the lock voltage of 1/4 or at the mid tap) with the VCO running and
    // the divider moved by a phase error. Lock must come with the LO within 20 ppm, and both must
    // hold for the following 10 us. Counts below the minima must be refused first, and the
    // relock then runs at the counts the registers kept. The stored start forces the filter to
    // the stored tap through the start wait, and with TAP_NONE it must keep the preset.
    task automatic preset_relock(input string name, input bit at_lock_voltage, input real lag_ps,
                                input logic [15:0] settle, input logic [15:0] quiet,
                                input logic [1:0] tap);
        real target_hz = 1e8 * (17.0 + 1.0 / 4.0);
        real hold_us = 10.0;
        bit  locked, acquired, rose = 1'b0, held = 1'b1, writes_right = 1'b1;
        real lock_us, preset_v, written_ns, acquire_ns = -1.0, rise_ns = -1.0, acquire_v = 0.0;
        real rise_ppm = 0.0, worst_ppm = 0.0;
        int  searches, entry_cycles;
        logic [15:0] status, code, applied_settle, applied_quiet;
        begin_case();
        start_channel(1, 4);
        wait_lock(60.0, locked, lock_us);
        if (!locked) begin
            report(name, 1'b0, "no first lock to store");
            return;
        end
        apb_read(STATUS, status);
        apb_read(CODE, code);
        searches = band_searches;
        preset_v = at_lock_voltage ? lock_voltage(int'(status[9:6]), target_hz) : tap_mid_v;
        write_wait(SETTLE, settle, applied_settle, writes_right);
        write_wait(QUIET, quiet, applied_quiet, writes_right);
        entry_cycles = 4 * int'(applied_settle[4:0]) + 22;
        apb_write(TRIM, {tap, 2'b11, status[9:6], code[7:0]});
        written_ns = $realtime;
        start_again();

        // the preset at the first start cycle, when lock falls
        for (int cycle = 0; cycle < 10 && lock === 1'b1; cycle++) @(posedge clk);
        model.filter.preset(preset_v);
        model.vco.kick_cycles = -lag_ps * 1e-12 * model.segment_hz;
        fork
            begin
                wait_acquire(20.0, acquired);
                if (acquired) begin
                    acquire_ns = $realtime;
                    acquire_v = model.vctrl;
                end
            end
            begin
                wait_rise(20.0, rose);
                if (rose) begin
                    rise_ns = $realtime;
                    rise_ppm = model.lo_error_ppm;
                end
            end
        join
        while (rose && held && $realtime - rise_ns < hold_us * 1000.0) begin
            if ($abs(model.lo_error_ppm) > $abs(worst_ppm)) worst_ppm = model.lo_error_ppm;
            held = lock === 1'b1;
            @(posedge clk);
        end
        report(name, locked && writes_right && rose && held && $abs(rise_ppm) <= 20.0 && $abs(worst_ppm) <= 20.0
               && band_searches == searches && acquire_ns > 0.0
               && acquire_ns - written_ns < real'(entry_cycles) / ref_hz * 1e9
               && (tap != 2'b11 || $abs(acquire_v - preset_v) < 0.02) && case_assertions() == 0,
               $sformatf("%s, %s, start tap %0d, filter preset %.3f V, lag %.0f ps, band %0d code %0d, acquisition after %.0f ns at %.3f V, lock after %.0f ns at %.2f ppm, worst %.2f ppm over %.0f us, held %b band searches %0d assertions %0d",
                         wait_label(settle, applied_settle, 1'b1), wait_label(quiet, applied_quiet, 1'b0),
                         tap, preset_v, lag_ps, status[9:6], code[7:0], acquire_ns - written_ns,
                         acquire_v, rise_ns - written_ns, rise_ppm, worst_ppm, hold_us, held,
                         band_searches - searches, case_assertions()));
        apb_write(TRIM, 16'h0000);
        apb_write(SETTLE, SETTLE_RESET);
        apb_write(QUIET, QUIET_RESET);
    endtask

    // Ungated comparisons far from the gated state may still be in the synchronizer when the
    // switch is made. The window is set to the one of bench model at ff_cold (0.44 ns past the
    // reset), and a fixed charge at each ungated comparison puts the ungated loop's lag (the mean
    // over a fraction period) at 0.3 ns, so that a comparison next to the gated state is wide.
    // The switch must hold. A first run finds the lag without the charge, a second takes the
    // charge from the ungated pump current, and a third corrects it by the lag the second gave.
    localparam real FF_COLD_WIDE_S = 0.44e-9;

    real ref_rise_ns = 0.0, last_lag_ns = 0.0, before_last_lag_ns = 0.0, mean_lag_ns = 0.0;
    real lag_sum_ns = 0.0;
    int  lags_summed = 0;

    // Lags are taken within half a period of the reference edge, and a lead is negative.
    always @(posedge model.ref_g) ref_rise_ns = $realtime;
    always @(posedge model.div_g) if (model.ungated === 1'b1) begin
        before_last_lag_ns = last_lag_ns;
        last_lag_ns = $realtime - ref_rise_ns;
        if (last_lag_ns > 0.5 / ref_hz * 1e9) last_lag_ns -= 1.0 / ref_hz * 1e9;
        lag_sum_ns += last_lag_ns;
        lags_summed++;
        if (lags_summed >= model.target_q) begin
            mean_lag_ns = lag_sum_ns / real'(lags_summed);
            lag_sum_ns = 0.0;
            lags_summed = 0;
        end
    end

    // ungated acquisition with the pump on, or the time-out
    task automatic wait_acquire(input real timeout_us, output bit acquired);
        real begin_ns = $realtime;
        acquired = 1'b0;
        while (!acquired && $realtime - begin_ns < timeout_us * 1000.0) begin
            acquired = model.force_on === 1'b0 && model.ungated === 1'b1 && model.code !== 8'd0;
            if (!acquired && sequence_failed()) begin
                note_stop("wait for acquisition");
                break;
            end
            if (!acquired)
                @(posedge clk);
        end
    endtask

    // the end of the forced steps, once the filter has been forced
    task automatic wait_release(input real timeout_us);
        real begin_ns = $realtime;
        bit  forced = 1'b0;
        while ((!forced || model.force_on !== 1'b0) && $realtime - begin_ns < timeout_us * 1000.0) begin
            if (sequence_failed()) begin
                note_stop("wait for the release of the filter");
                break;
            end
            @(posedge clk);
            forced = forced || model.force_on === 1'b1;
        end
    endtask

    task automatic wait_rise(input real timeout_us, output bit rose);
        real begin_ns = $realtime;
        rose = 1'b0;
        while (!rose && $realtime - begin_ns < timeout_us * 1000.0) begin
            if (sequence_failed()) begin
                note_stop("wait for lock");
                break;
            end
            @(posedge clk);
            rose = lock === 1'b1;
        end
    endtask

    task automatic wait_switch(input real timeout_us, output bit switched);
        real begin_ns = $realtime;
        switched = 1'b0;
        while (!switched && $realtime - begin_ns < timeout_us * 1000.0) begin
            if (sequence_failed()) begin
                note_stop("wait for the gated switch");
                break;
            end
            @(posedge clk);
            switched = model.ungated === 1'b0;
        end
    endtask

    task automatic stale_wide(input string name, input int s, input int q);
        real window_s = wide_window_s, fixed_c = pump_ungated_fixed_c, extra_c = 0.0, base_ns;
        real first_ns, second_ns, switch_mean_ns = 0.0;
        bit  switched, locked, acquired;
        real lock_us;
        int  rises;
        wide_window_s = pump_reset_s + FF_COLD_WIDE_S;

        begin_case();
        start_channel(s, q);
        wait_switch(60.0, switched);
        base_ns = mean_lag_ns;

        for (int pass = 0; pass < 2 && switched; pass++) begin
            begin_case();
            start_channel(s, q);
            wait_acquire(60.0, acquired);
            if (!acquired) begin
                switched = 1'b0;
                break;
            end
            if (pass == 0)
                extra_c = pump_ungated_gain_ratio * pump_unit_a * real'(model.code) * (0.3 - base_ns) * 1e-9;
            else if (switch_mean_ns != base_ns)
                extra_c = extra_c * (0.3 - base_ns) / (switch_mean_ns - base_ns);
            pump_ungated_fixed_c = fixed_c + extra_c;
            wait_switch(60.0, switched);
            switch_mean_ns = mean_lag_ns;
        end
        first_ns = before_last_lag_ns;
        second_ns = last_lag_ns;
        rises = ungated_rises;
        wait_lock(60.0, locked, lock_us);
        report(name, switched && locked && ungated_rises == rises && case_assertions() == 0
               && switch_mean_ns > 0.27 && switch_mean_ns < 0.33
               && (first_ns > FF_COLD_WIDE_S * 1e9 || second_ns > FF_COLD_WIDE_S * 1e9),
               $sformatf("s/q %0d/%0d window %.2f ns past the reset, %.2f fC more a comparison, ungated lag %.3f ns (%.3f without), last two ungated lags %.3f and %.3f ns, falls back %0d, lock_us %.2f assertions %0d",
                         s, q, FF_COLD_WIDE_S * 1e9, extra_c * 1e15, switch_mean_ns, base_ns,
                         first_ns, second_ns, ungated_rises - rises, lock_us, case_assertions()));
        wide_window_s = window_s;
        pump_ungated_fixed_c = fixed_c;
    endtask

    // The start tap follows the mid-tap count against the target, so the VCO's mid-tap frequency
    // is put 1.5 counts of the band search on either side of the channel, as near as the count's
    // resolution lets the decision be made surely. Below needs the mid tap and above the high one.
    logic [1:0] forced_tap;

    always @(posedge clk) if (model.force_on === 1'b1) forced_tap = model.tap;

    task automatic start_tap(input string name, input int s, input int q, input real counts);
        real target_hz = 1e8 * (17.0 + real'(s) / real'(q));
        real count_hz = ref_hz / 128.0;
        int  band = 0;
        bit  locked;
        real lock_us;
        logic [1:0] expected = counts < 0.0 ? 2'b01 : 2'b10, started;
        logic [15:0] status;
        for (int b = 1; b < BANDS; b++)
            if ($abs(tuning_hz(b, tap_mid_v) - target_hz) < $abs(tuning_hz(band, tap_mid_v) - target_hz))
                band = b;
        begin_case();
        model.vco.offset_hz = target_hz + counts * count_hz - tuning_hz(band, tap_mid_v);
        start_channel(s, q);
        wait_release(60.0);
        started = forced_tap;
        wait_lock(60.0, locked, lock_us);
        apb_read(STATUS, status);
        report(name, started == expected && status[9:6] == 4'(band) && locked && case_assertions() == 0,
               $sformatf("s/q %0d/%0d mid tap %+.1f counts from the target, band %0d (expected %0d), start tap %0d (expected %0d), lock_us %.2f from acquisition, assertions %0d",
                         s, q, counts, status[9:6], band, started, expected, lock_us, case_assertions()));
    endtask

    // TRACE
    task automatic trace(input real every_us);
        forever begin
            #(every_us * 1000.0);
            $display("trace %.2f us band=%0d code=%0d force=%b tap=%0d ungated=%b lock=%b wide=%b cal_error=%0d vctrl=%.4f error_ppm=%.1f",
                     $realtime / 1000.0, model.band, model.code, model.force_on, model.tap,
                     model.ungated, lock, model.wide, cal_error, model.vctrl, model.lo_error_ppm);
        end
    endtask

    // RUN
    // +case runs one case, and +first and +last a slice of the list by position.
    string only = "";
    real   every_us;
    int    first = 0, last = 1000, position = -1;

    function automatic bit selected(string name);
        position++;
        return (only == "" || only == name) && position >= first && position <= last;
    endfunction

    initial begin
        void'($value$plusargs("case=%s", only));
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("last=%d", last));
        void'($value$plusargs("label=%s", label));
        if ($value$plusargs("trace_us=%f", every_us)) fork trace(every_us); join_none
        wait (loaded);
        if (selected("lock_1_4")) gated_lock("lock_1_4", 1, 4);
        if (selected("gated_0_4")) gated_lock("gated_0_4", 0, 4);
        if (selected("gated_8_20")) gated_lock("gated_8_20", 8, 20);
        if (selected("gated_2_6")) gated_lock("gated_2_6", 2, 6);
        if (selected("midway_bands")) midway_between_bands();
        if (selected("lowest_gain")) lowest_gain();
        if (selected("count_at_wrap")) count_at_wrap();
        if (selected("gated_fallback")) gated_fallback();
        if (selected("bad_channels")) bad_channels();
        if (selected("channel_hop")) channel_hop();
        if (selected("warm_up")) warm_up();
        if (selected("no_varactor_gain")) failed_calibration("no_varactor_gain", 0.0, 0.0, 3'd3, -1);
        if (selected("beyond_band_15")) failed_calibration("beyond_band_15", 1.0, -400e6, 3'd2, 15);
        if (selected("below_band_0")) failed_calibration("below_band_0", 1.0, 400e6, 3'd1, 0);
        if (selected("force_ungated")) ungated_only();
        if (selected("stale_wide_1_4")) stale_wide("stale_wide_1_4", 1, 4);
        if (selected("stale_wide_3_8")) stale_wide("stale_wide_3_8", 3, 8);
        if (selected("tap_1_4_below")) start_tap("tap_1_4_below", 1, 4, -1.5);
        if (selected("tap_1_4_above")) start_tap("tap_1_4_above", 1, 4, 1.5);
        if (selected("tap_1_20_below")) start_tap("tap_1_20_below", 1, 20, -1.5);
        if (selected("tap_1_20_above")) start_tap("tap_1_20_above", 1, 20, 1.5);
        if (selected("stored_1_4")) stored_relock("stored_1_4", 1, 4, SETTLE_RESET);
        if (selected("stored_1_4_short")) stored_relock("stored_1_4_short", 1, 4, SETTLE_SHORT);
        if (selected("stored_1_20")) stored_relock("stored_1_20", 1, 20, SETTLE_RESET);
        if (selected("stored_1_20_short")) stored_relock("stored_1_20_short", 1, 20, SETTLE_SHORT);
        if (selected("stored_reach")) stored_short_reach("stored_reach", SETTLE_RESET, QUIET_RESET);
        if (selected("stored_reach_short")) stored_short_reach("stored_reach_short", SETTLE_SHORT, QUIET_SHORT);
        if (selected("preset_1_4")) preset_relock("preset_1_4", 1'b1, 300.0, SETTLE_SHORT, QUIET_RESET, 2'b01);
        if (selected("preset_1_4_short")) preset_relock("preset_1_4_short", 1'b1, 300.0, SETTLE_SHORT, QUIET_SHORT, 2'b01);
        if (selected("mid_1_4_short")) preset_relock("mid_1_4_short", 1'b0, 300.0, SETTLE_SHORT, QUIET_SHORT, 2'b01);
        if (selected("preset_1_4_unforced")) preset_relock("preset_1_4_unforced", 1'b1, 300.0, SETTLE_RESET, QUIET_RESET, 2'b11);
        if (selected("stored_hop")) stored_hop();
        if (selected("stored_channel")) stored_channel();
        if (selected("ungated_set")) mode_change("ungated_set", 1'b1);
        if (selected("ungated_clear")) mode_change("ungated_clear", 1'b0);
        if (selected("refused_before_enable")) refused_before_enable();
        if (selected("minima")) least_counts("minima", 1, 4, SETTLE_LEAST);
        if (selected("minima_long")) least_counts("minima_long", 1, 4, SETTLE_LONG);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
