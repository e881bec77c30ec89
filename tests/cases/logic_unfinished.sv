// A module cut short.
module cal_sar (
    input  logic clk,
    output logic done
;
