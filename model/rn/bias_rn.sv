// Bias block: pump reference after its start time, and the selected ladder tap on vforce.
`timescale 1ns / 1fs

module bias_rn (
    input  logic       en,
    input  logic [1:0] tap,
    output logic       ready,
    output real        vforce
);
    import lisfrac_rn_pkg::*;

    // TESTBENCH SETTINGS
    // The slowest bias loop in the start-up bench (vcn at ss_hot) settles 0.43 us after the end
    // of its 1 us supply ramp, so the models take 0.5 us from bias_en.
    real start_ns = 500.0;

    int  generation = 0;
    real tap_v = 0.0;

    initial begin
        ready = 1'b0;
        vforce = 0.0;
    end

    task automatic start(input int issued);
        #(start_ns);
        if (issued == generation && en) ready = 1'b1;
    endtask

    always @(en) begin
        generation++;
        ready = 1'b0;
        if (en === 1'b1) fork start(generation); join_none
    end

    // 2'b11 selects no ladder tap, so the buffer keeps its last level.
    always @(tap, ready) begin
        case (tap)
            2'b00: tap_v = tap_low_v;
            2'b01: tap_v = tap_mid_v;
            2'b10: tap_v = tap_high_v;
            default: ;
        endcase
        vforce = ready ? tap_v : 0.0;
    end

endmodule
