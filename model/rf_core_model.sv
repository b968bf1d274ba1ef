`timescale 1ns / 1ps

module rf_core_model #(
    // defaults are the typical corner's figures from the model bench
    parameter real T_DECODE      = 0.43,  // pulse to the far end of a wordline
    parameter real T_BITLINE     = 0.71,  // read wordline to STROBE through the replica
    parameter real T_OUTPUT      = 0.30,  // STROBE to RDATA at half supply
    parameter real T_PRECHARGE   = 0.46,  // pre_n low to RDONE low
    parameter real T_WRITE       = 1.25,  // wpulse to WDONE, both edges
    parameter real T_RELEASE     = 0.73,  // wpulse low to RELEASE low
    parameter real STROBE_MARGIN = 0.29,  // STROBE after the slowest column's sense output
    parameter real E_READ        = 2.62,  // pJ at V_REFERENCE
    parameter real E_WRITE       = 1.91,  // pJ at V_REFERENCE
    parameter real V_REFERENCE   = 1.20,
    parameter real V_CRITICAL    = 0.18
) (
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        WPULSE,
    input  logic        WE,
    input  logic [3:0]  RA,
    input  logic        RPULSE,
    input  logic        PRE_N,
    input  logic        RST_N,
    input  real         VDD,
    output logic        WDONE,
    output logic        RELEASE,
    output logic        RDONE,
    output logic        RWLD,
    output logic [15:0] DOUT,
    output real         ENERGY
);

  localparam real V_ACCESS = 1.08;
  localparam real T_SETTLE = 0.001;  // registers switching in the same time step as the pulse

  logic [15:0] array [16];
  logic [15:0] captured;
  logic [3:0]  write_word;
  logic [15:0] write_data;
  logic        write_low;
  logic [3:0]  read_word;
  logic        read_low;
  logic        wordline_open;
  logic        reset_n;

  initial begin
    WDONE         = 1'b0;
    RELEASE       = 1'b0;
    RDONE         = 1'b0;
    RWLD          = 1'b0;
    ENERGY        = 0.0;
    wordline_open = 1'b0;
  end

  function automatic real access_energy(input real energy, input real supply);
    return energy * (supply / V_REFERENCE) ** 2;
  endfunction

  // supply
  // Below the critical supply every cell may flip. Below the access range with RST_N
  // high a controller flip-flop can wake set and write a stale word.
  always @(VDD or RST_N)
    if (VDD < V_CRITICAL || (VDD < V_ACCESS && RST_N === 1'b1))
      foreach (array[word])
        array[word] = 'x;

  // write delay line, and the release tap that rises with the pulse
  always @(WPULSE) begin
    WDONE   <= #(T_WRITE) WPULSE;
    RELEASE <= #(WPULSE === 1'b1 ? 0.0 : T_RELEASE) WPULSE;
  end

  // The address and data registers switch on the same clock edge as the pulse, and the
  // decoder's enable waits for them, so the word is taken just after the rising edge.
  always @(WPULSE)
    if (WPULSE === 1'b1)
      wordline_open <= #(T_SETTLE) 1'b1;
    else
      wordline_open <= #(T_DECODE) 1'b0;

  always @(posedge WPULSE) begin
    #(T_SETTLE);
    write_word = WA;
    write_data = WD;
    write_low  = VDD < V_ACCESS;
    ENERGY     = ENERGY + access_energy(E_WRITE, VDD);
  end

  // the cell has flipped once the delay line returns
  always @(posedge WDONE)
    if (WPULSE === 1'b1)
      array[write_word] = (write_low || WE !== 1'b1) ? 'x : write_data;

  // a write cut short leaves the word half written
  always @(negedge WPULSE)
    if (WDONE !== 1'b1)
      array[write_word] = 'x;

  // An address that moves while a write wordline is still open opens a second row
  // against the bitlines, so both words are lost.
  always @(WA)
    if (wordline_open === 1'b1) begin
      array[write_word] = 'x;
      if (!$isunknown(WA))
        array[WA] = 'x;
    end

  always @(WD)
    if (wordline_open === 1'b1 && WE === 1'b1)
      array[write_word] = 'x;

  // read wordline and its dummy row
  always @(RPULSE)
    RWLD <= #(T_DECODE) RPULSE;

  // The replica returns RDONE unless RST_N has ended the pulse first. The same edge
  // is STROBE, which captures the columns.
  always @(posedge RPULSE) begin
    read_word = RA;
    read_low  = VDD < V_ACCESS;
    ENERGY    = ENERGY + access_energy(E_READ, VDD);
    #(T_DECODE + T_BITLINE);
    if (RPULSE === 1'b1) begin
      if (read_low || VDD < V_ACCESS || STROBE_MARGIN < 0.0 || PRE_N !== 1'b1 ||
          (WPULSE === 1'b1 && write_word === read_word))
        captured = 'x;
      else
        captured = array[read_word];
      RDONE = 1'b1;
    end
  end

  always @(negedge PRE_N)
    if (RDONE === 1'b1)
      RDONE <= #(T_PRECHARGE) 1'b0;

  // output registers, cleared by RST_N
  // The reset is copied in always_comb, which also runs at time zero, so a reset held low
  // from the start clears the registers without a falling edge.
  logic [15:0] registered;

  always_comb
    reset_n = RST_N;

  always @(posedge RDONE or negedge reset_n)
    if (!reset_n)
      registered <= '0;
    else
      registered <= captured;

  always @(VDD or RST_N)
    if (VDD < V_ACCESS && RST_N === 1'b1)
      registered <= 'x;

  assign #(T_OUTPUT) DOUT = registered;

  // losses that the macro model applies when a clock rule is broken
  task automatic lose_word(input logic [3:0] word);
    if ($isunknown(word))
      foreach (array[index])
        array[index] = 'x;
    else
      array[word] = 'x;
  endtask

  task automatic lose_output();
    registered = 'x;
  endtask

endmodule
