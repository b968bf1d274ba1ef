module rosmid32_logic (
    input  logic        WCLK,
    input  logic        WEN,
    input  logic [4:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic        RCLK,
    input  logic        REN,
    input  logic [4:0]  RADDR,
    input  logic        RST_N,
    input  logic        BIST_EN,
    input  logic        WDONE0,
    input  logic        RELEASE0,
    input  logic        RDONE0,
    input  logic        RWLD0,
    input  logic [15:0] DOUT0,
    input  logic        WDONE1,
    input  logic        RELEASE1,
    input  logic        RDONE1,
    input  logic        RWLD1,
    input  logic [15:0] DOUT1,
    output logic [3:0]  WA,
    output logic [15:0] WD,
    output logic        WPULSE0,
    output logic        WE0,
    output logic        WPULSE1,
    output logic        WE1,
    output logic [3:0]  RA,
    output logic        RPULSE0,
    output logic        PRE_N0,
    output logic        RPULSE1,
    output logic        PRE_N1,
    output logic [15:0] RDATA,
    output logic        BIST_DONE,
    output logic        BIST_FAIL
);

  logic        bist_mode, bist_wen, bist_ren;
  logic [4:0]  bist_waddr, bist_raddr;
  logic [15:0] bist_wdata;
  logic        sel;
  logic        wsel0, wsel1, rsel0, rsel1;

  rf_bist bist (
      .WCLK, .RST_N, .BIST_EN, .RDATA,
      .BIST_MODE(bist_mode), .BIST_WEN(bist_wen), .BIST_WADDR(bist_waddr),
      .BIST_WDATA(bist_wdata), .BIST_REN(bist_ren), .BIST_RADDR(bist_raddr),
      .BIST_DONE, .BIST_FAIL
  );

  rf_ctrl32 ctrl (
      .WCLK, .WEN, .WADDR, .WDATA, .RCLK, .REN, .RADDR, .RST_N,
      .BIST_MODE(bist_mode), .BIST_WEN(bist_wen), .BIST_WADDR(bist_waddr),
      .BIST_WDATA(bist_wdata), .BIST_REN(bist_ren), .BIST_RADDR(bist_raddr),
      .WE0, .WE1, .RDONE0, .RDONE1,
      .WA, .WD, .WSEL0(wsel0), .WSEL1(wsel1),
      .RA, .RSEL0(rsel0), .RSEL1(rsel1), .SEL(sel)
  );

  // In the macro the pulse registers of bank 1 sit beside bank 1. Here both are placed
  // with the controller, so their loops are timed as rf_ctrl's are.
  rf_pulse pulse0 (
      .WCLK, .WSEL(wsel0), .RCLK, .RSEL(rsel0), .RST_N,
      .WDONE(WDONE0), .RELEASE(RELEASE0), .RDONE(RDONE0), .RWLD(RWLD0),
      .WPULSE(WPULSE0), .WE(WE0), .RPULSE(RPULSE0), .PRE_N(PRE_N0)
  );

  rf_pulse pulse1 (
      .WCLK, .WSEL(wsel1), .RCLK, .RSEL(rsel1), .RST_N,
      .WDONE(WDONE1), .RELEASE(RELEASE1), .RDONE(RDONE1), .RWLD(RWLD1),
      .WPULSE(WPULSE1), .WE(WE1), .RPULSE(RPULSE1), .PRE_N(PRE_N1)
  );

  rf_outmux outmux (.SEL(sel), .DOUT0, .DOUT1, .RDATA);

endmodule
