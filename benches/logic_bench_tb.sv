// Self-checking testbench of cal_sar driving the real-number model of the chain.
`timescale 1ns / 1ps

module logic_bench_tb;
    localparam real PERIOD = 2.0;          // 500 MHz, as in the system deck
    localparam int  CODES = 8;
    localparam int  SEARCH_LIMIT = 64;     // clocks allowed for one search
    localparam int  CYCLE_LIMIT = 4000;    // clocks allowed for the whole bench
    localparam int  HOLD_CLOCKS = 6;       // clocks that a result is watched

    typedef enum {FROM_MODEL, STUCK_HIGH, STUCK_LOW, PATTERN} comparator_t;

    logic       clk = 0;
    logic       rst_n = 1;
    logic       en = 0;
    logic [3:0] bank = 4'd8;
    real        vtune = 0.6;
    logic [2:0] gain;
    logic       done;
    logic       model_comp;
    logic       comp;
    real        f_lo, lo_amp, f_tap, tap_amp;

    comparator_t comparator = FROM_MODEL;
    logic        pattern_comp = 1'b0;
    logic [15:0] lfsr = 16'h0001;
    assign comp = comparator == STUCK_HIGH ? 1'b1 : comparator == STUCK_LOW ? 1'b0 :
                  comparator == PATTERN ? pattern_comp : model_comp;

    // A fixed-seed LFSR stands in for the comparator, with a new decision at every edge and the
    // model's clock-to-decision delay, so a bit decided on the wrong clock gets a wrong value.
    always @(posedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        pattern_comp <= #(chain.comp_delay_s * 1e9) lfsr[15];
    end

    cal_sar dut (.clk, .rst_n, .en, .comp, .gain, .done);

    lo_model chain (.en, .bank, .vtune, .gain, .clk, .comp(model_comp),
                    .f_lo, .lo_amp, .f_tap, .tap_amp);

    // LOGIC CONSTANTS
    // Given by the wrapper from the RTL's declarations, as the system bench reads them.
    int sync_clocks, wait_clocks, trial_clocks, bits;

    int failures = 0;
    int cycle = 0;
    int search_start;

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) cycle++;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns (clock %0d): %s", $realtime, cycle, message);
    endtask

    task automatic finish_bench();
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Outputs are read at the falling edge, half a period after the logic's edge.
    task automatic tick();
        @(negedge clk);
        if (cycle > CYCLE_LIMIT) begin
            fail($sformatf("bench ran past its limit of %0d clocks", CYCLE_LIMIT));
            finish_bench();
        end
    endtask

    // MODEL SETTINGS

    function automatic real code_amplitude(int code);
        return chain.quad_amplitude(3'(code), chain.f_lo);
    endfunction

    // The search must end on the largest code at or under the comparator's trip point.
    function automatic int expected_code();
        int code = 0;
        for (int c = 0; c < CODES; c++)
            if (code_amplitude(c) <= chain.threshold_v + chain.comp_offset_v) code = c;
        return code;
    endfunction

    // Threshold halfway between a code's amplitude and the next, or above the top code.
    task automatic aim_at(input int code);
        if (code < CODES - 1)
            chain.threshold_v = (code_amplitude(code) + code_amplitude(code + 1)) / 2.0 - chain.comp_offset_v;
        else
            chain.threshold_v = code_amplitude(CODES - 1) * 1.1 - chain.comp_offset_v;
        if (expected_code() != code)
            fail($sformatf("model amplitudes do not rise with the code, so code %0d can't be aimed at", code));
    endtask

    // CHECKS

    task automatic expect_reset_values(input string label);
        if (gain !== 3'b000 || done !== 1'b0)
            fail($sformatf("%s: gain %b, done %b, expected 000 and 0", label, gain, done));
    endtask

    task automatic watch_reset_values(input int clocks, input string label);
        repeat (clocks) begin
            tick();
            expect_reset_values(label);
        end
    endtask

    // en rises half a period before the edge that counts as the search's first clock.
    task automatic raise_en();
        @(negedge clk);
        en = 1;
        search_start = cycle;
    endtask

    // Holds the reset values from the clock after the synchroniser has seen en low.
    task automatic lower_en(input int clocks, input string label);
        @(negedge clk);
        en = 0;
        repeat (sync_clocks + 1) tick();
        expect_reset_values({label, ", after en fell"});
        watch_reset_values(clocks, {label, ", en low"});
    endtask

    // Follows a search begun at search_start: each bit's trial clock, its decision, the result
    // and the clock of done. An expected code under 0 takes the result from the comparator's
    // decisions as the logic should read them.
    task automatic check_search(input int expected, input string label);
        int trial_clock[3] = '{-1, -1, -1};
        logic seen[SEARCH_LIMIT + 1];
        int clocks;
        int first_trial = sync_clocks + wait_clocks;
        int done_clock = sync_clocks + wait_clocks + bits * trial_clocks;
        logic [2:0] decided;
        logic [2:0] last_gain = gain;

        // A trial is the rise of its bit. After a short drop of en the last search's code stays
        // until the synchroniser has passed the drop on.
        clocks = 0;
        while (done !== 1'b1 && clocks < SEARCH_LIMIT) begin
            tick();
            clocks = cycle - search_start;
            seen[clocks] = comp;
            if ($isunknown(gain) || $isunknown(done)) fail($sformatf("%s: unknown output", label));
            for (int b = 0; b < 3; b++)
                if (gain[b] === 1'b1 && last_gain[b] !== 1'b1 && trial_clock[b] < 0) trial_clock[b] = clocks;
            last_gain = gain;
        end

        if (done !== 1'b1) begin
            fail($sformatf("%s: done did not rise within %0d clocks", label, SEARCH_LIMIT));
            return;
        end
        if (clocks != done_clock)
            fail($sformatf("%s: done rose %0d clocks after en, the constants give %0d",
                           label, clocks, done_clock));
        for (int b = 2; b >= 0; b--) begin
            int due = first_trial + (2 - b) * trial_clocks;
            if (trial_clock[b] != due)
                fail($sformatf("%s: bit %0d tried at clock %0d, expected %0d", label, b, trial_clock[b], due));
        end
        // The edge that decides a bit reads the comparator's decision of the edge before it.
        // A search that ended early has no record of its last decisions.
        if (clocks == done_clock) begin
            for (int b = 2; b >= 0; b--)
                decided[b] = !seen[first_trial + (3 - b) * trial_clocks - 1];
            if (expected < 0) expected = decided;
            else if (decided !== 3'(expected))
                fail($sformatf("%s: comparator decisions at the third clocks give code %b, expected %0d",
                               label, decided, expected));
        end else if (expected < 0) begin
            fail($sformatf("%s: no result to judge, the search did not end on time", label));
            return;
        end
        if (gain !== 3'(expected))
            fail($sformatf("%s: search ended on code %0d, expected %0d", label, gain, expected));

        repeat (HOLD_CLOCKS) begin
            tick();
            if (gain !== 3'(expected) || done !== 1'b1) begin
                fail($sformatf("%s: result not held (gain %b, done %b)", label, gain, done));
                break;
            end
        end
    endtask

    task automatic calibrate(input int expected, input string label);
        raise_en();
        check_search(expected, label);
    endtask

    // SEQUENCE
    initial begin
        if (!$value$plusargs("sync=%d", sync_clocks) || !$value$plusargs("wait=%d", wait_clocks)
                || !$value$plusargs("trial=%d", trial_clocks) || !$value$plusargs("bits=%d", bits)) begin
            fail("the logic's constants were not given (+sync, +wait, +trial, +bits)");
            finish_bench();
        end
        if (bits != 3) fail($sformatf("the bench follows 3 gain bits, the logic has %0d", bits));

        // reset, then en long after the release
        // rst_n falls after time zero, because a level held from time zero is no edge to the flops.
        #(PERIOD * 0.2) rst_n = 0;
        #(PERIOD * 0.1);
        expect_reset_values("in reset");
        repeat (3) tick();
        rst_n = 1;
        watch_reset_values(100, "en low after reset");
        aim_at(5);
        calibrate(5, "late en after reset");

        // every result, each after a disable
        for (int code = 0; code < CODES; code++) begin
            lower_en(4, $sformatf("before the search for code %0d", code));
            aim_at(code);
            calibrate(code, $sformatf("search for code %0d", code));
        end

        // every code above the trip point
        lower_en(4, "before the low threshold");
        chain.threshold_v = code_amplitude(0) * 0.9 - chain.comp_offset_v;
        calibrate(0, "threshold under code 0");

        // stuck comparator
        lower_en(4, "before the comparator stuck high");
        aim_at(3);
        comparator = STUCK_HIGH;
        calibrate(0, "comparator stuck high");
        lower_en(4, "before the comparator stuck low");
        comparator = STUCK_LOW;
        calibrate(7, "comparator stuck low");
        comparator = FROM_MODEL;

        // a comparator that changes its mind at every clock
        comparator = PATTERN;
        for (int seed = 1; seed <= 8; seed++) begin
            lower_en(4, $sformatf("before the pattern search %0d", seed));
            lfsr = 16'(seed * 16'h1f35);
            calibrate(-1, $sformatf("pattern search %0d", seed));
        end
        comparator = FROM_MODEL;

        // en falls in the middle of a search, then a fresh search
        lower_en(4, "before the interrupted search");
        aim_at(6);
        raise_en();
        repeat (sync_clocks + wait_clocks + trial_clocks + 1) tick();
        if (gain === 3'b000) fail("interrupted search: no trial bit set before en fell");
        lower_en(1, "interrupted search");
        aim_at(2);
        calibrate(2, "search after the interruption");

        // en low for a single clock in the middle of a search
        lower_en(4, "before the one-clock drop");
        aim_at(5);
        raise_en();
        repeat (sync_clocks + wait_clocks + trial_clocks + 1) tick();
        @(negedge clk);
        en = 0;
        aim_at(1);
        raise_en();
        check_search(1, "search after a one-clock drop of en");

        // rst_n in the middle of a search, with en held high
        lower_en(4, "before the reset in a search");
        aim_at(4);
        raise_en();
        repeat (sync_clocks + wait_clocks + 2 * trial_clocks + 1) tick();
        @(negedge clk);
        rst_n = 0;
        #(PERIOD * 0.1);
        expect_reset_values("rst_n low in a search");
        watch_reset_values(2, "rst_n low in a search");
        @(negedge clk);
        rst_n = 1;
        search_start = cycle;
        aim_at(1);
        check_search(1, "search after the reset");

        // en pulses shorter than the synchroniser
        lower_en(4, "before the short en pulses");
        aim_at(7);
        @(negedge clk);
        #(PERIOD * 0.1) en = 1;
        #(PERIOD * 0.3) en = 0;
        watch_reset_values(20, "after an en pulse between clock edges");
        @(negedge clk);
        en = 1;
        @(negedge clk);
        en = 0;
        watch_reset_values(20, "after an en pulse of one clock");

        // a disable and a re-enable recalibrate
        aim_at(6);
        calibrate(6, "search before the disable");
        lower_en(10, "disable");
        aim_at(3);
        calibrate(3, "recalibration after the re-enable");

        finish_bench();
    end
endmodule
