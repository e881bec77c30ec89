// The model's tuning curves, settled gain-code amplitudes and start-up envelope, printed as "curve" lines.
`timescale 1ns / 100fs

module curves_tb;

    localparam int BANKS = 16;
    localparam int CODES = 8;

    // SETTINGS
    // Times are in ns and come from the bench as plusargs, as do the vtune grid and the sample counts.
    real vtune_max, settle_ns, startup_ns, setting_vtune;
    int  vtune_points, startup_points, setting_bank;

    logic       en = 1'b0, clk = 1'b0;
    logic [3:0] bank = 4'd0;
    logic [2:0] gain = 3'd0;
    real        vtune = 0.0;
    logic       comp;
    real        f_lo, lo_amp, f_tap, tap_amp;

    lo_model chain (.en(en), .bank(bank), .vtune(vtune), .gain(gain), .clk(clk), .comp(comp),
                    .f_lo(f_lo), .lo_amp(lo_amp), .f_tap(f_tap), .tap_amp(tap_amp));

    function automatic real real_arg(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "curves_tb: +%s is missing", name);
        return value;
    endfunction

    initial begin
        real step_ns, t_en, v;

        vtune_max      = real_arg("vtune_max");
        vtune_points   = int'(real_arg("vtune_points"));
        settle_ns      = real_arg("settle_ns");
        startup_ns     = real_arg("startup_ns");
        startup_points = int'(real_arg("startup_points"));
        setting_bank   = int'(real_arg("setting_bank"));
        setting_vtune  = real_arg("setting_vtune");
        if (vtune_points < 2 || startup_points < 2 || !(vtune_max > 0 && settle_ns > 0 && startup_ns > 0))
            $fatal(1, "curves_tb: the grids need two points or more and positive spans");
        if (setting_bank < 0 || setting_bank >= BANKS)
            $fatal(1, "curves_tb: +setting_bank=%0d is not a bank code", setting_bank);

        // TUNING
        // The model takes a new vtune on its next 2 ps step, so each point waits 10 ps.
        for (int b = 0; b < BANKS; b++) begin
            for (int i = 0; i < vtune_points; i++) begin
                v = vtune_max * i / (vtune_points - 1);
                bank  = 4'(b);
                vtune = v;
                #0.01;
                $display("curve tuning %0d %.6f %.9e", b, v, f_lo);
            end
        end

        // START-UP AND GAIN CODES AT THE SETTING
        bank  = 4'(setting_bank);
        vtune = setting_vtune;

        // The model steps every 2 ps from time 0. en rises half a step off that grid and each sample
        // is taken three quarters of a step after its own time, so no sample races the model's update
        // and each one reads the envelope the model computed 1 ps after the printed time.
        step_ns = 0.002 * $rtoi(startup_ns / (startup_points - 1) / 0.002 + 0.5);
        if (step_ns < 0.002) $fatal(1, "curves_tb: start-up samples closer than the model's step");
        t_en = 0.002 * $ceil(($realtime + settle_ns) / 0.002) + 0.001;
        #(t_en - $realtime) en = 1'b1;
        for (int k = 0; k < startup_points; k++) begin
            #(t_en + k * step_ns + 0.0015 - $realtime);
            $display("curve startup %.6f %.9e %.9e", k * step_ns + 0.001, lo_amp, tap_amp);
        end

        // GAIN CODES
        for (int c = 0; c < CODES; c++) begin
            gain = 3'(c);
            #(settle_ns);
            $display("curve amplitude %0d %.9e", c, lo_amp);
        end
        $display("curve end");
        $finish;
    end

endmodule
