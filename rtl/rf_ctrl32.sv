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
    input  logic        WE0,
    input  logic        WE1,
    input  logic        RDONE0,
    input  logic        RDONE1,
    output logic [3:0]  WA,
    output logic [15:0] WD,
    output logic        WSEL0,
    output logic        WSEL1,
    output logic [3:0]  RA,
    output logic        RSEL0,
    output logic        RSEL1,
    output logic        SEL
);

  logic        wen_in, ren_in;
  logic [4:0]  waddr_in, raddr_in;
  logic [15:0] wdata_in;
  logic        rbank;
  logic        reset_n;
  logic        wreg_reset_n;
  logic        read_done;

  // port multiplexers, switched only between cycles by the registered BIST_EN
  assign wen_in   = BIST_MODE ? BIST_WEN   : WEN;
  assign waddr_in = BIST_MODE ? BIST_WADDR : WADDR;
  assign wdata_in = BIST_MODE ? BIST_WDATA : WDATA;
  assign ren_in   = BIST_MODE ? BIST_REN   : REN;
  assign raddr_in = BIST_MODE ? BIST_RADDR : RADDR;

  // Bank select, decoded ahead of each bank's pulse registers. Those sit in rf_pulse
  // beside their bank, so that no self-timed loop crosses the other bank.
  assign WSEL0 = wen_in & ~waddr_in[4];
  assign WSEL1 = wen_in & waddr_in[4];
  assign RSEL0 = ren_in & ~raddr_in[4];
  assign RSEL1 = ren_in & raddr_in[4];

  // Resets are built in always_comb because it also runs at time zero, so a reset
  // held low from the start of simulation still clears every flop. WA and WD hold
  // while either bank drives its bitlines.
  always_comb begin
    reset_n      = RST_N;
    wreg_reset_n = RST_N | WE0 | WE1;
    read_done    = RDONE0 | RDONE1;
  end

  // write port
  always_ff @(posedge WCLK or negedge wreg_reset_n)
    if (!wreg_reset_n) begin
      WA <= '0;
      WD <= '0;
    end else begin
      WA <= waddr_in[3:0];
      WD <= wdata_in;
    end

  // read port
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
