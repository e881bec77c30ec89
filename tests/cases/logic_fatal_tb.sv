// Stops at once with $fatal, as the model does on a bad parameter file.
`timescale 1ns / 1ps

module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "parameter file missing");
    end
endmodule
