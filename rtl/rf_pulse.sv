module rf_pulse (
    input  logic WCLK,
    input  logic WSEL,
    input  logic RCLK,
    input  logic RSEL,
    input  logic RST_N,
    input  logic WDONE,
    input  logic RELEASE,
    input  logic RDONE,
    input  logic RWLD,
    output logic WPULSE,
    output logic WE,
    output logic RPULSE,
    output logic PRE_N
);

  logic wbusy;
  logic rbusy;
  logic wbusy_reset_n;
  logic rbusy_reset_n;

  // rf_ctrl's loops, gate for gate, placed beside the bank that they time
  assign WPULSE = wbusy;
  assign WE     = wbusy | RELEASE;
  assign RPULSE = rbusy;
  assign PRE_N  = rbusy | RWLD;

  // built in always_comb because it also runs at time zero, so a reset held
  // low from the start of simulation still clears both flops
  always_comb begin
    wbusy_reset_n = RST_N & ~WDONE;
    rbusy_reset_n = RST_N & ~RDONE;
  end

  always_ff @(posedge WCLK or negedge wbusy_reset_n)
    if (!wbusy_reset_n)
      wbusy <= 1'b0;
    else
      wbusy <= WSEL;

  always_ff @(posedge RCLK or negedge rbusy_reset_n)
    if (!rbusy_reset_n)
      rbusy <= 1'b0;
    else
      rbusy <= RSEL;

endmodule
