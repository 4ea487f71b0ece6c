// Accumulator logic and behavioural dividers in one d_cosim instance for the settling runs.
`timescale 1ps / 1fs

module loop_behav_cosim (
    input  wire [13:0] din,    // {rst_n, clk, gated, q4..q0, s4..s0, vco}
    output wire [5:0]  dout    // {carry, nsel1, nsel0, arm, ungated, div}
);

    // ngspice crashes with two d_cosim instances in one deck (cm_irreversible places both at 1),
    // so the logic and the divider share this one. Delays in here would let Icarus run ahead of
    // ngspice, so the deck adds them after the cosim.

    wire [4:0] logic_out;
    wire [1:0] divider_out;    // {div, lo}

    lisfrac_loop_cosim logic_part (
        .din (din[13:1]),
        .dout(logic_out)
    );

    divider_behav divider_part (
        .din ({logic_out[4:2], din[0]}),
        .dout(divider_out)
    );

    assign dout = {logic_out, divider_out[1]};

    // EDGE LOG
    // VCO (kind 0) and LO (kind 1) rising edges in ps, for the frequency figures.
    string  log_path;
    integer log_file = 0;

    initial begin
        if ($value$plusargs("edge_log:%s", log_path)) begin
            log_file = $fopen(log_path, "w");
            if (log_file == 0)
                $display("loop_behav_cosim: can't open %0s", log_path);
        end
    end

    always @(posedge din[0])
        if (log_file != 0) begin
            $fwrite(log_file, "0 %0.3f\n", $realtime);
            $fflush(log_file);
        end

    always @(posedge divider_out[0])
        if (log_file != 0) begin
            $fwrite(log_file, "1 %0.3f\n", $realtime);
            $fflush(log_file);
        end

endmodule
