// Cold start of the synthesizer model on one channel, and an optional hop, one line each.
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

    // APB
    `include "lisfrac_apb.svh"

    // SETTINGS
    int  s = 0, q = 4, nint = 17;
    int  hop_s = -1, hop_q = 0;
    real release_phase = 0.0;           // divider's offset at each channel write, in periods
    real stop_us = 80.0, hold_us = 10.0, trace_us = 0.0;
    real start_ns;
    logic [15:0] status, gain, code;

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
        while (model.divider.edge_phase > 1e29) @(posedge model.step);
        model.divider.edge_phase += release_phase * (real'(nint) + real'(s) / real'(q));
    endtask

    // LOCK AND REPORT
    // Within 20 ppm with lock, and staying so for hold_us, timed from start_ns.
    task automatic report(input int stage);
        bit  good = 1'b0;
        real good_ns = -1.0, lock_us;
        while ($realtime < start_ns + stop_us * 1000.0) begin
            @(posedge clk);
            if (lock === 1'b1 && model.lo_error_valid && model.lo_error_ppm <= 20.0
                && model.lo_error_ppm >= -20.0) begin
                if (!good) good_ns = $realtime;
                good = 1'b1;
                if ($realtime - good_ns >= hold_us * 1000.0) break;
            end else begin
                good = 1'b0;
            end
        end
        lock_us = good ? (good_ns - start_ns) / 1000.0 : -1.0;

        apb_read(8'h0C, status);
        apb_read(8'h10, gain);
        apb_read(8'h18, code);
        $display("channel s=%0d q=%0d nint=%0d band=%0d gain=%0d code=%0d lock_us=%.3f error_ppm=%.3f vctrl_v=%.4f assertions=%0d release=%.3f hop=%0d",
                 s, q, nint, status[9:6], gain[11:0], code[7:0], lock_us, model.lo_error_ppm,
                 model.vctrl, model.assertion_count, release_phase, stage);
    endtask

    // RUN
    initial begin
        void'($value$plusargs("s=%d", s));
        void'($value$plusargs("q=%d", q));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("hop_s=%d", hop_s));
        void'($value$plusargs("hop_q=%d", hop_q));
        void'($value$plusargs("release=%f", release_phase));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("hold_us=%f", hold_us));
        void'($value$plusargs("trace_us=%f", trace_us));
        if (trace_us > 0.0) fork trace(); join_none

        if (release_phase < 0.0 || release_phase >= 1.0) $fatal(1, "release %f outside 0 to 1", release_phase);
        #20 rst_n = 1'b1;
        shift_divider();
        repeat (4) @(posedge clk);
        apb_write(8'h04, 16'((q << 10) | (s << 5) | nint));
        apb_write(8'h00, 16'h0001);
        start_ns = $realtime;
        report(0);

        if (hop_s >= 0) begin
            s = hop_s;
            q = hop_q;
            apb_write(8'h04, 16'((q << 10) | (s << 5) | nint));
            start_ns = $realtime;
            wait (model.force_on === 1'b1 && model.ungated === 1'b1);
            @(posedge clk);
            shift_divider();
            report(1);
        end
        $finish;
    end

endmodule
