// Tri-state PFD with its reset width, and the wide flag of the latest comparison.
`timescale 1ns / 1fs

module pfd_rn (
    input  logic ref_g,
    input  logic div_g,
    output logic up,
    output logic dn,
    output logic wide
);
    import lisfrac_rn_pkg::*;

    logic resetting = 1'b0;
    real  pulse_ns = 0.0;           // first edge of the comparison in progress
    int   comparison = 0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        wide = 1'b0;
    end

    task automatic watch(input int issued);
        #(wide_window_s * 1e9);
        if (issued == comparison && (up || dn)) wide = 1'b1;
    endtask

    task automatic clear_both();
        #(pump_reset_s * 1e9);
        if ($realtime - pulse_ns <= wide_window_s * 1e9) wide = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        resetting = 1'b0;
    endtask

    task automatic begin_pulse();
        if (!up && !dn) begin
            pulse_ns = $realtime;
            comparison++;
            fork watch(comparison); join_none
        end
    endtask

    task automatic end_pulse();
        if (up && dn) begin
            resetting = 1'b1;
            fork clear_both(); join_none
        end
    endtask

    // Edges that arrive while the reset is active are lost, as in the flops.
    always @(posedge ref_g) if (!resetting) begin
        begin_pulse();
        up = 1'b1;
        end_pulse();
    end

    always @(posedge div_g) if (!resetting) begin
        begin_pulse();
        dn = 1'b1;
        end_pulse();
    end

endmodule
