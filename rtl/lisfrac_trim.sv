// Sequential trim of the pump code from the measured gain, code = A (q nint + s) / gain.
`timescale 1ns / 1ps

module lisfrac_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] trim_a,          // 4 fractional bits
    input  logic [9:0]  modulus,         // q nint + s
    input  logic [4:0]  q,
    input  logic [8:0]  gain,
    input  logic        override_en,
    input  logic [7:0]  override_code,
    output logic        busy,
    output logic [7:0]  code_full,
    output logic [7:0]  code_acquire
);

    typedef enum logic [2:0] {
        IDLE,
        MULTIPLY,
        DIVIDE_CODE,
        LOAD_ACQUIRE,
        DIVIDE_ACQUIRE,
        FINISH
    } phase_t;

    phase_t      phase;
    logic [4:0]  steps;
    logic [21:0] multiplicand, product;
    logic [9:0]  multiplier;
    logic [21:0] quotient;                // dividend shifts out as quotient bits shift in
    logic [12:0] remainder;
    logic [12:0] divisor;
    logic [13:0] trial;
    logic        fits;
    logic [7:0]  clamped, chosen;
    logic        taken_en;                // the override this run was started with
    logic [7:0]  taken_code;

    assign busy = (phase != IDLE);

    // DIVIDER STEP
    assign trial = {remainder, quotient[21]};
    assign fits  = (trial >= {1'b0, divisor});

    // CLAMP AND OVERRIDE
    assign clamped = (quotient[21:8] != 14'd0) ? 8'd255
                   : (quotient[7:0] == 8'd0)   ? 8'd1
                   : quotient[7:0];
    assign chosen  = taken_en ? taken_code : clamped;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            steps        <= 5'd0;
            multiplicand <= 22'd0;
            multiplier   <= 10'd0;
            product      <= 22'd0;
            quotient     <= 22'd0;
            remainder    <= 13'd0;
            divisor      <= 13'd0;
            code_full    <= 8'd1;
            code_acquire <= 8'd1;
            taken_en     <= 1'b0;
            taken_code   <= 8'd0;
        end else begin
            case (phase)
                // An override needs only the division by q, so that stored calibration
                // reaches acquisition within its start wait.
                IDLE: begin
                    if (start) begin
                        taken_en   <= override_en;
                        taken_code <= override_code;
                    end
                    if (start && override_en) begin
                        phase <= LOAD_ACQUIRE;
                    end else if (start) begin
                        multiplicand <= {10'd0, trim_a};
                        multiplier   <= modulus;
                        product      <= 22'd0;
                        steps        <= 5'd9;
                        phase        <= MULTIPLY;
                    end
                end

                // shift and add over the ten modulus bits
                MULTIPLY: begin
                    if (multiplier[0])
                        product <= product + multiplicand;
                    multiplicand <= multiplicand << 1;
                    multiplier   <= multiplier >> 1;
                    steps        <= steps - 5'd1;
                    if (steps == 5'd0) begin
                        // half the divisor is added to round to the nearest code
                        quotient  <= (multiplier[0] ? product + multiplicand : product)
                                   + {10'd0, gain, 3'd0};
                        remainder <= 13'd0;
                        divisor   <= {gain, 4'd0};
                        steps     <= 5'd21;
                        phase     <= DIVIDE_CODE;
                    end
                end

                // one restoring step a cycle
                DIVIDE_CODE, DIVIDE_ACQUIRE: begin
                    remainder <= fits ? 13'(trial - {1'b0, divisor}) : trial[12:0];
                    quotient  <= {quotient[20:0], fits};
                    steps     <= steps - 5'd1;
                    if (steps == 5'd0 && phase == DIVIDE_CODE)
                        phase <= LOAD_ACQUIRE;
                    else if (steps == 5'd0)
                        phase <= FINISH;
                end

                // the code enters at the top, so eight steps leave its quotient in the low byte
                LOAD_ACQUIRE: begin
                    code_full <= chosen;
                    quotient  <= {chosen, 14'd0};
                    remainder <= 13'd0;
                    divisor   <= {8'd0, q};
                    steps     <= 5'd7;
                    phase     <= DIVIDE_ACQUIRE;
                end

                FINISH: begin
                    code_acquire <= (quotient[7:0] == 8'd0) ? 8'd1 : quotient[7:0];
                    phase        <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
