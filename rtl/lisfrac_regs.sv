// APB register block of the synthesizer control.
`timescale 1ns / 1ps

module lisfrac_regs #(
    parameter logic [11:0] TRIM_A_RESET = 12'd509
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control fields
    output logic        enable,
    output logic        start,              // one cycle per write of CTRL.start
    output logic        force_ungated,
    output logic [4:0]  nint,
    output logic [4:0]  s,
    output logic [4:0]  q,
    output logic        channel_applied,    // one cycle per valid CHANNEL write
    output logic        channel_rejected,   // one cycle per CHANNEL write out of range
    output logic [7:0]  code_override,
    output logic [3:0]  band_override,
    output logic        code_override_en,
    output logic        band_override_en,
    output logic [1:0]  tap_override,       // start tap of a stored start
    input  logic        overrides_taken,    // a start took the enables
    output logic [11:0] trim_a,
    output logic [4:0]  start_wait,         // 4 reference cycles a unit
    output logic [4:0]  acquire_count,      // 20 reference cycles a unit
    output logic [4:0]  settle_count,       // 25 reference cycles a unit
    output logic [5:0]  quiet_wait,         // 25 reference cycles a unit
    output logic        wait_rejected,      // one cycle per SETTLE or QUIET write below a minimum

    // status from the sequencer
    input  logic        lock,
    input  logic        cal_done,
    input  logic [2:0]  cal_error,
    input  logic [3:0]  band,
    input  logic        gated,
    input  logic [3:0]  state,
    input  logic [11:0] gain,
    input  logic [7:0]  gated_code,         // the trim's or the stored code, not code/q
    input  logic [1:0]  start_tap,
    input  logic        lock_set,
    input  logic        lost_set,
    input  logic        error_set,
    output logic        irq
);

    localparam logic [7:0] ADDR_CTRL    = 8'h00;
    localparam logic [7:0] ADDR_CHANNEL = 8'h04;
    localparam logic [7:0] ADDR_TRIM    = 8'h08;
    localparam logic [7:0] ADDR_STATUS  = 8'h0C;
    localparam logic [7:0] ADDR_GAIN    = 8'h10;
    localparam logic [7:0] ADDR_TRIM_A  = 8'h14;
    localparam logic [7:0] ADDR_CODE    = 8'h18;
    localparam logic [7:0] ADDR_SETTLE  = 8'h1C;
    localparam logic [7:0] ADDR_QUIET   = 8'h20;

    // 100, 500 and 350 reference cycles, and 350 from the gated switch
    localparam logic [4:0] START_WAIT_RESET    = 5'd25;
    localparam logic [4:0] ACQUIRE_COUNT_RESET = 5'd25;
    localparam logic [4:0] SETTLE_COUNT_RESET  = 5'd14;
    localparam logic [5:0] QUIET_WAIT_RESET    = 6'd14;

    // The shortest counts with which the real-number models locked within 20 ppm over the
    // channel set at every corner and never asserted lock further off (make lock-minima), with
    // no margin added. A write below any of them is refused.
    localparam logic [4:0] START_WAIT_MIN    = 5'd12;
    localparam logic [4:0] ACQUIRE_COUNT_MIN = 5'd24;
    localparam logic [4:0] SETTLE_COUNT_MIN  = 5'd12;
    localparam logic [5:0] QUIET_WAIT_MIN    = 6'd12;

    // ACCESS DECODE
    logic mapped, write_access, read_access;

    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_CHANNEL, ADDR_TRIM, ADDR_STATUS,
            ADDR_GAIN, ADDR_TRIM_A, ADDR_CODE,
            ADDR_SETTLE, ADDR_QUIET:           mapped = 1'b1;
            default:                           mapped = 1'b0;
        endcase
    end

    assign write_access = psel && penable && pwrite && mapped;
    assign read_access  = psel && penable && !pwrite && mapped;
    assign pready       = 1'b1;
    assign pslverr      = psel && penable && !mapped;

    // CHANNEL RANGE
    // N = nint + s/q must lie in 17.0 to 17.8 with 4 <= q <= 20, which leaves nint = 17 and
    // 5 s <= 4 q. The product terms are kept in 8 bits.
    logic [4:0] nint_written, s_written, q_written;
    logic       channel_valid;

    assign nint_written  = pwdata[4:0];
    assign s_written     = pwdata[9:5];
    assign q_written     = pwdata[14:10];
    assign channel_valid = (nint_written == 5'd17) && (q_written >= 5'd4) && (q_written <= 5'd20)
                        && (s_written < q_written)
                        && ({1'b0, s_written, 2'b00} + {3'b000, s_written} <= {1'b0, q_written, 2'b00});

    // WAIT RANGE
    logic settle_valid, quiet_valid;

    assign settle_valid = pwdata[4:0] >= START_WAIT_MIN && pwdata[9:5] >= ACQUIRE_COUNT_MIN
                       && pwdata[14:10] >= SETTLE_COUNT_MIN;
    assign quiet_valid  = pwdata[5:0] >= QUIET_WAIT_MIN;

    // WRITES
    logic irq_en, lost, irq_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b0;
            start            <= 1'b0;
            force_ungated    <= 1'b0;
            irq_en           <= 1'b0;
            nint             <= 5'd17;
            s                <= 5'd0;
            q                <= 5'd4;
            channel_applied  <= 1'b0;
            channel_rejected <= 1'b0;
            code_override    <= 8'd0;
            band_override    <= 4'd0;
            code_override_en <= 1'b0;
            band_override_en <= 1'b0;
            tap_override     <= 2'b01;
            trim_a           <= TRIM_A_RESET;
            start_wait       <= START_WAIT_RESET;
            acquire_count    <= ACQUIRE_COUNT_RESET;
            settle_count     <= SETTLE_COUNT_RESET;
            quiet_wait       <= QUIET_WAIT_RESET;
            wait_rejected    <= 1'b0;
        end else begin
            start            <= 1'b0;
            channel_applied  <= 1'b0;
            channel_rejected <= 1'b0;
            wait_rejected    <= 1'b0;

            // A TRIM write arms the next start, and wins over a start taking it in the same cycle.
            if (overrides_taken && !(write_access && paddr == ADDR_TRIM)) begin
                code_override_en <= 1'b0;
                band_override_en <= 1'b0;
            end

            if (write_access) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable        <= pwdata[0];
                        start         <= pwdata[1];
                        force_ungated <= pwdata[2];
                        irq_en        <= pwdata[3];
                    end
                    ADDR_CHANNEL: begin
                        if (channel_valid) begin
                            nint            <= nint_written;
                            s               <= s_written;
                            q               <= q_written;
                            channel_applied <= 1'b1;
                        end else begin
                            channel_rejected <= 1'b1;
                        end
                    end
                    ADDR_TRIM: begin
                        code_override    <= pwdata[7:0];
                        band_override    <= pwdata[11:8];
                        code_override_en <= pwdata[12];
                        band_override_en <= pwdata[13];
                        tap_override     <= pwdata[15:14];
                    end
                    ADDR_TRIM_A: trim_a <= pwdata[11:0];
                    ADDR_SETTLE: begin
                        if (settle_valid) begin
                            start_wait    <= pwdata[4:0];
                            acquire_count <= pwdata[9:5];
                            settle_count  <= pwdata[14:10];
                        end else begin
                            wait_rejected <= 1'b1;
                        end
                    end
                    ADDR_QUIET: begin
                        if (quiet_valid)
                            quiet_wait <= pwdata[5:0];
                        else
                            wait_rejected <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // LOST AND INTERRUPT
    // An event in the same cycle as a clearing access wins, so that it is never lost.
    logic clear_lost, status_read;

    assign clear_lost  = write_access && (paddr == ADDR_STATUS) && pwdata[1];
    assign status_read = read_access && (paddr == ADDR_STATUS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost        <= 1'b0;
            irq_pending <= 1'b0;
        end else begin
            if (lost_set)
                lost <= 1'b1;
            else if (clear_lost)
                lost <= 1'b0;

            if (irq_en && (lock_set || lost_set || error_set))
                irq_pending <= 1'b1;
            else if (status_read)
                irq_pending <= 1'b0;
        end
    end

    assign irq = irq_en && irq_pending;

    // READS
    always_comb begin
        prdata = 16'd0;
        if (psel) begin
            case (paddr)
                ADDR_CTRL:    prdata = {12'd0, irq_en, force_ungated, 1'b0, enable};
                ADDR_CHANNEL: prdata = {1'b0, q, s, nint};
                ADDR_TRIM:    prdata = {tap_override, band_override_en, code_override_en, band_override,
                                        code_override};
                ADDR_STATUS:  prdata = {1'b0, state, gated, band, cal_error, cal_done, lost, lock};
                ADDR_GAIN:    prdata = {4'd0, gain};
                ADDR_TRIM_A:  prdata = {4'd0, trim_a};
                ADDR_CODE:    prdata = {6'd0, start_tap, gated_code};
                ADDR_SETTLE:  prdata = {1'b0, settle_count, acquire_count, start_wait};
                ADDR_QUIET:   prdata = {10'd0, quiet_wait};
                default:      prdata = 16'd0;
            endcase
        end
    end

endmodule
