`timescale 1ns / 1ps

module rosmid32_model #(
    // defaults of the rosmid parameters are the typical corner's figures from the model bench
    parameter real T_WCONTROL    = 0.19,
    parameter real T_RCONTROL    = 0.18,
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
    // Until the model bench runs rf_outmux and the select path, these two come from the
    // kit's typical Liberty (1.20 V, 25 C). T_SELECT is the OR of the returns (0.11 ns),
    // the select register's clock to Q into the 16 select inputs (0.40 ns) and the
    // multiplexer's select to output (0.20 ns).
    parameter real T_SELECT      = 0.70,  // RDONE to RDATA through the select
    parameter real T_OUTMUX      = 0.14,  // multiplexer data input to RDATA
    parameter real T_WAKE        = 60.0   // SLEEP falling to the first clock edge allowed, as the wake bench runs it
) (
    input  logic        WCLK,
    input  logic        WEN,
    input  logic [4:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic        RCLK,
    input  logic        REN,
    input  logic [4:0]  RADDR,
    input  logic        RST_N,
    input  logic        BIST_EN,
    input  logic        SLEEP,
    input  real         VDD,
    output logic [15:0] RDATA,
    output logic        BIST_DONE,
    output logic        BIST_FAIL,
    output real         ENERGY
);

  // self-test to controller
  logic        bist_mode, bist_wen, bist_ren;
  logic [4:0]  bist_waddr, bist_raddr;
  logic [15:0] bist_wdata;

  // controller outputs, and the same after the delay of their kit cells
  logic [3:0]  wa, ra;
  logic [15:0] wd;
  logic        wsel0, wsel1, rsel0, rsel1, sel;
  logic        wpulse0, we0, wpulse1, we1, rpulse0, pre_n0, rpulse1, pre_n1;
  logic [3:0]  wa_late, ra_late;
  logic [15:0] wd_late;
  logic        wpulse0_late, we0_late, wpulse1_late, we1_late;
  logic        rpulse0_late, pre_n0_late, rpulse1_late, pre_n1_late, sel_late;

  // bank returns and outputs
  logic        wdone0, release0, rdone0, rwld0;
  logic        wdone1, release1, rdone1, rwld1;
  logic [15:0] dout0, dout1, dout0_late, dout1_late;
  real         energy0, energy1;

  wire asleep, internal_reset_n;

  rf_sleep_model #(.T_WAKE(T_WAKE)) sequencer (
      .SLEEP, .RST_N, .ASLEEP(asleep), .RST_INT_N(internal_reset_n)
  );

  // An enabled port clocked while asleep breaks the clock rule, so the word it may write
  // and the output registers are lost. The self-test may write any word of either bank.
  always @(posedge WCLK)
    if (asleep !== 1'b0 && BIST_EN !== 1'b0) begin
      bank0.lose_word('x);
      bank1.lose_word('x);
      bank0.lose_output();
      bank1.lose_output();
    end else if (asleep !== 1'b0 && WEN !== 1'b0) begin
      if (WADDR[4] !== 1'b1)
        bank0.lose_word(WADDR[3:0]);
      if (WADDR[4] !== 1'b0)
        bank1.lose_word(WADDR[3:0]);
    end

  always @(posedge RCLK)
    if (asleep !== 1'b0 && REN !== 1'b0) begin
      bank0.lose_output();
      bank1.lose_output();
    end

  rf_bist bist (
      .WCLK, .RST_N(internal_reset_n), .BIST_EN, .RDATA,
      .BIST_MODE(bist_mode), .BIST_WEN(bist_wen), .BIST_WADDR(bist_waddr),
      .BIST_WDATA(bist_wdata), .BIST_REN(bist_ren), .BIST_RADDR(bist_raddr),
      .BIST_DONE, .BIST_FAIL
  );

  rf_ctrl32 ctrl (
      .WCLK, .WEN, .WADDR, .WDATA, .RCLK, .REN, .RADDR, .RST_N(internal_reset_n),
      .BIST_MODE(bist_mode), .BIST_WEN(bist_wen), .BIST_WADDR(bist_waddr),
      .BIST_WDATA(bist_wdata), .BIST_REN(bist_ren), .BIST_RADDR(bist_raddr),
      .WE0(we0), .WE1(we1), .RDONE0(rdone0), .RDONE1(rdone1),
      .WA(wa), .WD(wd), .WSEL0(wsel0), .WSEL1(wsel1),
      .RA(ra), .RSEL0(rsel0), .RSEL1(rsel1), .SEL(sel)
  );

  // each bank's pulse registers and enables, beside the bank
  rf_pulse pulse0 (
      .WCLK, .WSEL(wsel0), .RCLK, .RSEL(rsel0), .RST_N(internal_reset_n),
      .WDONE(wdone0), .RELEASE(release0), .RDONE(rdone0), .RWLD(rwld0),
      .WPULSE(wpulse0), .WE(we0), .RPULSE(rpulse0), .PRE_N(pre_n0)
  );

  rf_pulse pulse1 (
      .WCLK, .WSEL(wsel1), .RCLK, .RSEL(rsel1), .RST_N(internal_reset_n),
      .WDONE(wdone1), .RELEASE(release1), .RDONE(rdone1), .RWLD(rwld1),
      .WPULSE(wpulse1), .WE(we1), .RPULSE(rpulse1), .PRE_N(pre_n1)
  );

  // the RTL switches in zero time, so its kit cells' delay is placed on its outputs
  assign #(T_WCONTROL) wa_late      = wa;
  assign #(T_WCONTROL) wd_late      = wd;
  assign #(T_WCONTROL) wpulse0_late = wpulse0;
  assign #(T_WCONTROL) we0_late     = we0;
  assign #(T_WCONTROL) wpulse1_late = wpulse1;
  assign #(T_WCONTROL) we1_late     = we1;
  assign #(T_RCONTROL) ra_late      = ra;
  assign #(T_RCONTROL) rpulse0_late = rpulse0;
  assign #(T_RCONTROL) pre_n0_late  = pre_n0;
  assign #(T_RCONTROL) rpulse1_late = rpulse1;
  assign #(T_RCONTROL) pre_n1_late  = pre_n1;

  // the select path ends at RDATA, so the multiplexer's delay sits on its inputs
  assign #(T_SELECT) sel_late   = sel;
  assign #(T_OUTMUX) dout0_late = dout0;
  assign #(T_OUTMUX) dout1_late = dout1;

  rf_core_model #(
      .T_DECODE(T_DECODE), .T_BITLINE(T_BITLINE), .T_OUTPUT(T_OUTPUT),
      .T_PRECHARGE(T_PRECHARGE), .T_WRITE(T_WRITE), .T_RELEASE(T_RELEASE),
      .STROBE_MARGIN(STROBE_MARGIN), .E_READ(E_READ), .E_WRITE(E_WRITE),
      .V_REFERENCE(V_REFERENCE), .V_CRITICAL(V_CRITICAL)
  ) bank0 (
      .WA(wa_late), .WD(wd_late), .WPULSE(wpulse0_late), .WE(we0_late),
      .RA(ra_late), .RPULSE(rpulse0_late), .PRE_N(pre_n0_late), .RST_N(internal_reset_n),
      .VDD, .WDONE(wdone0), .RELEASE(release0), .RDONE(rdone0), .RWLD(rwld0),
      .DOUT(dout0), .ENERGY(energy0)
  );

  rf_core_model #(
      .T_DECODE(T_DECODE), .T_BITLINE(T_BITLINE), .T_OUTPUT(T_OUTPUT),
      .T_PRECHARGE(T_PRECHARGE), .T_WRITE(T_WRITE), .T_RELEASE(T_RELEASE),
      .STROBE_MARGIN(STROBE_MARGIN), .E_READ(E_READ), .E_WRITE(E_WRITE),
      .V_REFERENCE(V_REFERENCE), .V_CRITICAL(V_CRITICAL)
  ) bank1 (
      .WA(wa_late), .WD(wd_late), .WPULSE(wpulse1_late), .WE(we1_late),
      .RA(ra_late), .RPULSE(rpulse1_late), .PRE_N(pre_n1_late), .RST_N(internal_reset_n),
      .VDD, .WDONE(wdone1), .RELEASE(release1), .RDONE(rdone1), .RWLD(rwld1),
      .DOUT(dout1), .ENERGY(energy1)
  );

  rf_outmux outmux (.SEL(sel_late), .DOUT0(dout0_late), .DOUT1(dout1_late), .RDATA);

  assign ENERGY = energy0 + energy1;

endmodule
