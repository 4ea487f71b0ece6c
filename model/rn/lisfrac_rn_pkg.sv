// Parameters of the real-number models, read once from the model parameter file.
`timescale 1ns / 1fs

package lisfrac_rn_pkg;

    // The VCO phase and the filter advance on this grid. The fastest filter pole (R3 with C3 and
    // the low well capacitance, about 18 ns) is 36 steps long, and the VCO frequency moves by
    // well under 100 ppm in one step, so edges placed by linear interpolation inside a step are
    // accurate to a few femtoseconds.
    localparam real STEP_NS = 0.5;

    localparam int BANDS = 16;
    localparam int MAX_POINTS = 16;        // control levels of the VCO grid, as the file gives them
    localparam int MAX_COMPLIANCE = 8;     // cp levels of the pump's compliance table
    localparam int MAX_PUMP_CODES = 16;    // codes of the pump's sweep at lock

    // SCALAR KEYS
    localparam int SCALARS = 28;
    function automatic string scalar_name(int index);
        case (index)
            0: return "vdd";
            1: return "temp_c";
            2: return "ref_hz";
            3: return "vco_drift_hz_per_c";
            4: return "tap_low_v";
            5: return "tap_mid_v";
            6: return "tap_high_v";
            7: return "force_tau_s";
            8: return "r1_ohm";
            9: return "c1_f";
            10: return "c2_f";
            11: return "r3_ohm";
            12: return "c3_f";
            13: return "cwell_low_f";
            14: return "cwell_high_f";
            15: return "pump_unit_a";
            16: return "pump_reset_s";
            17: return "cp_leak_a";
            18: return "cmp_charge_c";
            19: return "cmp_moment_cs";
            20: return "wide_window_s";
            21: return "div_delay_s";
            22: return "div_width_s";
            23: return "divider_fmax_hz";
            24: return "cwell_low_v";
            25: return "cwell_high_v";
            26: return "pump_ungated_gain_ratio";
            27: return "pump_ungated_fixed_c";
            default: return "";
        endcase
    endfunction

    // VALUES
    real vdd, temp_c, ref_hz, vco_drift_hz_per_c;
    real tap_low_v, tap_mid_v, tap_high_v, force_tau_s;
    real r1_ohm, c1_f, c2_f, r3_ohm, c3_f, cwell_low_f, cwell_high_f;
    real pump_unit_a, pump_reset_s, cp_leak_a;
    int  pump_codes = 0;
    real pump_code [MAX_PUMP_CODES];       // swept codes, rising
    real pump_gain_a [MAX_PUMP_CODES];     // gain per code step at lock (A)
    real pump_fixed_c [MAX_PUMP_CODES];    // charge a comparison at zero lag
    real cmp_charge_c, cmp_moment_cs, wide_window_s, div_delay_s, div_width_s;
    real divider_fmax_hz, cwell_low_v, cwell_high_v;
    real pump_ungated_gain_ratio, pump_ungated_fixed_c;
    int  points = 0;
    real grid_v [MAX_POINTS];
    real vco_hz [BANDS][MAX_POINTS];
    real vco_slope [BANDS][MAX_POINTS];    // tuning slope at each grid point (Hz/V)
    int  compliance_points = 0;
    real compliance_v [MAX_COMPLIANCE];
    real compliance_source [MAX_COMPLIANCE];
    real compliance_sink [MAX_COMPLIANCE];
    bit  loaded = 1'b0;

    // NUMBER SYNTAX
    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        if (text.len() == 0) return 1'b0;
        if (text[i] == "+" || text[i] == "-") i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_space(byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    // KEY LOOKUP
    // Scalars take 0 to SCALARS - 1, the control levels the next MAX_POINTS, the grid follows
    // band by band, then the compliance table's levels, source and sink ratios, then the pump
    // sweep's codes, gains and fixed charges, and -1 is an unknown key. A return from inside the
    // nested loops crashes Icarus 13, so the match is kept until the end.
    localparam int LEVEL_KEYS = SCALARS;
    localparam int GRID_KEYS = SCALARS + MAX_POINTS;
    localparam int COMPLIANCE_KEYS = GRID_KEYS + BANDS * MAX_POINTS;
    localparam int PUMP_KEYS = COMPLIANCE_KEYS + 3 * MAX_COMPLIANCE;
    localparam int KEYS = PUMP_KEYS + 3 * MAX_PUMP_CODES;

    function automatic int key_index(string name);
        int found = -1;
        for (int i = 0; i < SCALARS; i++)
            if (name == scalar_name(i)) found = i;
        if (name.len() > 9 && name.substr(0, 8) == "vco_ctrl_")
            for (int k = 0; k < MAX_POINTS; k++)
                if (name == $sformatf("vco_ctrl_v_k%0d", k)) found = LEVEL_KEYS + k;
        if (name.len() > 7 && name.substr(0, 6) == "vco_hz_")
            for (int b = 0; b < BANDS; b++)
                for (int k = 0; k < MAX_POINTS; k++)
                    if (name == $sformatf("vco_hz_b%0d_k%0d", b, k)) found = GRID_KEYS + b * MAX_POINTS + k;
        if (name.len() > 15 && name.substr(0, 14) == "pump_compliance")
            for (int k = 0; k < MAX_COMPLIANCE; k++) begin
                if (name == $sformatf("pump_compliance_v_k%0d", k)) found = COMPLIANCE_KEYS + k;
                if (name == $sformatf("pump_compliance_source_k%0d", k))
                    found = COMPLIANCE_KEYS + MAX_COMPLIANCE + k;
                if (name == $sformatf("pump_compliance_sink_k%0d", k))
                    found = COMPLIANCE_KEYS + 2 * MAX_COMPLIANCE + k;
            end
        if (name.len() > 5 && name.substr(0, 4) == "pump_")
            for (int k = 0; k < MAX_PUMP_CODES; k++) begin
                if (name == $sformatf("pump_code_k%0d", k)) found = PUMP_KEYS + k;
                if (name == $sformatf("pump_gain_a_k%0d", k)) found = PUMP_KEYS + MAX_PUMP_CODES + k;
                if (name == $sformatf("pump_fixed_c_k%0d", k)) found = PUMP_KEYS + 2 * MAX_PUMP_CODES + k;
            end
        return found;
    endfunction

    // READER
    task automatic read_params(input string path);
        int  file;
        int  number = 0;
        int  index;
        int  count;
        string line, name, value, text;
        real scalar [SCALARS];
        bit  seen [KEYS];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
        foreach (seen[i]) seen[i] = 1'b0;

        while ($fgets(line, file) != 0) begin
            number++;

            // split on white space
            count = 0;
            text = "";
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || is_space(line[i])) begin
                    if (text.len() > 0) begin
                        if (count == 0) name = text;
                        if (count == 1) value = text;
                        count++;
                    end
                    text = "";
                end else begin
                    text = {text, line.substr(i, i)};
                end
            end

            if (count == 0) continue;
            if (name[0] == "#") continue;
            if (count != 2)
                $fatal(1, "%s:%0d: not a `name value` line", path, number);
            if (!is_number(value))
                $fatal(1, "%s:%0d: %s is not a number: %s", path, number, name, value);
            index = key_index(name);
            if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
            if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, number, name);
            seen[index] = 1'b1;
            if (index < SCALARS)
                scalar[index] = value.atoreal();
            else if (index < GRID_KEYS)
                grid_v[index - LEVEL_KEYS] = value.atoreal();
            else if (index < COMPLIANCE_KEYS)
                vco_hz[(index - GRID_KEYS) / MAX_POINTS][(index - GRID_KEYS) % MAX_POINTS] = value.atoreal();
            else if (index < COMPLIANCE_KEYS + MAX_COMPLIANCE)
                compliance_v[index - COMPLIANCE_KEYS] = value.atoreal();
            else if (index < COMPLIANCE_KEYS + 2 * MAX_COMPLIANCE)
                compliance_source[index - COMPLIANCE_KEYS - MAX_COMPLIANCE] = value.atoreal();
            else if (index < PUMP_KEYS)
                compliance_sink[index - COMPLIANCE_KEYS - 2 * MAX_COMPLIANCE] = value.atoreal();
            else if (index < PUMP_KEYS + MAX_PUMP_CODES)
                pump_code[index - PUMP_KEYS] = value.atoreal();
            else if (index < PUMP_KEYS + 2 * MAX_PUMP_CODES)
                pump_gain_a[index - PUMP_KEYS - MAX_PUMP_CODES] = value.atoreal();
            else
                pump_fixed_c[index - PUMP_KEYS - 2 * MAX_PUMP_CODES] = value.atoreal();
        end
        $fclose(file);

        for (int i = 0; i < SCALARS; i++)
            if (!seen[i]) $fatal(1, "%s: missing parameter %s", path, scalar_name(i));

        // CONTROL LEVELS
        // The levels run from k0 without a gap and rise, and every band has a point at each.
        points = 0;
        while (points < MAX_POINTS && seen[LEVEL_KEYS + points]) points++;
        if (points < 3) $fatal(1, "%s: %0d control levels, three or more needed", path, points);
        for (int k = points; k < MAX_POINTS; k++)
            if (seen[LEVEL_KEYS + k]) $fatal(1, "%s: vco_ctrl_v_k%0d follows a gap", path, k);
        for (int k = 1; k < points; k++)
            if (grid_v[k] <= grid_v[k - 1]) $fatal(1, "%s: control levels do not rise at k%0d", path, k);
        for (int b = 0; b < BANDS; b++)
            for (int k = 0; k < MAX_POINTS; k++)
                if (seen[GRID_KEYS + b * MAX_POINTS + k] != (k < points))
                    $fatal(1, "%s: vco_hz_b%0d_k%0d %s", path, b, k,
                           k < points ? "is missing" : "has no control level");

        // PUMP COMPLIANCE
        // Levels from k0 without a gap, rising, each with both ratios, and the top level the reference.
        compliance_points = 0;
        while (compliance_points < MAX_COMPLIANCE && seen[COMPLIANCE_KEYS + compliance_points])
            compliance_points++;
        if (compliance_points < 2) $fatal(1, "%s: %0d compliance levels, two or more needed", path, compliance_points);
        for (int k = 0; k < MAX_COMPLIANCE; k++)
            for (int part = 0; part < 3; part++)
                if (seen[COMPLIANCE_KEYS + part * MAX_COMPLIANCE + k] != (k < compliance_points))
                    $fatal(1, "%s: compliance level k%0d is incomplete or follows a gap", path, k);
        for (int k = 0; k < compliance_points; k++)
            if (compliance_v[k] <= (k == 0 ? 0.0 : compliance_v[k - 1]) || compliance_source[k] <= 0.0
                || compliance_sink[k] <= 0.0)
                $fatal(1, "%s: compliance level k%0d does not rise or has a ratio that is not positive", path, k);
        if (compliance_source[compliance_points - 1] != 1.0 || compliance_sink[compliance_points - 1] != 1.0)
            $fatal(1, "%s: the top compliance level's ratios are not 1", path);

        // PUMP AT LOCK
        // Codes from k0 without a gap, each with its gain and fixed charge.
        pump_codes = 0;
        while (pump_codes < MAX_PUMP_CODES && seen[PUMP_KEYS + pump_codes]) pump_codes++;
        if (pump_codes < 2) $fatal(1, "%s: %0d swept pump codes, two or more needed", path, pump_codes);
        for (int k = 0; k < MAX_PUMP_CODES; k++)
            for (int part = 0; part < 3; part++)
                if (seen[PUMP_KEYS + part * MAX_PUMP_CODES + k] != (k < pump_codes))
                    $fatal(1, "%s: pump code k%0d is incomplete or follows a gap", path, k);

        vdd = scalar[0];
        temp_c = scalar[1];
        ref_hz = scalar[2];
        vco_drift_hz_per_c = scalar[3];
        tap_low_v = scalar[4];
        tap_mid_v = scalar[5];
        tap_high_v = scalar[6];
        force_tau_s = scalar[7];
        r1_ohm = scalar[8];
        c1_f = scalar[9];
        c2_f = scalar[10];
        r3_ohm = scalar[11];
        c3_f = scalar[12];
        cwell_low_f = scalar[13];
        cwell_high_f = scalar[14];
        pump_unit_a = scalar[15];
        pump_reset_s = scalar[16];
        cp_leak_a = scalar[17];
        cmp_charge_c = scalar[18];
        cmp_moment_cs = scalar[19];
        wide_window_s = scalar[20];
        div_delay_s = scalar[21];
        div_width_s = scalar[22];
        divider_fmax_hz = scalar[23];
        cwell_low_v = scalar[24];
        cwell_high_v = scalar[25];
        pump_ungated_gain_ratio = scalar[26];
        pump_ungated_fixed_c = scalar[27];

        // values the models divide by
        if (ref_hz <= 0.0 || force_tau_s <= 0.0 || r1_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0
            || r3_ohm <= 0.0 || c3_f + cwell_low_f <= 0.0 || c3_f + cwell_high_f <= 0.0
            || cwell_high_v <= cwell_low_v)
            $fatal(1, "%s: a rate, resistor or capacitor is not positive", path);
        for (int k = 0; k < pump_codes; k++)
            if (pump_gain_a[k] <= 0.0 || (k > 0 && pump_code[k] <= pump_code[k - 1]))
                $fatal(1, "%s: pump codes do not rise or a gain is not positive at k%0d", path, k);

        fit_splines();
        loaded = 1'b1;
    endtask

    // VCO TUNING CURVES
    // Cubic Hermite curve through the grid points of each band, with Fritsch and Carlson's
    // slopes so that a monotone stretch keeps the sign of its slope, and a turnover becomes a
    // flat top rather than an overshoot. A slope that would change sign at an end is taken as
    // half the end secant. The levels span every voltage vctrl can reach, and outside them the
    // curve continues along the end slope.
    function automatic real end_slope(real h0, real h1, real first, real second);
        real slope = ((2.0 * h0 + h1) * first - h0 * second) / (h0 + h1);
        if (slope * first <= 0.0)
            return first / 2.0;
        if (first * second <= 0.0 && slope * slope > 9.0 * first * first)
            return 3.0 * first;
        return slope;
    endfunction

    function automatic void fit_splines();
        real h [MAX_POINTS];
        real secant [MAX_POINTS];
        real w1, w2;
        for (int k = 0; k < points - 1; k++)
            h[k] = grid_v[k + 1] - grid_v[k];
        for (int band = 0; band < BANDS; band++) begin
            for (int k = 0; k < points - 1; k++)
                secant[k] = (vco_hz[band][k + 1] - vco_hz[band][k]) / h[k];
            for (int k = 1; k < points - 1; k++) begin
                w1 = 2.0 * h[k] + h[k - 1];
                w2 = h[k] + 2.0 * h[k - 1];
                vco_slope[band][k] = (secant[k - 1] * secant[k] > 0.0)
                                   ? (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]) : 0.0;
            end
            vco_slope[band][0] = end_slope(h[0], h[1], secant[0], secant[1]);
            vco_slope[band][points - 1] = end_slope(h[points - 2], h[points - 3], secant[points - 2],
                                                    secant[points - 3]);
        end
    endfunction

    // PUMP COMPLIANCE
    // A half's current against its own at the top level, interpolated between the measured levels
    // and 1 above them. Below the lowest level the sink falls to nothing at 0 V, where it has no
    // headroom left, and the source holds its lowest value.
    function automatic real compliance_ratio(real cp, bit sink);
        int  k = 0;
        real low, high;
        if (cp >= compliance_v[compliance_points - 1]) return 1.0;
        if (cp <= compliance_v[0]) begin
            if (!sink) return compliance_source[0];
            return cp <= 0.0 ? 0.0 : compliance_sink[0] * cp / compliance_v[0];
        end
        while (k < compliance_points - 2 && cp >= compliance_v[k + 1]) k++;
        low = sink ? compliance_sink[k] : compliance_source[k];
        high = sink ? compliance_sink[k + 1] : compliance_source[k + 1];
        return low + (high - low) * (cp - compliance_v[k]) / (compliance_v[k + 1] - compliance_v[k]);
    endfunction

    // PUMP AT LOCK
    // Gain per code step (fixed = 0) or fixed charge (fixed = 1), linear in the code between the
    // swept codes and held beyond them.
    function automatic real pump_at(real code, bit fixed);
        int  k = 0;
        real low, high;
        if (code <= pump_code[0]) return fixed ? pump_fixed_c[0] : pump_gain_a[0];
        if (code >= pump_code[pump_codes - 1])
            return fixed ? pump_fixed_c[pump_codes - 1] : pump_gain_a[pump_codes - 1];
        while (k < pump_codes - 2 && code >= pump_code[k + 1]) k++;
        low = fixed ? pump_fixed_c[k] : pump_gain_a[k];
        high = fixed ? pump_fixed_c[k + 1] : pump_gain_a[k + 1];
        return low + (high - low) * (code - pump_code[k]) / (pump_code[k + 1] - pump_code[k]);
    endfunction

    function automatic real grid_middle_v();
        return grid_v[points / 2];
    endfunction

    function automatic real tuning_hz(int band, real vctrl);
        int  k = 0;
        real h, t;
        if (vctrl <= grid_v[0])
            return vco_hz[band][0] + vco_slope[band][0] * (vctrl - grid_v[0]);
        if (vctrl >= grid_v[points - 1])
            return vco_hz[band][points - 1] + vco_slope[band][points - 1] * (vctrl - grid_v[points - 1]);
        while (k < points - 2 && vctrl >= grid_v[k + 1]) k++;
        h = grid_v[k + 1] - grid_v[k];
        t = (vctrl - grid_v[k]) / h;
        return (2.0 * t * t * t - 3.0 * t * t + 1.0) * vco_hz[band][k]
               + (t * t * t - 2.0 * t * t + t) * h * vco_slope[band][k]
               + (-2.0 * t * t * t + 3.0 * t * t) * vco_hz[band][k + 1]
               + (t * t * t - t * t) * h * vco_slope[band][k + 1];
    endfunction

endpackage
