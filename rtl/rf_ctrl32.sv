module rf_ctrl32 (
    input  logic        WCLK,
    input  logic        WEN,
    input  logic [4:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic        RCLK,
    input  logic        REN,
    input  logic [4:0]  RADDR,
    input  logic        RST_N,
    input  logic        BIST_MODE,
    input  logic        BIST_WEN,
    input  logic [4:0]  BIST_WADDR,
    input  logic [15:0] BIST_WDATA,
    input  logic        BIST_REN,
    input  logic [4:0]  BIST_RADDR,
    input  logic        WDONE0,
    input  logic        RELEASE0,
    input  logic        RDONE0,
    input  logic        RWLD0,
    input  logic        WDONE1,
    input  logic        RELEASE1,
    input  logic        RDONE1,
    input  logic        RWLD1,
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
    output logic        SEL
);

  logic        wen_in, ren_in;
  logic [4:0]  waddr_in, raddr_in;
  logic [15:0] wdata_in;
  logic        wbusy0, wbusy1, rbusy0, rbusy1;
  logic        rbank;
  logic        reset_n;
  logic        wbusy0_reset_n, wbusy1_reset_n;
  logic        rbusy0_reset_n, rbusy1_reset_n;
  logic        wreg_reset_n;
  logic        read_done;

  // port multiplexers, switched only between cycles by the registered BIST_EN
  assign wen_in   = BIST_MODE ? BIST_WEN   : WEN;
  assign waddr_in = BIST_MODE ? BIST_WADDR : WADDR;
  assign wdata_in = BIST_MODE ? BIST_WDATA : WDATA;
  assign ren_in   = BIST_MODE ? BIST_REN   : REN;
  assign raddr_in = BIST_MODE ? BIST_RADDR : RADDR;

  // each bank's loop is rf_ctrl's, gate for gate
  assign WPULSE0 = wbusy0;
  assign WPULSE1 = wbusy1;
  assign WE0     = wbusy0 | RELEASE0;
  assign WE1     = wbusy1 | RELEASE1;
  assign RPULSE0 = rbusy0;
  assign RPULSE1 = rbusy1;
  assign PRE_N0  = rbusy0 | RWLD0;
  assign PRE_N1  = rbusy1 | RWLD1;

  // Resets are built in always_comb because it also runs at time zero, so a reset
  // held low from the start of simulation still clears every flop. WA and WD hold
  // while either bank drives its bitlines.
  always_comb begin
    reset_n        = RST_N;
    wbusy0_reset_n = RST_N & ~WDONE0;
    wbusy1_reset_n = RST_N & ~WDONE1;
    rbusy0_reset_n = RST_N & ~RDONE0;
    rbusy1_reset_n = RST_N & ~RDONE1;
    wreg_reset_n   = RST_N | WE0 | WE1;
    read_done      = RDONE0 | RDONE1;
  end

  // write port
  always_ff @(posedge WCLK or negedge wbusy0_reset_n)
    if (!wbusy0_reset_n)
      wbusy0 <= 1'b0;
    else
      wbusy0 <= wen_in & ~waddr_in[4];

  always_ff @(posedge WCLK or negedge wbusy1_reset_n)
    if (!wbusy1_reset_n)
      wbusy1 <= 1'b0;
    else
      wbusy1 <= wen_in & waddr_in[4];

  always_ff @(posedge WCLK or negedge wreg_reset_n)
    if (!wreg_reset_n) begin
      WA <= '0;
      WD <= '0;
    end else begin
      WA <= waddr_in[3:0];
      WD <= wdata_in;
    end

  // read port
  always_ff @(posedge RCLK or negedge rbusy0_reset_n)
    if (!rbusy0_reset_n)
      rbusy0 <= 1'b0;
    else
      rbusy0 <= ren_in & ~raddr_in[4];

  always_ff @(posedge RCLK or negedge rbusy1_reset_n)
    if (!rbusy1_reset_n)
      rbusy1 <= 1'b0;
    else
      rbusy1 <= ren_in & raddr_in[4];

  always_ff @(posedge RCLK or negedge reset_n)
    if (!reset_n) begin
      RA    <= '0;
      rbank <= 1'b0;
    end else begin
      RA    <= raddr_in[3:0];
      rbank <= raddr_in[4];
    end

  // Output select, taken when a bank returns. rbank holds from one RCLK edge to
  // the next, so the select follows the bank that was read, not the pin.
  always_ff @(posedge read_done or negedge reset_n)
    if (!reset_n)
      SEL <= 1'b0;
    else
      SEL <= rbank;

endmodule
