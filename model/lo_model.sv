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
    // Defaults are the tt values of the model bench (signoff sim model, tt).

    // tuning table, fundamental at the two vtune ends of each bank
    real vtune_low_v  = 0.0;
    real vtune_high_v = 1.2;
    real f0_low_hz  [BANKS] = '{18.70e9, 18.55e9, 18.40e9, 18.25e9, 18.10e9, 17.95e9, 17.80e9, 17.65e9,
                                17.50e9, 17.35e9, 17.20e9, 17.05e9, 16.90e9, 16.75e9, 16.60e9, 16.45e9};
    real f0_high_hz [BANKS] = '{22.20e9, 22.00e9, 21.80e9, 21.60e9, 21.40e9, 21.20e9, 21.00e9, 20.80e9,
                                20.60e9, 20.40e9, 20.20e9, 20.00e9, 19.80e9, 19.60e9, 19.40e9, 19.20e9};

    // start-up from the kick
    real kick_v         = 1.0e-3;     // differential start at the collectors
    real osc_h1_v       = 0.60;       // settled collector fundamental
    real startup_t90_s  = 1.7e-9;     // en to 90% of the settled amplitude

    // chain gain
    real osc_h3_v = 0.20;             // settled collector third harmonic
    real gain_v_per_v [CODES] = '{1.10, 1.35, 1.60, 1.85, 2.10, 2.35, 2.60, 2.85};
    real gain_settle_s = 0.3e-9;      // driver time constant after a gain change

    // detector and comparator
    real threshold_v    = 0.510;      // quad amplitude at which detp and detn cross
    real comp_offset_v  = 0.0;        // comparator offset referred to the quad
    real comp_delay_s   = 0.6e-9;     // clock edge to decision

    // divider tap
    real tap_v = 0.40;                // settled base fundamental

    // PARAMETER FILE

    string names[$];

    function automatic void list_names();
        names = '{"vtune_low_v", "vtune_high_v", "kick_v", "osc_h1_v", "startup_t90_s", "osc_h3_v",
                  "gain_settle_s", "threshold_v", "comp_offset_v", "comp_delay_s", "tap_v"};
        for (int b = 0; b < BANKS; b++) begin
            names.push_back($sformatf("f0_bank%0d_low_hz", b));
            names.push_back($sformatf("f0_bank%0d_high_hz", b));
        end
        for (int c = 0; c < CODES; c++)
            names.push_back($sformatf("gain_code%0d_v_per_v", c));
    endfunction

    // Icarus 13 compares a string case subject as a zero-width vector, so names are matched with ==.
    function automatic bit apply(string name, real value);
        if      (name == "vtune_low_v")   vtune_low_v = value;
        else if (name == "vtune_high_v")  vtune_high_v = value;
        else if (name == "kick_v")        kick_v = value;
        else if (name == "osc_h1_v")      osc_h1_v = value;
        else if (name == "startup_t90_s") startup_t90_s = value;
        else if (name == "osc_h3_v")      osc_h3_v = value;
        else if (name == "gain_settle_s") gain_settle_s = value;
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
                if (name == $sformatf("f0_bank%0d_high_hz", b)) begin
                    f0_high_hz[b] = value;
                    return 1;
                end
            end
            for (int c = 0; c < CODES; c++) begin
                if (name == $sformatf("gain_code%0d_v_per_v", c)) begin
                    gain_v_per_v[c] = value;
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
        if (vtune_high_v <= vtune_low_v) $fatal(1, "lo_model: vtune_high_v is not above vtune_low_v");
        if (!(startup_t90_s > 0 && gain_settle_s > 0 && comp_delay_s > 0))
            $fatal(1, "lo_model: start-up, settling and comparator times must be positive");
        if (!(kick_v > 0 && osc_h1_v > kick_v / 0.9))
            $fatal(1, "lo_model: the settled fundamental must exceed the kick");
    endtask

    // OSCILLATOR

    function automatic real fundamental(logic [3:0] code, real v);
        real fraction;
        if ($isunknown(code)) return 0.0;
        fraction = (v - vtune_low_v) / (vtune_high_v - vtune_low_v);
        fraction = fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
        return f0_low_hz[code] + fraction * (f0_high_hz[code] - f0_low_hz[code]);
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

    real drive_gain;

    initial begin
        string path;
        if ($value$plusargs("params=%s", path)) read_params(path);
        drive_gain = 0.0;
        forever begin
            f_tap = fundamental(bank, vtune);
            f_lo  = 3.0 * f_tap;
            envelope = (en === 1'b1) ? growth(($realtime - t_enabled_ns) * 1e-9) : 0.0;
            if (!$isunknown(gain))
                drive_gain += (gain_v_per_v[gain] - drive_gain) * (1.0 - $exp(-STEP_NS * 1e-9 / gain_settle_s));
            lo_amp  = osc_h3_v * drive_gain * envelope;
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
