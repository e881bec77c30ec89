// Start-up amplitude calibration: a three-bit successive approximation of the driver gain code.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       comp,   // 1: amplitude above target
    output logic [2:0] gain,
    output logic       done
);

    localparam int WAIT_CYCLES  = 4;
    localparam int TRIAL_CYCLES = 3 + 1;

    typedef enum logic [1:0] {IDLE, WAIT, TRIAL, FINISHED} state_t;

    // ENABLE SYNCHRONISER
    logic [1:0] en_sync;
    logic       en_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            en_last <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], en};
            en_last <= en_sync[1];
        end
    end

    wire enabled   = en_sync[1];
    wire en_rising = en_sync[1] & ~en_last;

    // SEARCH
    // The clock that sees en_rising is the first of the wait, so the first trial
    // bit is set WAIT_CYCLES clocks after the synchronised enable.
    state_t     state;
    logic [2:0] count;
    logic [1:0] bit_index;

endmodule
