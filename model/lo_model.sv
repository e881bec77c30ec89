// Real-number model of the LO chain, from en, bank, vtune and the gain code to the quad, the tap and the comparator.
`timescale 1ns / 1ps

// Parameter file (+params=PATH), read at time 0: one "name value" pair a line, the value in the
// unit that ends the name (hz, v, s, v_per_v). Blank lines and lines starting with # are skipped.
// Every name below must appear exactly once. A file that can't be read, an unknown, repeated or
// missing name, or a line that is not a name and one number stops the simulation with $fatal.
// Without +params the defaults below are used.

module lo_model (
    input  logic       en,
    input  logic [3:0] bank,
    input  real        vtune,     // V
    input  logic [2:0] gain,
    input  logic       clk,       // comparator clock
    output logic       comp,      // 1: amplitude above the target
    output real        f_lo,      // Hz at the quad
    output real        lo_amp,    // V, differential peak at the quad
    output real        f_tap,     // Hz at the bases
    output real        tap_amp    // V, differential peak at the bases
);

    localparam int  BANKS = 16;
    localparam int  CODES = 8;
    localparam real STEP_NS = 0.002;

    // PARAMETERS
    // Defaults are the tt values of the model bench's block runs (signoff sim of model_params in
    // benches/model_sweep.toml at tt, commit f6d4c6c).

    // tuning table, fundamental of each bank at three vtune points
    real vtune_low_v  = 0.0;
    real vtune_mid_v  = 0.3;
    real vtune_high_v = 1.2;
    real f0_low_hz  [BANKS] = '{21.359e9, 21.108e9, 20.847e9, 20.614e9, 20.367e9, 20.150e9, 19.924e9, 19.720e9,
                                19.518e9, 19.325e9, 19.124e9, 18.942e9, 18.751e9, 18.579e9, 18.402e9, 18.242e9};
    real f0_mid_hz  [BANKS] = '{21.701e9, 21.439e9, 21.166e9, 20.922e9, 20.662e9, 20.435e9, 20.199e9, 19.987e9,
                                19.776e9, 19.575e9, 19.366e9, 19.178e9, 18.980e9, 18.801e9, 18.616e9, 18.449e9};
    real f0_high_hz [BANKS] = '{22.044e9, 21.768e9, 21.482e9, 21.227e9, 20.956e9, 20.717e9, 20.469e9, 20.248e9,
                                20.028e9, 19.820e9, 19.602e9, 19.406e9, 19.201e9, 19.017e9, 18.824e9, 18.651e9};

    // start-up from the kick
    real kick_v        = 1.0e-3;      // differential start at the collectors
    real osc_h1_v      = 0.5571;      // settled collector fundamental
    real startup_t90_s = 1.638e-9;    // en to 90% of the settled amplitude

    // chain gain at the two band edges
    real f_lo_lower_hz  = 58.315e9;   // output at the lower band-edge setting
    real f_lo_upper_hz  = 62.671e9;   // and at the upper one
    real osc_h3_lower_v = 0.2134;     // settled collector third harmonic
    real osc_h3_upper_v = 0.1862;
    real gain_lower_v_per_v [CODES] = '{1.3899, 1.6611, 2.0112, 2.2630, 2.7466, 2.9793, 3.2831, 3.5031};
    real gain_upper_v_per_v [CODES] = '{1.4711, 1.7268, 2.0507, 2.2775, 2.6954, 2.8899, 3.1282, 3.2925};
    real gain_rise_s = 0.624e-9;      // driver time constant after a gain step up
    real gain_fall_s = 0.249e-9;      // and after a step down

    // detector and comparator
    real threshold_v   = 0.5233;      // quad amplitude at which detp and detn cross
    real comp_offset_v = 0.73e-3;     // comparator offset referred to the quad
    real comp_delay_s  = 0.471e-9;    // clock edge to decision

    // divider tap
    real tap_v = 0.2862;              // settled base fundamental

    // PARAMETER FILE

    string names[$];

    function automatic void list_names();
        names = '{"vtune_low_v", "vtune_mid_v", "vtune_high_v", "kick_v", "osc_h1_v", "startup_t90_s",
                  "f_lo_lower_hz", "f_lo_upper_hz", "osc_h3_lower_v", "osc_h3_upper_v", "gain_rise_s",
                  "gain_fall_s", "threshold_v", "comp_offset_v", "comp_delay_s", "tap_v"};
        for (int b = 0; b < BANKS; b++) begin
            names.push_back($sformatf("f0_bank%0d_low_hz", b));
            names.push_back($sformatf("f0_bank%0d_mid_hz", b));
            names.push_back($sformatf("f0_bank%0d_high_hz", b));
        end
        for (int c = 0; c < CODES; c++) begin
            names.push_back($sformatf("gain_lower_code%0d_v_per_v", c));
            names.push_back($sformatf("gain_upper_code%0d_v_per_v", c));
        end
    endfunction

    // Icarus 13 compares a string case subject as a zero-width vector, so names are matched with ==.
    function automatic bit apply(string name, real value);
        if      (name == "vtune_low_v")   vtune_low_v = value;
        else if (name == "vtune_mid_v")   vtune_mid_v = value;
        else if (name == "vtune_high_v")  vtune_high_v = value;
        else if (name == "kick_v")        kick_v = value;
        else if (name == "osc_h1_v")      osc_h1_v = value;
        else if (name == "startup_t90_s") startup_t90_s = value;
        else if (name == "f_lo_lower_hz")  f_lo_lower_hz = value;
        else if (name == "f_lo_upper_hz")  f_lo_upper_hz = value;
        else if (name == "osc_h3_lower_v") osc_h3_lower_v = value;
        else if (name == "osc_h3_upper_v") osc_h3_upper_v = value;
        else if (name == "gain_rise_s")   gain_rise_s = value;
        else if (name == "gain_fall_s")   gain_fall_s = value;
        else if (name == "threshold_v")   threshold_v = value;
        else if (name == "comp_offset_v") comp_offset_v = value;
        else if (name == "comp_delay_s")  comp_delay_s = value;
        else if (name == "tap_v")         tap_v = value;
        else begin
            for (int b = 0; b < BANKS; b++) begin
                if (name == $sformatf("f0_bank%0d_low_hz", b)) begin
                    f0_low_hz[b] = value;
                    return 1;
                end
                if (name == $sformatf("f0_bank%0d_mid_hz", b)) begin
                    f0_mid_hz[b] = value;
                    return 1;
                end
                if (name == $sformatf("f0_bank%0d_high_hz", b)) begin
                    f0_high_hz[b] = value;
                    return 1;
                end
            end
            for (int c = 0; c < CODES; c++) begin
                if (name == $sformatf("gain_lower_code%0d_v_per_v", c)) begin
                    gain_lower_v_per_v[c] = value;
                    return 1;
                end
                if (name == $sformatf("gain_upper_code%0d_v_per_v", c)) begin
                    gain_upper_v_per_v[c] = value;
                    return 1;
                end
            end
            return 0;
        end
        return 1;
    endfunction

    task automatic read_params(string path);
        int    file, count, number, index;
        string line, name, rest;
        real   value;
        bit    seen [$];

        list_names();
        foreach (names[i]) seen.push_back(0);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "lo_model: can't read parameter file %s", path);

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            name = "";
            count = $sscanf(line, "%s %g %s", name, value, rest);
            if (name == "" || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "lo_model: %s:%0d: not a name and one number: %s", path, number, line);
            index = -1;
            foreach (names[i]) if (names[i] == name) index = i;
            if (index < 0 || !apply(name, value))
                $fatal(1, "lo_model: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[index]) $fatal(1, "lo_model: %s:%0d: %s given twice", path, number, name);
            seen[index] = 1;
        end
        $fclose(file);

        foreach (names[i])
            if (!seen[i]) $fatal(1, "lo_model: %s lacks %s", path, names[i]);
        if (!(vtune_low_v < vtune_mid_v && vtune_mid_v < vtune_high_v))
            $fatal(1, "lo_model: the vtune points do not rise");
        if (!(startup_t90_s > 0 && gain_rise_s > 0 && gain_fall_s > 0 && comp_delay_s > 0))
            $fatal(1, "lo_model: start-up, settling and comparator times must be positive");
        if (!(kick_v > 0 && osc_h1_v > kick_v / 0.9))
            $fatal(1, "lo_model: the settled fundamental must exceed the kick");
        if (!(f_lo_upper_hz > f_lo_lower_hz))
            $fatal(1, "lo_model: the upper band edge is not above the lower one");
    endtask

    // OSCILLATOR

    // piecewise linear in vtune, held at the ends of the table
    function automatic real fundamental(logic [3:0] code, real v);
        if ($isunknown(code)) return 0.0;
        if (v <= vtune_low_v) return f0_low_hz[code];
        if (v >= vtune_high_v) return f0_high_hz[code];
        if (v < vtune_mid_v)
            return f0_low_hz[code] + (v - vtune_low_v) / (vtune_mid_v - vtune_low_v) * (f0_mid_hz[code] - f0_low_hz[code]);
        return f0_mid_hz[code] + (v - vtune_mid_v) / (vtune_high_v - vtune_mid_v) * (f0_high_hz[code] - f0_mid_hz[code]);
    endfunction

    // Start-up follows the Van der Pol envelope from the kick, x = 1 / sqrt(1 + (r^2 - 1) exp(-2t/tau))
    // with r the settled fundamental over the kick, and tau set so that x reaches 0.9 at startup_t90_s.
    real t_enabled_ns, envelope, tau_s;

    function automatic real growth(real t_s);
        real ratio_squared;
        ratio_squared = (osc_h1_v / kick_v) ** 2;
        tau_s = 2.0 * startup_t90_s / $ln((ratio_squared - 1.0) / (1.0 / 0.81 - 1.0));
        return 1.0 / $sqrt(1.0 + (ratio_squared - 1.0) * $exp(-2.0 * t_s / tau_s));
    endfunction

    always @(posedge en) t_enabled_ns = $realtime;

    // CHAIN AND TAP
    // Between the band edges the third harmonic and each code's gain follow f_lo on a straight
    // line, and outside them they hold the nearer edge's values.

    function automatic real band_fraction(real f);
        real fraction;
        fraction = (f - f_lo_lower_hz) / (f_lo_upper_hz - f_lo_lower_hz);
        return fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
    endfunction

    function automatic real quad_amplitude(logic [2:0] code, real f);
        real fraction, h3, gain_v;
        fraction = band_fraction(f);
        h3 = osc_h3_lower_v + fraction * (osc_h3_upper_v - osc_h3_lower_v);
        gain_v = gain_lower_v_per_v[code] + fraction * (gain_upper_v_per_v[code] - gain_lower_v_per_v[code]);
        return h3 * gain_v;
    endfunction

    real drive_amp, target_amp, settle_s;

    initial begin
        string path;
        if ($value$plusargs("params=%s", path)) read_params(path);
        drive_amp = 0.0;
        forever begin
            f_tap = fundamental(bank, vtune);
            f_lo  = 3.0 * f_tap;
            envelope = (en === 1'b1) ? growth(($realtime - t_enabled_ns) * 1e-9) : 0.0;
            if (!$isunknown(gain)) begin
                target_amp = quad_amplitude(gain, f_lo);
                settle_s = target_amp > drive_amp ? gain_rise_s : gain_fall_s;
                drive_amp += (target_amp - drive_amp) * (1.0 - $exp(-STEP_NS * 1e-9 / settle_s));
            end
            lo_amp  = drive_amp * envelope;
            tap_amp = tap_v * envelope;
            #(STEP_NS);
        end
    end

    // COMPARATOR
    // The latch decides on the rising clock edge and holds its decision until the next one.

    initial comp = 1'b0;

    always @(posedge clk)
        comp <= #(comp_delay_s * 1e9) (lo_amp > threshold_v + comp_offset_v);

endmodule
