// Counts unknown outputs of cal_sar after reset, through a calibration, a disable and a re-enable.
`timescale 1ns / 1ps

module logic_reset_tb;
    localparam real PERIOD = 2.0;      // 500 MHz, as in the system deck
    localparam int  SEARCH_LIMIT = 64; // clocks allowed for one calibration

    logic       clk = 0;
    logic       rst_n = 1;
    logic       en = 0;
    logic       comp = 1'bx;
    logic [2:0] gain;
    logic       done;

    int unknown_outputs = 0;
    logic [15:0] lfsr = 16'hace1;

    cal_sar dut (.clk, .rst_n, .en, .comp, .gain, .done);

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic check(input string phase);
        foreach (gain[bit_number])
            if ($isunknown(gain[bit_number])) begin
                unknown_outputs++;
                $display("unknown gain[%0d] %s at %0.3f ns", bit_number, phase, $realtime);
            end
        if ($isunknown(done)) begin
            unknown_outputs++;
            $display("unknown done %s at %0.3f ns", phase, $realtime);
        end
    endtask

    // Outputs are sampled just before each rising edge, after the last one has settled.
    task automatic watch(input int clocks, input string phase);
        repeat (clocks) begin
            @(posedge clk);
            #(PERIOD * 0.9);
            check(phase);
        end
    endtask

    // The comparator is driven from a fixed-seed LFSR while a search runs, and left
    // unknown while en is low, where the logic must ignore it.
    always @(negedge clk)
        if (en) begin
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            comp <= lfsr[0];
        end else
            comp <= 1'bx;

    task automatic calibrate(input string phase);
        int clocks = 0;
        en = 1;
        while (!(done === 1'b1) && clocks < SEARCH_LIMIT) begin
            watch(1, phase);
            clocks++;
        end
        // Without a finished search the disable that follows tests nothing.
        if (done !== 1'b1) $fatal(1, "done never rose %s within %0d clocks", phase, SEARCH_LIMIT);
        watch(4, {phase, ", finished"});
    endtask

    // SEQUENCE
    initial begin
        #(PERIOD * 0.3) rst_n = 0;
        #(PERIOD * 0.1) check("at reset, before any clock");
        watch(4, "in reset");
        rst_n = 1;
        watch(6, "after reset, en low");

        calibrate("in the first calibration");

        en = 0;
        watch(6, "after disable");

        calibrate("in the recalibration");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
