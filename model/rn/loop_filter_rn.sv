// Passive third-order filter with the varactor wells on vctrl, and its force switches.
`timescale 1ns / 1fs

module loop_filter_rn (
    input  logic step,
    input  real  current_a,
    input  real  fixed_charge_c,
    input  logic force_on,
    input  real  vforce,
    output real  zero_v,            // C1 node
    output real  cp,
    output real  vctrl
);
    import lisfrac_rn_pkg::*;

    real charge = 0.0;              // pump charge since the last step
    real present_a = 0.0;
    real changed_ns = 0.0;
    real fixed_seen = 0.0;

    initial begin
        zero_v = 0.0;
        cp = 0.0;
        vctrl = 0.0;
    end

    // TESTBENCH SETTINGS
    // All three nodes at one voltage, as a transient from preset voltages starts, with the
    // pump charge since the last step dropped.
    task automatic preset(input real volts);
        charge = 0.0;
        changed_ns = $realtime;
        zero_v = volts;
        cp = volts;
        vctrl = volts;
    endtask

    function automatic real well_f(real v);
        real x = (v - cwell_low_v) / (cwell_high_v - cwell_low_v);
        x = x < 0.0 ? 0.0 : x > 1.0 ? 1.0 : x;
        return cwell_low_f + x * (cwell_high_f - cwell_low_f);
    endfunction

    // CHARGE INTEGRAL
    // The pump current is constant between its own changes, so its charge is exact.
    always @(current_a) begin
        charge += present_a * ($realtime - changed_ns) * 1e-9;
        present_a = current_a;
        changed_ns = $realtime;
    end

    // TRAPEZOIDAL STEP
    // (C/h + G/2) v' = (C/h - G/2) v + b with the force switches as conductances C/tau, so every
    // charge the pump delivers stays on the three capacitors.
    real h, q_in, c3, g1, g3, f1, f2, f3, vf;
    real a11, a12, a22, a23, a33, r1, r2, r3, pivot2, pivot3;

    always @(posedge step) if (loaded) begin
        h = STEP_NS * 1e-9;

        q_in = charge + present_a * ($realtime - changed_ns) * 1e-9;
        charge = 0.0;
        changed_ns = $realtime;
        q_in += fixed_charge_c - fixed_seen + cp_leak_a * h;
        fixed_seen = fixed_charge_c;

        c3 = c3_f + well_f(vctrl);
        g1 = 1.0 / r1_ohm;
        g3 = 1.0 / r3_ohm;
        f1 = force_on ? c1_f / force_tau_s : 0.0;
        f2 = force_on ? c2_f / force_tau_s : 0.0;
        f3 = force_on ? c3 / force_tau_s : 0.0;
        vf = vforce;

        r1 = (c1_f / h - (g1 + f1) / 2.0) * zero_v + g1 / 2.0 * cp + f1 * vf;
        r2 = g1 / 2.0 * zero_v + (c2_f / h - (g1 + g3 + f2) / 2.0) * cp + g3 / 2.0 * vctrl
             + f2 * vf + q_in / h;
        r3 = g3 / 2.0 * cp + (c3 / h - (g3 + f3) / 2.0) * vctrl + f3 * vf;

        a11 = c1_f / h + (g1 + f1) / 2.0;
        a12 = -g1 / 2.0;
        a22 = c2_f / h + (g1 + g3 + f2) / 2.0;
        a23 = -g3 / 2.0;
        a33 = c3 / h + (g3 + f3) / 2.0;

        pivot2 = a22 - a12 * a12 / a11;
        r2 = r2 - a12 / a11 * r1;
        pivot3 = a33 - a23 * a23 / pivot2;
        r3 = r3 - a23 / pivot2 * r2;

        vctrl = r3 / pivot3;
        cp = (r2 - a23 * vctrl) / pivot2;
        zero_v = (r1 - a12 * cp) / a11;
    end

endmodule
