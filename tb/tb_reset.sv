// Reset testbench of the accumulator and the whole control logic that counts unknown outputs.
`timescale 1ns / 1ps

module tb_reset;

    logic       ref_clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;            // power-up, so that the first assertion is an edge
    logic [4:0] s = 5'bx, q = 5'bx, nint = 5'bx;
    logic       gated = 1'bx;
    logic       carry, arm, ungated;
    logic [1:0] nsel;

    lisfrac_accum dut (
        .clk(~ref_clk), .rst_n(rst_n), .s(s), .q(q), .nint(nint), .gated(gated),
        .carry(carry), .nsel(nsel), .arm(arm), .ungated(ungated)
    );

    always #5 if (clock_on) ref_clk = ~ref_clk;

    // CONTROL LOGIC
    // the register block's minima, SETTLE as one word
    logic [5:0]  quiet_least;
    logic [15:0] settle_least;

    assign quiet_least  = ctrl.regs.QUIET_WAIT_MIN;
    assign settle_least = {1'b0, ctrl.regs.SETTLE_COUNT_MIN, ctrl.regs.ACQUIRE_COUNT_MIN,
                           ctrl.regs.START_WAIT_MIN};

    logic        ctrl_rst_n = 1'bx;
    logic        psel = 1'bx, penable = 1'bx, pwrite = 1'bx;
    logic [7:0]  paddr = 8'bx;
    logic [15:0] pwdata = 16'bx;
    logic        wide = 1'bx;
    logic [5:0]  count_q = 6'bx;
    logic [15:0] prdata;
    logic        pready, pslverr;
    logic [3:0]  band;
    logic [7:0]  code;
    logic [1:0]  ctrl_nsel, tap;
    logic        ctrl_carry, ctrl_arm, ctrl_ungated, force_tap, count_en, count_clear;
    logic        vco_en, bias_en, lock, irq;
    logic [2:0]  cal_error;

    lisfrac_ctrl ctrl (
        .clk(~ref_clk), .rst_n(ctrl_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .wide(wide), .count_q(count_q), .band(band), .code(code), .nsel(ctrl_nsel),
        .carry(ctrl_carry), .arm(ctrl_arm), .ungated(ctrl_ungated), .force_tap(force_tap),
        .tap(tap), .count_en(count_en), .count_clear(count_clear), .vco_en(vco_en),
        .bias_en(bias_en), .lock(lock), .cal_error(cal_error), .irq(irq)
    );

    // The counter model steps 17 or 18 states a cycle on the opposite edge, away from the
    // sampling, with a rate that rises with the band and falls with the tap.
    bit counting = 1'b0;

    always @(posedge ref_clk)
        if (counting && count_clear)
            count_q <= 6'd0;
        else if (counting && count_en)
            count_q <= count_q + ((tap == 2'b00) ? 6'd18 : (tap == 2'b10) ? 6'd17 : 6'd17 + band[3]);

    // SCORE
    // Icarus returns 1 from $isunknown of a concatenation even when every bit is known, so the
    // outputs are packed into one vector and tested with a reduction.
    int          passed = 0, failed = 0, unknown = 0;
    logic [4:0]  outputs;
    logic [51:0] ctrl_outputs;

    assign outputs      = {carry, nsel, arm, ungated};
    assign ctrl_outputs = {prdata, pready, pslverr, band, code, ctrl_nsel, ctrl_carry, ctrl_arm,
                           ctrl_ungated, force_tap, tap, count_en, count_clear, vco_en, bias_en,
                           lock, cal_error, irq};

    task automatic check_known(input string when);
        if ((^outputs) !== 1'bx) passed++;
        else begin
            failed++;
            unknown++;
            $display("FAIL %s: carry=%b nsel=%b arm=%b ungated=%b", when, carry, nsel, arm,
                     ungated);
        end
    endtask

    task automatic check_ctrl_known(input string when);
        if ((^ctrl_outputs) !== 1'bx) passed++;
        else begin
            failed++;
            unknown++;
            $display("FAIL %s: lisfrac_ctrl outputs %b", when, ctrl_outputs);
        end
    endtask

    task automatic check_reset_values(input string when);
        if (carry === 1'b0 && nsel === 2'd1 && arm === 1'b0 && ungated === 1'b1) passed++;
        else begin
            failed++;
            $display("FAIL %s: reset values carry=%b nsel=%b arm=%b ungated=%b", when, carry,
                     nsel, arm, ungated);
        end
    endtask

    task automatic run_cycles(input int count, input string when);
        repeat (count) begin
            @(posedge ref_clk);
            #1 check_known(when);
            @(negedge ref_clk);
            #1 check_known(when);
        end
    endtask

    task automatic run_ctrl_cycles(input int count, input string when);
        repeat (count) begin
            @(posedge ref_clk);
            #1 check_ctrl_known(when);
            @(negedge ref_clk);
            #1 check_ctrl_known(when);
        end
    endtask

    // APB accesses are driven half a cycle away from the logic's rising edge.
    task automatic apb_access(input logic write, input logic [7:0] address,
                              input logic [15:0] data, input string when);
        @(posedge ref_clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        #1 check_ctrl_known(when);
        @(posedge ref_clk);
        penable = 1'b1;
        #1 check_ctrl_known(when);
        @(posedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        #1 check_ctrl_known(when);
    endtask

    task automatic check_register(input logic [7:0] address, input logic [15:0] mask,
                                  input logic [15:0] expected, input string when);
        logic [15:0] value;
        @(posedge ref_clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge ref_clk);
        penable = 1'b1;
        #1 value = prdata;
        @(posedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        if ((value & mask) === expected) passed++;
        else begin
            failed++;
            $display("FAIL %s: register 0x%02h reads %h under mask %h, expected %h", when,
                     address, value, mask, expected);
        end
    endtask

    task automatic read_every_register(input string when);
        for (int address = 0; address <= 8'h20; address += 4)
            apb_access(1'b0, 8'(address), 16'd0, $sformatf("%s, read of 0x%02h", when, address));
    endtask

    initial begin
        // reset with unknown inputs and no clock
        #0.5 rst_n = 1'b0;
        #1 check_known("reset before any clock");
        check_reset_values("reset before any clock");

        clock_on = 1'b1;
        run_cycles(4, "reset with unknown inputs");
        check_reset_values("reset with unknown inputs");

        // release into every mode
        s = 5'd1;
        q = 5'd4;
        nint = 5'd17;
        gated = 1'b1;
        #2 rst_n = 1'b1;
        run_cycles(60, "after release, 1/4 gated");

        s = 5'd8;
        q = 5'd20;
        run_cycles(60, "8/20 gated");

        gated = 1'b0;
        run_cycles(20, "ungated");

        // settings the register block never applies
        gated = 1'b1;
        for (int value = 0; value < 32; value += 3) begin
            q = 5'(value);
            s = 5'(31 - value);
            run_cycles(25, $sformatf("out-of-range q=%0d s=%0d", value, 31 - value));
        end

        // asynchronous reset mid-cycle
        s = 5'd3;
        q = 5'd8;
        run_cycles(30, "3/8 gated");
        @(posedge ref_clk);
        #2.7 rst_n = 1'b0;
        #0.1 check_known("asynchronous reset");
        check_reset_values("asynchronous reset");
        run_cycles(3, "held reset");
        #1.3 rst_n = 1'b1;
        run_cycles(40, "second release");

        // CONTROL LOGIC RESET
        // Inputs stay unknown while reset is first asserted, as they are at power-up, and are
        // known from two cycles before the release. Outputs are checked from then on.
        ctrl_rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        @(posedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = 8'h00;
        pwdata  = 16'h0000;
        wide    = 1'b0;
        count_q = 6'd0;
        run_ctrl_cycles(2, "lisfrac_ctrl in reset, inputs known");
        #2 ctrl_rst_n = 1'b1;
        run_ctrl_cycles(20, "lisfrac_ctrl after release");
        read_every_register("lisfrac_ctrl after release");

        // wait registers at reset, writes below the minima refused and the minima applied
        check_register(8'h1C, 16'hFFFF, 16'h3B39, "SETTLE at reset");
        check_register(8'h20, 16'hFFFF, 16'd14, "QUIET at reset");
        check_register(8'h08, 16'hFFFF, 16'h4000, "TRIM at reset");
        apb_access(1'b1, 8'h20, 16'd0, "zero QUIET write");
        check_register(8'h20, 16'hFFFF, 16'd14, "QUIET after a zero write");
        check_register(8'h0C, 16'h0038, 16'h0030, "cal_error after a zero QUIET write");
        apb_access(1'b1, 8'h20, 16'h7FC0 | 16'(quiet_least - 6'd1), "QUIET write below the minimum");
        check_register(8'h20, 16'hFFFF, 16'd14, "QUIET after a write below the minimum");
        apb_access(1'b1, 8'h20, 16'h7FC0 | 16'(quiet_least), "QUIET write of the minimum");
        check_register(8'h20, 16'hFFFF, 16'(quiet_least), "QUIET after a write of the minimum");
        apb_access(1'b1, 8'h20, 16'd14, "QUIET back to reset");
        for (int field = 0; field < 3; field++) begin
            apb_access(1'b1, 8'h1C, settle_least - (16'd1 << (5 * field)), "SETTLE write below a minimum");
            check_register(8'h1C, 16'hFFFF, 16'h3B39, "SETTLE after a write below a minimum");
            check_register(8'h0C, 16'h0038, 16'h0030, "cal_error after a SETTLE write below a minimum");
        end
        apb_access(1'b1, 8'h1C, settle_least, "SETTLE write of the minima");
        check_register(8'h1C, 16'hFFFF, settle_least, "SETTLE after a write of the minima");
        apb_access(1'b1, 8'h1C, 16'h3B39, "SETTLE back to reset");

        // whole sequence from enable with a counting VCO and wide low
        counting = 1'b1;
        apb_access(1'b1, 8'h04, {1'b0, 5'd20, 5'd1, 5'd17}, "CHANNEL write");
        apb_access(1'b1, 8'h00, 16'h0009, "enable");
        run_ctrl_cycles(3200, "lisfrac_ctrl enabled");
        read_every_register("lisfrac_ctrl enabled");

        // wide pulses, a rejected channel, a start it holds off, and a stored start from a
        // valid channel, which takes the enables
        wide = 1'b1;
        run_ctrl_cycles(3, "wide high");
        wide = 1'b0;
        apb_access(1'b1, 8'h04, {1'b0, 5'd10, 5'd9, 5'd17}, "rejected CHANNEL write");
        apb_access(1'b1, 8'h00, 16'h000B, "start");
        run_ctrl_cycles(500, "after start");
        read_every_register("after start");
        check_register(8'h0C, 16'h0038, 16'h0028, "cal_error with a refused channel standing");
        apb_access(1'b1, 8'h08, 16'hB528, "stored TRIM write");
        check_register(8'h08, 16'hFFFF, 16'hB528, "TRIM armed");
        apb_access(1'b1, 8'h04, {1'b0, 5'd20, 5'd1, 5'd17}, "valid CHANNEL write");
        run_ctrl_cycles(300, "stored start");
        check_register(8'h08, 16'hFFFF, 16'h8528, "TRIM after the stored start took it");
        check_register(8'h18, 16'h0300, 16'h0200, "start tap from TRIM");
        read_every_register("after the stored start");

        // asynchronous reset mid-cycle
        @(posedge ref_clk);
        #2.7 ctrl_rst_n = 1'b0;
        #0.1 check_ctrl_known("lisfrac_ctrl asynchronous reset");
        run_ctrl_cycles(3, "lisfrac_ctrl held reset");
        #1.3 ctrl_rst_n = 1'b1;
        run_ctrl_cycles(40, "lisfrac_ctrl second release");
        read_every_register("lisfrac_ctrl second release");

        $display("unknown_outputs = %0d", unknown);
        $display("tb_reset: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
