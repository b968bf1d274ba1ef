`timescale 1ns / 1ps

module rosmid_model #(
    // defaults are the typical corner's figures from the model bench
    parameter real T_WCONTROL    = 0.19,  // WCLK to wpulse, and WDONE to wpulse low
    parameter real T_RCONTROL    = 0.18,  // RCLK to rpulse, and RDONE to rpulse low
    parameter real T_DECODE      = 0.43,
    parameter real T_BITLINE     = 0.71,
    parameter real T_OUTPUT      = 0.30,
    parameter real T_PRECHARGE   = 0.46,
    parameter real T_WRITE       = 1.25,
    parameter real T_RELEASE     = 0.73,
    parameter real STROBE_MARGIN = 0.29,
    parameter real E_READ        = 2.62,
    parameter real E_WRITE       = 1.91,
    parameter real V_REFERENCE   = 1.20,
    parameter real V_CRITICAL    = 0.18,
    parameter real T_WAKE        = 60.0   // SLEEP falling to the first clock edge allowed, as the wake bench runs it
) (
    input  logic        WCLK,
    input  logic        WEN,
    input  logic [3:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic        RCLK,
    input  logic        REN,
    input  logic [3:0]  RADDR,
    input  logic        RST_N,
    input  logic        SLEEP,
    input  real         VDD,
    output logic [15:0] RDATA,
    output real         ENERGY
);

  logic [3:0]  wa, ra;
  logic [15:0] wd;
  logic        wpulse, we, rpulse, pre_n;
  logic [3:0]  wa_late, ra_late;
  logic [15:0] wd_late;
  logic        wpulse_late, we_late, rpulse_late, pre_n_late;
  logic        wdone, release_tap, rdone, rwld;

  wire asleep, internal_reset_n;

  rf_sleep_model #(.T_WAKE(T_WAKE)) sequencer (
      .SLEEP, .RST_N, .ASLEEP(asleep), .RST_INT_N(internal_reset_n)
  );

  // An enabled port clocked while asleep breaks the clock rule, so the word it may
  // write and the output registers are lost.
  always @(posedge WCLK)
    if (asleep !== 1'b0 && WEN !== 1'b0)
      core.lose_word(WADDR);

  always @(posedge RCLK)
    if (asleep !== 1'b0 && REN !== 1'b0)
      core.lose_output();

  rf_ctrl ctrl (
      .WCLK, .WEN, .WADDR, .WDATA, .RCLK, .REN, .RADDR, .RST_N(internal_reset_n),
      .WDONE(wdone), .RELEASE(release_tap), .RDONE(rdone), .RWLD(rwld),
      .WA(wa), .WD(wd), .WPULSE(wpulse), .WE(we),
      .RA(ra), .RPULSE(rpulse), .PRE_N(pre_n)
  );

  // the RTL switches in zero time, so its kit cells' delay is placed on its outputs
  assign #(T_WCONTROL) wa_late     = wa;
  assign #(T_WCONTROL) wd_late     = wd;
  assign #(T_WCONTROL) wpulse_late = wpulse;
  assign #(T_WCONTROL) we_late     = we;
  assign #(T_RCONTROL) ra_late     = ra;
  assign #(T_RCONTROL) rpulse_late = rpulse;
  assign #(T_RCONTROL) pre_n_late  = pre_n;

  rf_core_model #(
      .T_DECODE(T_DECODE), .T_BITLINE(T_BITLINE), .T_OUTPUT(T_OUTPUT),
      .T_PRECHARGE(T_PRECHARGE), .T_WRITE(T_WRITE), .T_RELEASE(T_RELEASE),
      .STROBE_MARGIN(STROBE_MARGIN), .E_READ(E_READ), .E_WRITE(E_WRITE),
      .V_REFERENCE(V_REFERENCE), .V_CRITICAL(V_CRITICAL)
  ) core (
      .WA(wa_late), .WD(wd_late), .WPULSE(wpulse_late), .WE(we_late),
      .RA(ra_late), .RPULSE(rpulse_late), .PRE_N(pre_n_late), .RST_N(internal_reset_n),
      .VDD, .WDONE(wdone), .RELEASE(release_tap), .RDONE(rdone), .RWLD(rwld),
      .DOUT(RDATA), .ENERGY
  );

endmodule
