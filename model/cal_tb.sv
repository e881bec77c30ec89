// Calibration of the real-number model by cal_sar, with the system deck's reset, en and clock timing.
`timescale 1ns / 1ps

module cal_tb;

    // SETTINGS
    // Times are in ns and come from the bench as plusargs, as do bank, vtune and the clock limit.
    int  bank_code, clock_limit;
    real vtune_v, en_ns, clock_ns, period_ns, reset_low_ns, reset_high_ns, settle_ns, window_ns;

    logic       clk = 1'b0, rst_n = 1'b1, en = 1'b0;
    logic [3:0] bank;
    real        vtune;
    logic       comp, done;
    logic [2:0] gain;
    real        f_lo, lo_amp, f_tap, tap_amp;

    cal_sar logic_under_test (.clk(clk), .rst_n(rst_n), .en(en), .comp(comp), .gain(gain), .done(done));

    lo_model chain (.en(en), .bank(bank), .vtune(vtune), .gain(gain), .clk(clk), .comp(comp),
                    .f_lo(f_lo), .lo_amp(lo_amp), .f_tap(f_tap), .tap_amp(tap_amp));

    function automatic real real_arg(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "cal_tb: +%s is missing", name);
        return value;
    endfunction

    // STIMULUS
    initial begin
        real sum;
        int  clocks;

        bank_code     = int'(real_arg("bank"));
        vtune_v       = real_arg("vtune");
        en_ns         = real_arg("en_ns");
        clock_ns      = real_arg("clock_ns");
        period_ns     = real_arg("period_ns");
        reset_low_ns  = real_arg("reset_low_ns");
        reset_high_ns = real_arg("reset_high_ns");
        settle_ns     = real_arg("settle_ns");
        window_ns     = real_arg("window_ns");
        clock_limit   = int'(real_arg("clocks"));
        bank  = 4'(bank_code);
        vtune = vtune_v;

        fork
            begin
                #(reset_low_ns) rst_n = 1'b0;
                #(reset_high_ns - reset_low_ns) rst_n = 1'b1;
            end
            begin
                #(en_ns) en = 1'b1;
            end
            begin
                #(clock_ns);
                for (clocks = 0; clocks < clock_limit && done !== 1'b1; clocks++) begin
                    clk = 1'b1;
                    #(period_ns / 2) clk = 1'b0;
                    #(period_ns / 2);
                end
                if (done !== 1'b1) $fatal(1, "cal_tb: no done within %0d clocks", clock_limit);
            end
        join_any

        wait (done === 1'b1);
        $display("model_done_ns = %.4f", $realtime);
        fork
            forever begin
                clk = 1'b1;
                #(period_ns / 2) clk = 1'b0;
                #(period_ns / 2);
            end
        join_none

        // amplitude over the same window as the transistor bench
        #(settle_ns);
        sum = 0.0;
        for (int i = 0; i < 10; i++) begin
            sum += lo_amp;
            #(window_ns / 10);
        end
        $display("model_code = %0d", gain);
        $display("model_amp_v = %.6f", sum / 10);
        $display("model_f_lo_hz = %.6e", f_lo);
        $finish;
    end

endmodule
