// Cold start of the synthesizer model on one channel, then a hop or a stored-calibration relock, one line each.
`timescale 1ns / 1fs

module tb_channels;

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
    localparam logic [7:0] GAIN = 8'h10, CODE = 8'h18;
    localparam int ENABLE = 1;
    localparam logic [2:0] ERROR_CHANNEL = 3'd5;
    localparam int SHIFT_CYCLES = 4;    // a div pulse lasts well under one reference cycle

    // APB
    `include "lisfrac_apb.svh"

    // SETTINGS
    int  s = 0, q = 4, nint = 17;
    int  hop_s = -1, hop_q = 0;
    int  stored = 0;
    int  restart_cycles = 20;           // from a channel write to its restart or refusal
    int  control = ENABLE;              // CTRL at each enable
    logic [15:0] forced_settle = 16'h0000, forced_quiet = 16'h0000;
    real release_phase = 0.0;           // divider's offset at each start, in periods
    real stop_us = 80.0, hold_us = 10.0, trace_us = 0.0;
    real start_ns;
    int  clocks = 0;

    always @(posedge clk) clocks++;

    function automatic int reference_cycles(real us);
        return int'($ceil(us * 1e-6 * lisfrac_rn_pkg::ref_hz));
    endfunction

    function automatic logic [15:0] channel_word(int s, int q);
        return 16'((q << 10) | (s << 5) | nint);
    endfunction

    function automatic bit in_lock();
        return lock === 1'b1 && model.lo_error_valid && model.lo_error_ppm <= 20.0
               && model.lo_error_ppm >= -20.0;
    endfunction

    // A wait that runs out ends the run, so that a stuck stage can never read as a result.
    task automatic ran_out(input string what, input int cycles);
        $fatal(1, "time-out: %s within %0d reference cycles, at %.3f us", what, cycles,
               $realtime / 1000.0);
    endtask

    // TRACE
    task automatic trace();
        forever begin
            #(trace_us * 1000.0);
            $display("trace %.2f us band=%0d code=%0d force=%b tap=%0d ungated=%b lock=%b wide=%b cal_error=%0d vctrl=%.4f error_ppm=%.1f",
                     $realtime / 1000.0, model.band, model.code, model.force_on, model.tap,
                     model.ungated, lock, model.wide, cal_error, model.vctrl, model.lo_error_ppm);
        end
    endtask

    // DIVIDER OFFSET
    // The divider's counter is moved on by part of a period at each start, which moves the
    // reference phase at the release of acquisition by the same fraction. A locked loop has
    // pulled the divider onto the reference, so a hop takes its own offset once the restart has
    // forced the filter and holds Change open, when no comparison is made. The shift waits
    // while a pulse is in flight, because the divider then holds no next edge.
    task automatic shift_divider();
        int limit = clocks + SHIFT_CYCLES;
        while (model.divider.edge_phase > 1e29 && clocks < limit) @(posedge model.step);
        if (model.divider.edge_phase > 1e29) ran_out("divider pulse still in flight", SHIFT_CYCLES);
        model.divider.edge_phase += release_phase * (real'(nint) + real'(s) / real'(q));
    endtask

    // RESTART OR REFUSAL
    // A valid channel write restarts the sequence, which forces the filter with Change open.
    // One out of range is refused with cal_error 5 and the loop stays on its channel.
    function automatic bit restarted();
        return model.force_on === 1'b1 && model.ungated === 1'b1;
    endfunction

    task automatic wait_restart(output bit refused);
        int limit = clocks + restart_cycles;
        while (!restarted() && cal_error !== ERROR_CHANNEL && clocks < limit)
            @(posedge clk or model.force_on or model.ungated or cal_error);
        refused = cal_error === ERROR_CHANNEL;
        if (!refused && !restarted())
            ran_out($sformatf("no restart or refusal of the write of %0d/%0d", hop_s, hop_q),
                    restart_cycles);
    endtask

    // WAITS BELOW THE REGISTERS' MINIMA
    // The lock-minima sweep drives SETTLE and QUIET past the register block, which refuses
    // writes below the minima it has been given.
    task automatic force_waits();
        if (forced_settle != 16'h0000) begin
            force model.logic_core.regs.start_wait = forced_settle[4:0];
            force model.logic_core.regs.acquire_count = forced_settle[9:5];
            force model.logic_core.regs.settle_count = forced_settle[14:10];
        end
        if (forced_quiet != 16'h0000)
            force model.logic_core.regs.quiet_wait = forced_quiet[5:0];
    endtask

    // LOCK AND REPORT
    // Within 20 ppm with lock, and staying so for hold_us, timed from start_ns. The line names
    // the channel the logic holds, so that a refused write can never read as the asked channel.
    // It is taken from the register block's outputs, because another bus read would move the
    // next stage's start against the accumulator.
    task automatic report(input int hop, input int relock);
        int  stop_cycles = reference_cycles(stop_us), hold_cycles = reference_cycles(hold_us);
        int  held = 0;
        real good_ns = -1.0, lock_us = -1.0;
        logic [15:0] status, gain, code;

        for (int cycle = 0; cycle < stop_cycles && held <= hold_cycles; cycle++) begin
            @(posedge clk);
            if (in_lock()) begin
                if (held == 0) good_ns = $realtime;
                held++;
            end else begin
                held = 0;
            end
        end
        if (held > hold_cycles)
            lock_us = (good_ns - start_ns) / 1000.0;
        else
            $display("no lock: %0d/%0d not held for %0d reference cycles within %0d of its start",
                     s, q, hold_cycles, stop_cycles);

        apb_read(STATUS, status);
        apb_read(GAIN, gain);
        apb_read(CODE, code);
        $display("channel s=%0d q=%0d nint=%0d band=%0d gain=%0d code=%0d lock_us=%.3f error_ppm=%.3f vctrl_v=%.4f assertions=%0d lock_off=%0d lock_off_ppm=%.3f release=%.3f hop=%0d stored=%0d cal_error=%0d",
                 model.logic_core.s, model.logic_core.q, model.logic_core.nint, status[9:6], gain[11:0], code[7:0],
                 lock_us, model.lo_error_ppm, model.vctrl, model.assertion_count,
                 model.lock_off_count, model.lock_off_worst_ppm, release_phase, hop, relock,
                 status[5:3]);
    endtask

    // After a refused hop the loop must stay in lock on its own channel through the hold, and
    // after a refused cold start it must never start: lost_cycles counts the reference cycles
    // of the hold out of lock, or with the loop powered or locked.
    function automatic bit started();
        return model.bias_en === 1'b1 || model.vco_en === 1'b1 || lock === 1'b1;
    endfunction

    task automatic report_refused(input int hop, input int asked_s, input int asked_q);
        int  hold_cycles = reference_cycles(hold_us), lost = 0;
        logic [15:0] status, kept;
        for (int cycle = 0; cycle < hold_cycles; cycle++) begin
            @(posedge clk);
            if (hop != 0 ? !in_lock() : started()) lost++;
        end
        apb_read(STATUS, status);
        apb_read(CHANNEL, kept);
        $display("refused s=%0d q=%0d nint=%0d cal_error=%0d held_s=%0d held_q=%0d lost_cycles=%0d error_ppm=%.3f assertions=%0d release=%.3f hop=%0d",
                 asked_s, asked_q, nint, status[5:3], kept[9:5], kept[14:10], lost,
                 model.lo_error_ppm, model.assertion_count, release_phase, hop);
    endtask

    // STORED CALIBRATION
    // The band, code and start tap of the cold start go into TRIM while disabled, so the enable
    // leads from the start wait straight to acquisition.
    task automatic stored_relock();
        logic [15:0] status, code;
        apb_read(STATUS, status);
        apb_read(CODE, code);
        apb_write(CTRL, 16'h0000);
        apb_write(TRIM, {code[9:8], 2'b11, status[9:6], code[7:0]});
        shift_divider();
        apb_write(CTRL, 16'(control));
        start_ns = $realtime;
        report(0, 1);
    endtask

    // RUN
    initial begin
        bit refused;
        void'($value$plusargs("s=%d", s));
        void'($value$plusargs("q=%d", q));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("hop_s=%d", hop_s));
        void'($value$plusargs("hop_q=%d", hop_q));
        void'($value$plusargs("stored=%d", stored));
        void'($value$plusargs("restart_cycles=%d", restart_cycles));
        void'($value$plusargs("release=%f", release_phase));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("hold_us=%f", hold_us));
        void'($value$plusargs("trace_us=%f", trace_us));
        void'($value$plusargs("control=%d", control));
        void'($value$plusargs("force_settle=%h", forced_settle));
        void'($value$plusargs("force_quiet=%d", forced_quiet));
        if (trace_us > 0.0) fork trace(); join_none
        force_waits();

        if (release_phase < 0.0 || release_phase >= 1.0) $fatal(1, "release %f outside 0 to 1", release_phase);
        if (stored != 0 && hop_s >= 0) $fatal(1, "a run takes a hop or a stored relock, not both");
        #20 rst_n = 1'b1;
        shift_divider();
        repeat (4) @(posedge clk);
        // a refusal reaches cal_error one cycle after its write, well within the enable's write
        apb_write(CHANNEL, channel_word(s, q));
        apb_write(CTRL, 16'(control));
        start_ns = $realtime;
        refused = cal_error === ERROR_CHANNEL;
        if (refused) begin
            report_refused(0, s, q);
            $finish;
        end
        report(0, 0);

        if (hop_s >= 0) begin
            apb_write(CHANNEL, channel_word(hop_s, hop_q));
            start_ns = $realtime;
            wait_restart(refused);
            if (refused) begin
                report_refused(1, hop_s, hop_q);
            end else begin
                s = hop_s;
                q = hop_q;
                @(posedge clk);
                shift_divider();
                report(1, 0);
            end
        end else if (stored != 0) begin
            stored_relock();
        end
        $finish;
    end

endmodule
