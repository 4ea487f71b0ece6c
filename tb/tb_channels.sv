// Cold start of the synthesizer model on one channel, reported as one line.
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
    real stop_us = 80.0, hold_us = 10.0, trace_us = 0.0;
    real enable_ns, good_ns, lock_us;
    bit  good;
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

    // RUN
    initial begin
        void'($value$plusargs("s=%d", s));
        void'($value$plusargs("q=%d", q));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("hold_us=%f", hold_us));
        void'($value$plusargs("trace_us=%f", trace_us));
        if (trace_us > 0.0) fork trace(); join_none

        #20 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        apb_write(8'h04, 16'((q << 10) | (s << 5) | nint));
        apb_write(8'h00, 16'h0001);
        enable_ns = $realtime;

        // within 20 ppm with lock, and staying so for hold_us
        good = 1'b0;
        good_ns = -1.0;
        while ($realtime < stop_us * 1000.0) begin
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
        lock_us = good ? (good_ns - enable_ns) / 1000.0 : -1.0;

        apb_read(8'h0C, status);
        apb_read(8'h10, gain);
        apb_read(8'h18, code);
        $display("channel s=%0d q=%0d nint=%0d band=%0d gain=%0d code=%0d lock_us=%.3f error_ppm=%.3f vctrl_v=%.4f assertions=%0d",
                 s, q, nint, status[9:6], gain[11:0], code[7:0], lock_us, model.lo_error_ppm,
                 model.vctrl, model.assertion_count);
        $finish;
    end

endmodule
