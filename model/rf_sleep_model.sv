`timescale 1ns / 1ps

// rf_sleep holds the internal reset from SLEEP rising until T_WAKE after it falls. A wake that
// SLEEP cuts short starts again from its next fall.
module rf_sleep_model #(
    parameter real T_WAKE = 60.0
) (
    input  logic SLEEP,
    input  logic RST_N,
    output logic ASLEEP,
    output logic RST_INT_N
);

  int sleeps = 0;
  int wakes  = 0;

  always @(posedge SLEEP)
    sleeps++;

  always @(negedge SLEEP)
    wakes <= #(T_WAKE) sleeps;

  assign ASLEEP    = SLEEP | (wakes != sleeps);
  assign RST_INT_N = RST_N & ~ASLEEP;

endmodule
