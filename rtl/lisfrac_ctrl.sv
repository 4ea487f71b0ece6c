// Control logic of the synthesizer: registers, synchronizers, sequencer and accumulator.
`timescale 1ns / 1ps

module lisfrac_ctrl (
    input  logic        clk,            // ref_b
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        wide,
    input  logic [5:0]  count_q,
    output logic [3:0]  band,
    output logic [7:0]  code,
    output logic [1:0]  nsel,
    output logic        carry,
    output logic        arm,
    output logic        ungated,
    output logic        force_tap,      // loop_filter force, renamed because force is a keyword
    output logic [1:0]  tap,
    output logic        count_en,
    output logic        count_clear,
    output logic        vco_en,
    output logic        bias_en,
    output logic        lock,
    output logic [2:0]  cal_error,
    output logic        irq
);

    localparam logic [11:0] TRIM_A_RESET = 12'd509;   // 31.8125, from the model's lock points at three corners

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

    // INPUT SYNCHRONIZERS
    logic       wide_sync;
    logic [5:0] count_sync;

    lisfrac_sync #(.WIDTH(7)) input_sync (
        .clk  (clk),
        .rst_n(reset_sync_n),
        .d    ({wide, count_q}),
        .q    ({wide_sync, count_sync})
    );

    // REGISTERS
    logic        enable, start, force_ungated;
    logic [4:0]  nint, s, q;
    logic        channel_applied, channel_rejected;
    logic [7:0]  code_override;
    logic [3:0]  band_override;
    logic        code_override_en, band_override_en;
    logic [1:0]  tap_override;
    logic        overrides_taken;
    logic [11:0] trim_a;
    logic [4:0]  start_wait, acquire_count, settle_count;
    logic [5:0]  quiet_wait;
    logic        wait_rejected;
    logic        cal_done;
    logic [3:0]  state_code;
    logic [1:0]  start_tap;
    logic [7:0]  code_full, code_acquire;
    logic [11:0] gain;
    logic        lock_set, lost_set, error_set;

    lisfrac_regs #(.TRIM_A_RESET(TRIM_A_RESET)) regs (
        .clk             (clk),
        .rst_n           (reset_sync_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .enable          (enable),
        .start           (start),
        .force_ungated   (force_ungated),
        .nint            (nint),
        .s               (s),
        .q               (q),
        .channel_applied (channel_applied),
        .channel_rejected(channel_rejected),
        .code_override   (code_override),
        .band_override   (band_override),
        .code_override_en(code_override_en),
        .band_override_en(band_override_en),
        .tap_override    (tap_override),
        .overrides_taken (overrides_taken),
        .trim_a          (trim_a),
        .start_wait      (start_wait),
        .acquire_count   (acquire_count),
        .settle_count    (settle_count),
        .quiet_wait      (quiet_wait),
        .wait_rejected   (wait_rejected),
        .lock            (lock),
        .cal_done        (cal_done),
        .cal_error       (cal_error),
        .band            (band),
        .gated           (!ungated),
        .state           (state_code),
        .gain            (gain),
        .gated_code      (code_full),
        .start_tap       (start_tap),
        .lock_set        (lock_set),
        .lost_set        (lost_set),
        .error_set       (error_set),
        .irq             (irq)
    );

    // COUNT AND TRIM
    logic [12:0] count_value;
    logic [9:0]  modulus;
    logic        trim_start, trim_busy;
    logic [8:0]  trim_gain;
    logic        trim_override_en;
    logic [7:0]  trim_override_code;

    assign modulus = 10'(q) * 10'(nint) + 10'(s);

    lisfrac_count counter (
        .clk    (clk),
        .rst_n  (reset_sync_n),
        .clear  (count_clear),
        .count_q(count_sync),
        .value  (count_value)
    );

    lisfrac_trim trim (
        .clk          (clk),
        .rst_n        (reset_sync_n),
        .start        (trim_start),
        .trim_a       (trim_a),
        .modulus      (modulus),
        .q            (q),
        .gain         (trim_gain),
        .override_en  (trim_override_en),
        .override_code(trim_override_code),
        .busy         (trim_busy),
        .code_full    (code_full),
        .code_acquire (code_acquire)
    );

    // SEQUENCER
    logic gated_request;

    lisfrac_sequencer sequencer (
        .clk             (clk),
        .rst_n           (reset_sync_n),
        .enable          (enable),
        .start           (start),
        .channel_applied (channel_applied),
        .channel_rejected(channel_rejected),
        .wait_rejected   (wait_rejected),
        .force_ungated   (force_ungated),
        .band_override_en(band_override_en),
        .code_override_en(code_override_en),
        .band_override   (band_override),
        .code_override   (code_override),
        .tap_override    (tap_override),
        .q               (q),
        .modulus         (modulus),
        .start_wait      (start_wait),
        .acquire_count   (acquire_count),
        .settle_count    (settle_count),
        .quiet_wait      (quiet_wait),
        .overrides_taken (overrides_taken),
        .wide            (wide_sync),
        .count           (count_value),
        .arm             (arm),
        .ungated         (ungated),
        .trim_busy       (trim_busy),
        .code_full       (code_full),
        .code_acquire    (code_acquire),
        .trim_start      (trim_start),
        .trim_gain       (trim_gain),
        .trim_override_en  (trim_override_en),
        .trim_override_code(trim_override_code),
        .band            (band),
        .code            (code),
        .gated_request   (gated_request),
        .force_tap       (force_tap),
        .tap             (tap),
        .count_en        (count_en),
        .count_clear     (count_clear),
        .vco_en          (vco_en),
        .bias_en         (bias_en),
        .lock            (lock),
        .cal_done        (cal_done),
        .cal_error       (cal_error),
        .state_code      (state_code),
        .start_tap       (start_tap),
        .gain            (gain),
        .lock_set        (lock_set),
        .lost_set        (lost_set),
        .error_set       (error_set)
    );

    // ACCUMULATOR
    // The applied channel is always in range, and the accumulator keeps its own reset
    // synchronizer, so it takes the synchronized reset as an asynchronous one.
    lisfrac_accum accum (
        .clk    (clk),
        .rst_n  (reset_sync_n),
        .s      (s),
        .q      (q),
        .nint   (nint),
        .gated  (gated_request),
        .carry  (carry),
        .nsel   (nsel),
        .arm    (arm),
        .ungated(ungated)
    );

endmodule
