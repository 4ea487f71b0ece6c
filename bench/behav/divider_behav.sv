// Behavioural feedback divider and LO divide-by-2 for the settling runs.
`timescale 1ps / 1ps

module divider_behav (
    input  wire [3:0] din,    // {carry, nsel1, nsel0, vco}
    output wire [1:0] dout    // {div, lo}
);

    wire       vco   = din[0];
    wire [1:0] nsel  = din[2:1];
    wire       carry = din[3];

    reg  [4:0] count     = 5'd0;
    reg  [4:0] modulus   = 5'd17;
    reg  [4:0] next_load = 5'd17;
    reg        div       = 1'b0;
    reg        lo        = 1'b0;

    // PROGRAM AND SWALLOW COUNT
    // The counters latch nsel and carry one prescaler period (four VCO cycles) before the div
    // rising edge, and the value sets the period that begins at that edge.
    always @(posedge vco) begin
        if (count == modulus - 5'd1) begin
            count   <= 5'd0;
            modulus <= next_load;
            div     <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == modulus - 5'd5)
                next_load <= 5'd16 + {3'd0, nsel} + {4'd0, carry};
            if (count == 5'd3)
                div <= 1'b0;
        end
    end

    // DIVIDE BY 2
    // The transistor div2 is clocked by clk_b, so the LO toggles on the falling VCO edge.
    always @(negedge vco)
        lo <= ~lo;

    // The clk to div delay of the transistor counters is added in the deck, after the cosim.
    assign dout = {div, lo};

endmodule
