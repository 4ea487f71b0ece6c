// Start-up, calibration and lock sequencer of the synthesizer.
`timescale 1ns / 1ps

module lisfrac_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic        enable,
    input  logic        start,
    input  logic        channel_applied,
    input  logic        channel_rejected,
    input  logic        wait_rejected,
    input  logic        force_ungated,
    input  logic        band_override_en,
    input  logic        code_override_en,
    input  logic [3:0]  band_override,
    input  logic [7:0]  code_override,
    input  logic [1:0]  tap_override,
    input  logic [4:0]  q,
    input  logic [9:0]  modulus,            // q nint + s
    input  logic [4:0]  start_wait,         // 4 cycles a unit
    input  logic [4:0]  acquire_count,      // 20 cycles a unit
    input  logic [4:0]  settle_count,       // 25 cycles a unit
    input  logic [5:0]  quiet_wait,         // 25 cycles a unit
    output logic        overrides_taken,    // a start takes the override enables

    // measurement and loop
    input  logic        wide,               // synchronized
    input  logic [12:0] count,
    input  logic        arm,
    input  logic        ungated,
    input  logic        trim_busy,
    input  logic [7:0]  code_full,
    input  logic [7:0]  code_acquire,
    output logic        trim_start,
    output logic [8:0]  trim_gain,
    output logic        trim_override_en,
    output logic [7:0]  trim_override_code,

    // analog controls
    output logic [3:0]  band,
    output logic [7:0]  code,
    output logic        gated_request,
    output logic        force_tap,
    output logic [1:0]  tap,
    output logic        count_en,
    output logic        count_clear,
    output logic        vco_en,
    output logic        bias_en,

    // status
    output logic        lock,
    output logic        cal_done,
    output logic [2:0]  cal_error,
    output logic [3:0]  state_code,
    output logic [1:0]  start_tap,
    output logic [11:0] gain,
    output logic        lock_set,
    output logic        lost_set,
    output logic        error_set
);

    localparam int BAND_SETTLE_CYCLES = 20;
    localparam int TAP_SETTLE_CYCLES  = 70;
    localparam int BAND_WINDOW        = 128;
    localparam int COARSE_WINDOW      = 64;     // first two bits of the band search
    localparam int GAIN_WINDOW        = 320;     // 90 or more counts between the gain taps
    localparam int READ_WAIT_CYCLES   = 4;
    localparam int LOCK_TIMEOUT       = 6400;
    localparam logic signed [13:0] GAIN_MIN = 14'sd20;
    localparam logic signed [13:0] GAIN_MAX = 14'sd400;

    // The longest legal acquisition (620 cycles) and QUIET (1575 cycles) take 2195 cycles with
    // no wide comparison, so the time-out leaves a sound relock at any legal count 200 cycles of
    // wide comparisons before it is cut off.
    localparam int REACQUIRE_TIMEOUT  = 2400;

    localparam logic [1:0] TAP_LOW  = 2'b00;
    localparam logic [1:0] TAP_MID  = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;
    localparam logic [1:0] TAP_NONE = 2'b11;    // stored start with the filter left unforced

    localparam logic [2:0] ERROR_NONE      = 3'd0;
    localparam logic [2:0] ERROR_BAND_LOW  = 3'd1;
    localparam logic [2:0] ERROR_BAND_HIGH = 3'd2;
    localparam logic [2:0] ERROR_GAIN      = 3'd3;
    localparam logic [2:0] ERROR_NO_LOCK   = 3'd4;
    localparam logic [2:0] ERROR_CHANNEL   = 3'd5;
    localparam logic [2:0] ERROR_WAIT      = 3'd6;

    // WAITS FROM THE SETTLE AND QUIET REGISTERS
    // The registers never hold a zero field, so no load wraps.
    logic [15:0] start_load, acquire_load, settle_load;
    logic [10:0] quiet_last;

    assign start_load   = {9'd0, start_wait, 2'b00} - 16'd1;
    assign acquire_load = {7'd0, acquire_count, 4'b0000} + {9'd0, acquire_count, 2'b00} - 16'd1;
    assign settle_load  = {7'd0, settle_count, 4'b0000} + {8'd0, settle_count, 3'b000}
                        + {11'd0, settle_count} - 16'd1;
    assign quiet_last   = {1'b0, quiet_wait, 4'b0000} + {2'b00, quiet_wait, 3'b000}
                        + {5'd0, quiet_wait} - 11'd1;

    // STATES
    typedef enum logic [3:0] {
        IDLE           = 4'd0,
        START          = 4'd1,
        BAND           = 4'd2,
        NEIGHBOUR      = 4'd3,
        GAIN_LOW       = 4'd4,
        GAIN_HIGH      = 4'd5,
        TRIM           = 4'd6,
        ACQUIRE        = 4'd7,
        SWITCH         = 4'd8,
        SETTLE         = 4'd9,
        LOCKED         = 4'd10,
        FAIL           = 4'd11,
        SETTLE_UNGATED = 4'd12
    } state_t;

    typedef enum logic [2:0] {
        WAIT,
        CLEAR,
        GAP,
        RUN,
        HOLD
    } phase_t;

    state_t      state, state_next;
    phase_t      phase, phase_next;
    logic [15:0] timer, timer_next;
    logic [12:0] lock_timer, lock_timer_next;
    logic [11:0] reacquire_timer, reacquire_timer_next;
    logic        reacquiring, reacquiring_next;
    logic [3:0]  band_next, trial_bit, trial_bit_next;
    logic [2:0]  cal_error_next;
    logic        cal_done_next, error_set_next, lost_next;
    logic [11:0] gain_next;
    logic [12:0] count_low, count_low_next;
    logic [17:0] kept_scaled, kept_scaled_next;
    logic        kept_below, kept_below_next;
    logic [3:0]  kept_band, kept_band_next;
    logic        mid_below, mid_below_next, mid_valid, mid_valid_next;
    logic [8:0]  trim_gain_next;
    logic [1:0]  start_tap_next;
    logic        refused, refused_next;

    assign state_code = state;

    // OVERRIDES TAKEN BY THE START
    // Every start takes the override fields and clears their enables in the register block, so
    // a stored calibration serves only the start that follows its TRIM write. With both enables
    // the calibration is stored, and the start leads straight to acquisition.
    logic       held_band_en, held_code_en, held_band_en_next, held_code_en_next;
    logic [3:0] held_band, held_band_next;
    logic [7:0] held_code, held_code_next;
    logic [1:0] held_tap, held_tap_next;
    logic       stored, stored_next, stored_trim, stored_trim_next;

    assign stored             = held_band_en && held_code_en;
    assign stored_next        = held_band_en_next && held_code_en_next;
    assign trim_override_en   = held_code_en;
    assign trim_override_code = held_code;

    // BAND TARGET
    // A count below the target needs a higher band. Both sides are scaled by q so that the
    // fractional channel compares exactly.
    logic [17:0] scaled, target, scaled_distance, kept_distance;
    logic        below;

    // The first two bits decide between bands far apart, so a half-length count does. An error
    // next to a boundary ends on the adjacent band, which the neighbour count still corrects.
    logic coarse;

    assign coarse          = (state == BAND) && trial_bit[3:2] != 2'b00;
    assign scaled          = coarse ? 18'(count) * 18'(q) << 1 : 18'(count) * 18'(q);
    assign target          = {1'b0, modulus, 7'd0};
    assign below           = scaled < target;
    assign scaled_distance = below ? target - scaled : scaled - target;
    assign kept_distance   = kept_below ? target - kept_scaled : kept_scaled - target;

    // GAIN CHECK
    logic signed [13:0] difference;
    logic               gain_valid;

    assign difference = $signed({1'b0, count_low}) - $signed({1'b0, count});
    assign gain_valid = (difference >= GAIN_MIN) && (difference <= GAIN_MAX);

    // START TAP
    // Acquisition starts from the mid tap when the mid-tap count is below the target, and from
    // the high tap otherwise, so the VCO always starts slow of the target. The phase detector
    // runs through the forced steps and leaves the high-tap gain count in the state a slow VCO
    // gives, so it pulls the right way from the first comparison. A start on the fast side
    // first pumps the wrong way until the phase slips through, which can carry vctrl past the
    // low tap, and costs more than the longer way from the high tap. A stored start takes the
    // tap from TRIM, and with TAP_NONE the filter keeps its level through the start wait.

    // WIDE AT THE TARGET STATE
    // While ungated, every reference edge is compared and the accumulator's ramp moves the
    // lag by up to a VCO period, which can reach the wide window. Only the comparison at the
    // state that gated mode will use counts then. Its wide flag reaches the synchronizer's
    // output three cycles after arm.
    // After ungated falls, the synchronizer still holds the last two ungated comparisons, which
    // met other accumulator states, so wide is ignored until the first gated one arrives.
    logic [2:0] arm_line;
    logic [1:0] ungated_line;
    logic       wide_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_line     <= 3'd0;
            ungated_line <= 2'b00;
        end else begin
            arm_line     <= {arm_line[1:0], arm};
            ungated_line <= {ungated_line[0], ungated};
        end
    end

    assign wide_seen = wide && (ungated ? arm_line[2] : ungated_line == 2'b00);

    // LOCK DETECTOR
    // The wide window is hundreds of ppm wide in the loop's slow settling, and the code step at
    // the gated switch moves the LO by hundreds of ppm, so no phase window can judge 20 ppm.
    // Lock waits instead for both the gated settle count and the QUIET count, each counted in
    // reference cycles from the gated switch, or from the start of the ungated settle under
    // force_ungated. A wide comparison always leaves the wait, so the count starts again from
    // the next switch. The count is compared, not matched, because a write may lower QUIET
    // below a count already reached.
    logic [10:0] quiet, quiet_next;
    logic        quiet_done;

    function automatic logic waiting_in(input state_t now);
        return (now == SETTLE) || (now == SETTLE_UNGATED) || (now == LOCKED);
    endfunction

    assign quiet_done = quiet >= quiet_last;
    assign quiet_next = (!waiting_in(state) || wide_seen) ? 11'd0
                      : quiet_done ? quiet : quiet + 11'd1;

    // COUNT WINDOW
    function automatic logic counting_in(input state_t now);
        return (now == BAND) || (now == NEIGHBOUR) || (now == GAIN_LOW) || (now == GAIN_HIGH);
    endfunction

    logic counting, count_read;

    assign counting   = counting_in(state);
    assign count_read = counting && (phase == HOLD) && (timer == 16'd0);

    // NEXT STATE
    // A refused channel stands until the next valid CHANNEL write, and no start is taken while
    // it does. A loop already running keeps its channel.
    logic [3:0] chosen_band;
    logic       chosen_below, restart, fallback, start_entry;

    assign refused_next = channel_rejected || (refused && !channel_applied);
    assign restart      = enable && !refused_next && (start || channel_applied);

    always_comb begin
        state_next           = state;
        phase_next           = phase;
        timer_next           = (timer == 16'd0) ? 16'd0 : timer - 16'd1;
        band_next            = band;
        trial_bit_next       = trial_bit;
        cal_error_next       = (channel_applied && cal_error == ERROR_CHANNEL) ? ERROR_NONE : cal_error;
        cal_done_next        = cal_done;
        error_set_next       = 1'b0;
        lost_next            = 1'b0;
        gain_next            = gain;
        count_low_next       = count_low;
        kept_scaled_next     = kept_scaled;
        kept_below_next      = kept_below;
        kept_band_next       = kept_band;
        mid_below_next       = mid_below;
        mid_valid_next       = mid_valid;
        trim_gain_next       = trim_gain;
        start_tap_next       = start_tap;
        reacquiring_next     = reacquiring;
        reacquire_timer_next = reacquire_timer;
        held_band_en_next    = held_band_en;
        held_code_en_next    = held_code_en;
        held_band_next       = held_band;
        held_code_next       = held_code;
        held_tap_next        = held_tap;
        chosen_band          = kept_band;
        chosen_below         = kept_below;
        fallback             = 1'b0;

        // counter gate
        if (counting) begin
            case (phase)
                WAIT:  if (timer == 16'd0) phase_next = CLEAR;
                CLEAR: phase_next = GAP;

                // The gate opens one cycle after the clear falls, so that the counter's
                // asynchronous clear has been released before the first counted VCO edge.
                GAP: begin
                    phase_next = RUN;
                    timer_next = (state == GAIN_LOW || state == GAIN_HIGH)
                               ? 16'(GAIN_WINDOW - 1)
                               : coarse ? 16'(COARSE_WINDOW - 1) : 16'(BAND_WINDOW - 1);
                end
                RUN: if (timer == 16'd0) begin
                    phase_next = HOLD;
                    timer_next = 16'(READ_WAIT_CYCLES - 1);
                end
                default: ;
            endcase
        end

        case (state)
            IDLE: if (enable && !refused_next) state_next = START;

            // a stored start counts against the reacquisition time-out from its acquisition
            START: if (timer == 16'd0) begin
                if (stored) begin
                    if (stored_trim && !trim_busy && !trim_start) begin
                        state_next           = ACQUIRE;
                        timer_next           = acquire_load;
                        reacquiring_next     = 1'b1;
                        reacquire_timer_next = 12'd0;
                    end
                end else if (held_band_en) begin
                    state_next = GAIN_LOW;
                    phase_next = WAIT;
                    timer_next = 16'(TAP_SETTLE_CYCLES - 1);
                end else begin
                    // the band was set at the start, so the first count needs no settling
                    state_next = BAND;
                    phase_next = CLEAR;
                end
            end

            // binary search, one bit a count
            BAND: if (count_read) begin
                if (trial_bit != 4'b0001) begin
                    band_next      = (below ? band : band & ~trial_bit) | (trial_bit >> 1);
                    trial_bit_next = trial_bit >> 1;
                    phase_next     = WAIT;
                    timer_next     = 16'(BAND_SETTLE_CYCLES - 1);
                end else begin
                    kept_band_next   = band;
                    kept_scaled_next = scaled;
                    kept_below_next  = below;
                    if (below && band == 4'd15) begin
                        state_next     = FAIL;
                        cal_error_next = ERROR_BAND_HIGH;
                        error_set_next = 1'b1;
                    end else begin
                        state_next = NEIGHBOUR;
                        band_next  = below ? band + 4'd1 : band - 4'd1;
                        phase_next = WAIT;
                        timer_next = 16'(BAND_SETTLE_CYCLES - 1);
                    end
                end
            end

            // the neighbour on the target's side, and the nearer of the two
            NEIGHBOUR: if (count_read) begin
                if (scaled_distance < kept_distance) begin
                    chosen_band    = band;
                    chosen_below   = below;
                end
                band_next      = chosen_band;
                mid_below_next = chosen_below;
                mid_valid_next = 1'b1;
                if (chosen_band == 4'd0 && !chosen_below) begin
                    state_next     = FAIL;
                    cal_error_next = ERROR_BAND_LOW;
                    error_set_next = 1'b1;
                end else if (chosen_band == 4'd15 && chosen_below) begin
                    state_next     = FAIL;
                    cal_error_next = ERROR_BAND_HIGH;
                    error_set_next = 1'b1;
                end else begin
                    state_next = GAIN_LOW;
                    phase_next = WAIT;
                    timer_next = 16'(TAP_SETTLE_CYCLES - 1);
                end
            end

            GAIN_LOW: if (count_read) begin
                count_low_next = count;
                state_next     = GAIN_HIGH;
                phase_next     = WAIT;
                timer_next     = 16'(TAP_SETTLE_CYCLES - 1);
            end

            // Kvco is negative, so the low tap gives the higher count
            GAIN_HIGH: if (count_read) begin
                gain_next = 12'(difference);
                trim_gain_next = 9'(difference);
                start_tap_next = (!mid_valid || mid_below) ? TAP_MID : TAP_HIGH;
                if (gain_valid) begin
                    state_next = TRIM;
                    timer_next = 16'(TAP_SETTLE_CYCLES - 1);
                end else begin
                    state_next     = FAIL;
                    cal_error_next = ERROR_GAIN;
                    error_set_next = 1'b1;
                end
            end

            // the filter settles to the start tap while the divider runs
            TRIM: if (timer == 16'd0 && !trim_busy && !trim_start) begin
                state_next = ACQUIRE;
                timer_next = acquire_load;
            end

            // Under force_ungated the loop settles ungated, so lock waits as long as after a switch.
            ACQUIRE: begin
                if (wide_seen) begin
                    timer_next = acquire_load;
                end else if (timer == 16'd0 && force_ungated) begin
                    state_next = SETTLE_UNGATED;
                    timer_next = settle_load;
                end else if (timer == 16'd0) begin
                    state_next = SWITCH;
                end
            end

            // ungated falls at the edge that finds arm high, and SETTLE starts at that edge
            SWITCH: begin
                if (wide_seen || force_ungated) begin
                    state_next = ACQUIRE;
                    timer_next = acquire_load;
                end else if (gated_request && arm && ungated) begin
                    state_next = SETTLE;
                    timer_next = settle_load;
                end
            end

            SETTLE, SETTLE_UNGATED: begin
                if (wide_seen || (state == SETTLE && force_ungated)) begin
                    state_next = ACQUIRE;
                    timer_next = acquire_load;
                    if (wide_seen && !reacquiring) begin
                        reacquiring_next     = 1'b1;
                        reacquire_timer_next = 12'd0;
                    end
                end else if (state == SETTLE_UNGATED && !force_ungated) begin
                    state_next = SWITCH;
                end else if (timer == 16'd0 && quiet_done) begin
                    state_next = LOCKED;
                end
            end

            // A change of force_ungated drops lock for the other mode's acquisition or switch,
            // and only a wide comparison is a loss.
            LOCKED: begin
                if (wide_seen) begin
                    state_next = ACQUIRE;
                    lost_next  = 1'b1;
                end else if (force_ungated && gated_request) begin
                    state_next = ACQUIRE;
                end else if (!force_ungated && !gated_request) begin
                    state_next = SWITCH;
                end
                if (state_next != LOCKED) begin
                    timer_next           = acquire_load;
                    reacquiring_next     = 1'b1;
                    reacquire_timer_next = 12'd0;
                end
            end

            FAIL: ;

            default: state_next = IDLE;
        endcase

        // Reacquisition time-out, back to the band search. A stored start has no band search
        // of its own, so it falls back to a full calibration, which takes the calibration
        // clock from zero again.
        if (reacquiring) begin
            if (state == LOCKED || state_next == LOCKED) begin
                reacquiring_next = 1'b0;
            end else if (reacquire_timer == 12'(REACQUIRE_TIMEOUT - 1)) begin
                reacquiring_next = 1'b0;
                mid_valid_next   = 1'b0;
                trial_bit_next   = 4'b1000;
                phase_next       = WAIT;
                timer_next       = 16'(TAP_SETTLE_CYCLES - 1);
                if (held_band_en && !stored) begin
                    state_next = GAIN_LOW;
                    band_next  = held_band;
                end else begin
                    state_next = BAND;
                    band_next  = 4'b1000;
                    fallback   = stored;
                end
            end else begin
                reacquire_timer_next = reacquire_timer + 12'd1;
            end
        end

        if (fallback) begin
            held_band_en_next = 1'b0;
            held_code_en_next = 1'b0;
        end

        // calibration time-out
        if (state != IDLE && state != LOCKED && state != FAIL && !fallback
            && lock_timer == 13'(LOCK_TIMEOUT - 1)) begin
            state_next       = FAIL;
            cal_error_next   = ERROR_NO_LOCK;
            error_set_next   = 1'b1;
            reacquiring_next = 1'b0;
        end

        // restart
        if (restart)
            state_next = START;

        if (!enable)
            state_next = IDLE;

        start_entry = state_next == START && (state != START || restart);
        if (start_entry) begin
            timer_next        = start_load;
            band_next         = band_override_en ? band_override : 4'b1000;
            trial_bit_next    = 4'b1000;
            cal_error_next    = ERROR_NONE;
            cal_done_next     = 1'b0;
            reacquiring_next  = 1'b0;
            mid_valid_next    = 1'b0;
            held_band_en_next = band_override_en;
            held_code_en_next = code_override_en;
            held_band_next    = band_override;
            held_code_next    = code_override;
            held_tap_next     = tap_override;
            if (band_override_en && code_override_en)
                start_tap_next = tap_override;
        end

        if (state_next == LOCKED && state != LOCKED)
            cal_done_next = 1'b1;

        // a refused setting is reported without stopping the sequence
        if (refused_next)
            cal_error_next = ERROR_CHANNEL;
        else if (wait_rejected)
            cal_error_next = ERROR_WAIT;
        if (channel_rejected || wait_rejected)
            error_set_next = 1'b1;
    end

    assign overrides_taken = start_entry;

    // calibration clock from every start, from a fallback and again from a lost lock
    assign lock_timer_next = (start_entry || fallback || state == LOCKED || state_next == IDLE
                              || state_next == FAIL) ? 13'd0 : lock_timer + 13'd1;

    // OUTPUT DECODE
    // Every output to the analog blocks is a flop loaded from the next state, so none of them
    // can glitch.
    logic forced_next, powered_next, gated_request_next, ungated_after;
    logic [1:0] tap_next, start_wait_tap;

    assign start_wait_tap = stored_next ? held_tap_next : TAP_MID;
    assign powered_next   = (state_next != IDLE) && (state_next != FAIL);
    assign forced_next    = (state_next == START && start_wait_tap != TAP_NONE)
                         || (state_next == BAND) || (state_next == NEIGHBOUR)
                         || (state_next == GAIN_LOW) || (state_next == GAIN_HIGH)
                         || (state_next == TRIM);
    assign tap_next       = (state_next == GAIN_LOW) ? TAP_LOW
                          : (state_next == GAIN_HIGH) ? TAP_HIGH
                          : (state_next == TRIM) ? start_tap_next
                          : (state_next == START && start_wait_tap != TAP_NONE) ? start_wait_tap
                          : TAP_MID;
    assign gated_request_next = !force_ungated
                             && ((state_next == SWITCH) || (state_next == SETTLE)
                                 || (state_next == LOCKED && gated_request));

    // STORED CODE
    // The trim divides the stored code by q once a start, as soon as it is idle.
    assign stored_trim_next = stored && state_next == START && !start_entry && !stored_trim
                           && !trim_busy && !trim_start;

    // The accumulator's mode flop after this edge, so that the code steps at the same edge.
    assign ungated_after = !gated_request || (ungated && !arm);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            phase           <= WAIT;
            timer           <= 16'd0;
            lock_timer      <= 13'd0;
            reacquire_timer <= 12'd0;
            reacquiring     <= 1'b0;
            quiet           <= 11'd0;
            band            <= 4'b1000;
            trial_bit       <= 4'b1000;
            code            <= 8'd0;
            gated_request   <= 1'b0;
            force_tap       <= 1'b0;
            tap             <= TAP_MID;
            count_en        <= 1'b0;
            count_clear     <= 1'b0;
            vco_en          <= 1'b0;
            bias_en         <= 1'b0;
            lock            <= 1'b0;
            cal_done        <= 1'b0;
            cal_error       <= ERROR_NONE;
            gain            <= 12'd0;
            count_low       <= 13'd0;
            kept_scaled     <= 18'd0;
            kept_below      <= 1'b0;
            kept_band       <= 4'd0;
            mid_below       <= 1'b0;
            mid_valid       <= 1'b0;
            trim_gain       <= 9'd0;
            start_tap       <= TAP_MID;
            refused         <= 1'b0;
            held_band_en    <= 1'b0;
            held_code_en    <= 1'b0;
            held_band       <= 4'd0;
            held_code       <= 8'd0;
            held_tap        <= TAP_MID;
            trim_start      <= 1'b0;
            stored_trim     <= 1'b0;
            lock_set        <= 1'b0;
            lost_set        <= 1'b0;
            error_set       <= 1'b0;
        end else begin
            state           <= state_next;
            phase           <= phase_next;
            timer           <= timer_next;
            lock_timer      <= lock_timer_next;
            reacquire_timer <= reacquire_timer_next;
            reacquiring     <= reacquiring_next;
            quiet           <= quiet_next;
            band            <= band_next;
            trial_bit       <= trial_bit_next;
            cal_error       <= cal_error_next;
            cal_done        <= cal_done_next;
            gain            <= gain_next;
            count_low       <= count_low_next;
            kept_scaled     <= kept_scaled_next;
            kept_below      <= kept_below_next;
            kept_band       <= kept_band_next;
            mid_below       <= mid_below_next;
            mid_valid       <= mid_valid_next;
            trim_gain       <= trim_gain_next;
            start_tap       <= start_tap_next;
            refused         <= refused_next;
            held_band_en    <= held_band_en_next;
            held_code_en    <= held_code_en_next;
            held_band       <= held_band_next;
            held_code       <= held_code_next;
            held_tap        <= held_tap_next;

            gated_request <= gated_request_next;
            force_tap     <= forced_next;
            tap           <= tap_next;
            vco_en        <= powered_next;
            bias_en       <= powered_next;
            count_clear   <= counting_in(state_next) && phase_next == CLEAR;
            count_en      <= counting_in(state_next) && phase_next == RUN;
            lock          <= (state_next == LOCKED);

            // The pump is idle at code 0 while the filter is forced. A held code would pump
            // into the force switch every cycle and pull vctrl off the tap.
            if (state_next == ACQUIRE || state_next == SWITCH || state_next == SETTLE
                || state_next == SETTLE_UNGATED || state_next == LOCKED)
                code <= ungated_after ? code_acquire : code_full;
            else
                code <= 8'd0;

            trim_start  <= ((state_next == TRIM) && (state != TRIM)) || stored_trim_next;
            stored_trim <= !start_entry && (stored_trim || stored_trim_next);
            lock_set    <= (state_next == LOCKED) && (state != LOCKED);
            lost_set    <= lost_next;
            error_set   <= error_set_next;
        end
    end

endmodule
