// VCO cycle count from the ripple counter's synchronized bits and its counted wraps.
`timescale 1ns / 1ps

module lisfrac_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,      // count_clear as driven to the counter
    input  logic [5:0]  count_q,    // synchronized
    output logic [12:0] value
);

    // WRAP COUNT
    // The counter runs through 64 states in a few reference cycles, so its bits are never read
    // while it counts. Each fall of bit 5 is one wrap. The clear cycle and the one after it are
    // masked, because the synchronizer still holds the bits from before the clear then.
    logic [6:0] wraps;
    logic       high_last, clear_last, fall;

    assign fall = high_last && !count_q[5];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wraps      <= 7'd0;
            high_last  <= 1'b0;
            clear_last <= 1'b0;
        end else begin
            clear_last <= clear;
            if (clear || clear_last) begin
                wraps     <= 7'd0;
                high_last <= 1'b0;
            end else begin
                high_last <= count_q[5];
                if (fall)
                    wraps <= wraps + 7'd1;
            end
        end
    end

    // The value is valid once the gate has been closed for four cycles.
    assign value = {wraps, count_q};

endmodule
