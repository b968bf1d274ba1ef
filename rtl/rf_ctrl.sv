module rf_ctrl (
    input  logic        WCLK,
    input  logic        WEN,
    input  logic [3:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic        RCLK,
    input  logic        REN,
    input  logic [3:0]  RADDR,
    input  logic        RST_N,
    input  logic        WDONE,
    input  logic        RELEASE,
    input  logic        RDONE,
    input  logic        RWLD,
    output logic [3:0]  WA,
    output logic [15:0] WD,
    output logic        WPULSE,
    output logic        WE,
    output logic [3:0]  RA,
    output logic        RPULSE,
    output logic        PRE_N
);

  logic wbusy;
  logic rbusy;
  logic reset_n;
  logic wbusy_reset_n;
  logic wreg_reset_n;
  logic rbusy_reset_n;

  assign WPULSE = wbusy;
  assign WE     = wbusy | RELEASE;
  assign RPULSE = rbusy;
  assign PRE_N  = rbusy | RWLD;

  // resets are built in always_comb because it also runs at time zero, and a
  // reset held low from the start of simulation must still clear every flop.
  // WA and WD keep their value while WE is high, because a reset in the middle
  // of a write must not move the decoder toward word 0 while the drivers are on.
  always_comb begin
    reset_n       = RST_N;
    wbusy_reset_n = RST_N & ~WDONE;
    wreg_reset_n  = RST_N | WE;
    rbusy_reset_n = RST_N & ~RDONE;
  end

  // write port
  always_ff @(posedge WCLK or negedge wbusy_reset_n)
    if (!wbusy_reset_n)
      wbusy <= 1'b0;
    else
      wbusy <= WEN;

  always_ff @(posedge WCLK or negedge wreg_reset_n)
    if (!wreg_reset_n) begin
      WA <= '0;
      WD <= '0;
    end else begin
      WA <= WADDR;
      WD <= WDATA;
    end

  // read port
  always_ff @(posedge RCLK or negedge rbusy_reset_n)
    if (!rbusy_reset_n)
      rbusy <= 1'b0;
    else
      rbusy <= REN;

  always_ff @(posedge RCLK or negedge reset_n)
    if (!reset_n)
      RA <= '0;
    else
      RA <= RADDR;

endmodule
