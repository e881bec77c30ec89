// Prints the times at which cal_sar sets each trial bit and raises done, with the system deck's feeds.
`timescale 1ns / 1ps

module cal_sar_timing_tb;
    logic clk = 0, rst_n = 1, en = 0, comp = 0;
    logic [2:0] gain;
    logic done;

    cal_sar dut (.*);

    // reset and en as the system deck drives them, each at the middle of its ramp
    initial begin
        #0.045 rst_n = 0;
        #0.28  rst_n = 1;
        #0.2   en = 1;
    end

    initial begin
        #1.025;
        forever begin
            clk = 1;
            #1 clk = 0;
            #1;
        end
    end

    always @(posedge gain[2] or posedge gain[1] or posedge gain[0])
        $display("trial %0.3f", $realtime);
    always @(posedge done) begin
        $display("done %0.3f", $realtime);
        $finish;
    end
    initial #100 $finish;
endmodule
