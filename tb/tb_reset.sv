// Reset testbench of the accumulator that fails on any unknown output.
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

    // SCORE
    // Icarus returns 1 from $isunknown of a concatenation even when every bit is known, so the
    // outputs are packed into one vector and tested with a reduction.
    int         passed = 0, failed = 0;
    logic [4:0] outputs;

    assign outputs = {carry, nsel, arm, ungated};

    task automatic check_known(input string when);
        if ((^outputs) !== 1'bx) passed++;
        else begin
            failed++;
            $display("FAIL %s: carry=%b nsel=%b arm=%b ungated=%b", when, carry, nsel, arm,
                     ungated);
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

        $display("tb_reset: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_reset failed");
        $finish;
    end

endmodule
