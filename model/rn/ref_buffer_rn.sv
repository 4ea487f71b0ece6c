// Reference receiver with complementary outputs, rising edges at whole reference periods.
`timescale 1ns / 1fs

module ref_buffer_rn (
    output logic ref_clk,
    output logic ref_b
);
    import lisfrac_rn_pkg::*;

    initial begin
        ref_clk = 1'b0;
        wait (loaded);
        forever begin
            #(0.5e9 / ref_hz);
            ref_clk = 1'b1;
            #(0.5e9 / ref_hz);
            ref_clk = 1'b0;
        end
    end

    assign ref_b = ~ref_clk;

endmodule
