// Runs lisfrac_trim once on the gain count given as plusargs and prints both codes.
`timescale 1ns / 1ps

module trim_driver;

    localparam int LONGEST = 200;      // reference cycles; the trim takes about 45

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] trim_a;
    logic [9:0]  modulus;
    logic [4:0]  q;
    logic [8:0]  gain;
    logic        busy;
    logic [7:0]  code_full, code_acquire;
    int          value, cycles;

    lisfrac_trim trim (
        .clk(clk), .rst_n(rst_n), .start(start), .trim_a(trim_a), .modulus(modulus), .q(q),
        .gain(gain), .override_en(1'b0), .override_code(8'd0), .busy(busy),
        .code_full(code_full), .code_acquire(code_acquire)
    );

    always #5 clk = ~clk;

    // ARGUMENTS
    task automatic argument(input string name, input int found, input int number, input int width);
        if (found == 0 || number < 0 || number >= (1 << width)) begin
            $display("trim_driver: no %0d-bit +%s=", width, name);
            $fatal(1);
        end
    endtask

    initial begin
        argument("trim_a", $value$plusargs("trim_a=%d", value), value, 12);
        trim_a = 12'(value);
        argument("modulus", $value$plusargs("modulus=%d", value), value, 10);
        modulus = 10'(value);
        argument("q", $value$plusargs("q=%d", value), value, 5);
        q = 5'(value);
        argument("gain", $value$plusargs("gain=%d", value), value, 9);
        gain = 9'(value);

        // RUN
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (busy && cycles < LONGEST) begin
            @(negedge clk);
            cycles++;
        end
        if (busy) begin
            $display("trim_driver: still busy after %0d cycles", LONGEST);
            $fatal(1);
        end
        $display("code_full = %0d", code_full);
        $display("code_acquire = %0d", code_acquire);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
