// First-order fractional accumulator and Change arm of the gated detector.
`timescale 1ns / 1ps

module lisfrac_accum (
    input  logic       clk,     // ref_b, rises at every falling reference edge
    input  logic       rst_n,
    input  logic [4:0] s,
    input  logic [4:0] q,
    input  logic [4:0] nint,
    input  logic       gated,
    output logic       carry,
    output logic [1:0] nsel,
    output logic       arm,
    output logic       ungated
);

    // CYCLE ALIGNMENT
    // Cycle k starts at the falling reference edge F(k), which loads acc(k), carry(k) and arm(k)
    // together. The counters take nsel + carry in the div pulse at the rising edge R(k+1), half a
    // period later, so the divider period from R(k+1) to R(k+2) counts 16 + nsel + carry(k) VCO
    // cycles. The change flop samples arm(k) at F(k+1), and R(k+2) is the edge compared. Its
    // divider edge leads the edge of state 0 by acc(k)/q of a VCO period, and we say that this
    // comparison meets acc(k). arm(k) is therefore decoded from the same next state as acc(k).

    // RESET SYNCHRONIZER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // CHANNEL CAPTURE
    logic [4:0] s_held, q_held;
    logic       channel_change, channel_valid;

    assign channel_change = (s != s_held) || (q != q_held);
    assign channel_valid  = (q_held >= 5'd4) && (q_held <= 5'd20) && (s_held < q_held);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            s_held <= 5'd0;
            q_held <= 5'd0;
        end else if (channel_change) begin
            s_held <= s;
            q_held <= q;
        end
    end

    // GCD BY SUBTRACTION
    // Euclid on s and q gives g = q for s = 0 without a special case. It needs at most q cycles.
    logic [4:0] gcd_a, gcd_b;
    logic       gcd_busy;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            gcd_a    <= 5'd0;
            gcd_b    <= 5'd0;
            gcd_busy <= 1'b1;
        end else if (channel_change) begin
            gcd_a    <= q;
            gcd_b    <= s;
            gcd_busy <= 1'b1;
        end else if (gcd_busy) begin
            if (gcd_b == 5'd0) begin
                gcd_busy <= 1'b0;
            end else if (gcd_a >= gcd_b) begin
                gcd_a <= gcd_a - gcd_b;
            end else begin
                gcd_a <= gcd_b;
                gcd_b <= gcd_a;
            end
        end
    end

    // TARGET STATE
    // The target is g * floor(q / 2g). The quotient q/g is odd exactly when q and g share their
    // lowest set bit, and then the target is (q - g) / 2, otherwise q / 2.
    logic [4:0] q_low_bit, g_low_bit, target;
    logic       ready;

    assign q_low_bit = q_held & (~q_held + 5'd1);
    assign g_low_bit = gcd_a & (~gcd_a + 5'd1);
    assign target    = (q_low_bit == g_low_bit) ? (q_held - gcd_a) >> 1 : q_held >> 1;
    assign ready     = channel_valid && !gcd_busy && !channel_change;

    // ACCUMULATOR
    logic [5:0] sum;
    logic [4:0] acc, acc_next;
    logic       wrap;

    assign sum      = {1'b0, acc} + {1'b0, s_held};
    assign wrap     = channel_valid && (sum >= {1'b0, q_held});
    assign acc_next = !channel_valid ? 5'd0 : wrap ? 5'(sum - {1'b0, q_held}) : sum[4:0];

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            acc   <= 5'd0;
            carry <= 1'b0;
        end else if (channel_change) begin
            acc   <= 5'd0;
            carry <= 1'b0;
        end else begin
            acc   <= acc_next;
            carry <= wrap;
        end
    end

    // ARM SCHEDULE
    // After the first match the countdown spaces arms by exactly q cycles. The state sequence
    // repeats every q/g cycles, so every arm still lands on the target.
    logic [4:0] countdown;
    logic       arm_next;

    assign arm_next = ready && (acc_next == target) && (countdown == 5'd0);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            arm       <= 1'b0;
            countdown <= 5'd0;
        end else if (channel_change) begin
            arm       <= 1'b0;
            countdown <= 5'd0;
        end else begin
            arm <= arm_next;
            if (arm_next)
                countdown <= q_held - 5'd1;
            else if (countdown != 5'd0)
                countdown <= countdown - 5'd1;
        end
    end

    // MODE AND INTEGER PART
    // ungated falls only at an edge where the flop also takes arm high, so Change stays high
    // through the handover and the first gated comparison meets the target. It rises at once.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            ungated <= 1'b1;
            nsel    <= 2'd1;
        end else begin
            if (!gated)
                ungated <= 1'b1;
            else if (arm)
                ungated <= 1'b0;
            nsel <= 2'(nint - 5'd16);
        end
    end

endmodule
