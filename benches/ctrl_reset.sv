`timescale 1ns / 1ps

module ctrl_reset;

  // reset to RDATA of the model is T_OUTPUT (0.4 ns)
  localparam realtime RDATA_SETTLE = 1.0;
  localparam realtime TIME_LIMIT   = 1000.0;
  localparam int      CONTROLS     = 28;

  typedef logic [3:0] address_t;

  // pins, at arbitrary known values while RST_N is held
  logic        WEN = 1'b1;
  address_t    WADDR = 4'ha;
  logic [15:0] WDATA = 16'h5a3c;
  logic        REN = 1'b1;
  address_t    RADDR = 4'h3;
  logic        RST_N = 1'b0;
  logic        SLEEP = 1'b0;
  real         vdd = 1.2;
  logic [15:0] RDATA;
  real         energy;

  // clock, RDATA checks, cycles and resets
  `include "ctrl_reset_checks.svh"

  rosmid_model dut (
      .WCLK(clock), .WEN, .WADDR, .WDATA, .RCLK(clock), .REN, .RADDR, .RST_N, .SLEEP,
      .VDD(vdd), .RDATA, .ENERGY(energy)
  );

  // controller outputs, MSB first: WA WD WPULSE WE RA RPULSE PRE_N
  wire [CONTROLS-1:0] controls = {dut.ctrl.WA, dut.ctrl.WD, dut.ctrl.WPULSE, dut.ctrl.WE,
                                  dut.ctrl.RA, dut.ctrl.RPULSE, dut.ctrl.PRE_N};

  logic [CONTROLS-1:0] controls_seen = '0;

  function automatic string control_name(input int bit_index);
    if (bit_index >= 24) return $sformatf("WA[%0d]", bit_index - 24);
    if (bit_index >= 8)  return $sformatf("WD[%0d]", bit_index - 8);
    case (bit_index)
      7:       return "WPULSE";
      6:       return "WE";
      1:       return "RPULSE";
      0:       return "PRE_N";
      default: return $sformatf("RA[%0d]", bit_index - 2);
    endcase
  endfunction

  task automatic check_controls();
    for (int index = 0; index < CONTROLS; index++)
      if ($isunknown(controls[index]) && !controls_seen[index]) begin
        controls_seen[index] = 1'b1;
        $display("UNKNOWN %0.3f ns %s = %b", $realtime, control_name(index), controls[index]);
      end
  endtask

  always @(controls)
    if (checking)
      check_controls();

  initial begin
    int unknown;

    // held from time zero with both ports enabled
    release_reset();

    // a few accesses
    cycle(1'b1, 4'h1, 16'h1234, 1'b0, 4'h0);
    cycle(1'b1, 4'h2, 16'hbeef, 1'b0, 4'h0);
    cycle(1'b1, 4'h3, 16'h0f0f, 1'b1, 4'h1);
    cycle(1'b1, 4'h4, 16'hffff, 1'b1, 4'h2);
    cycle(1'b0, 4'h5, 16'h0000, 1'b1, 4'h3);

    // a sleep, then a write and reads of words written before it
    sleep_and_wake();
    cycle(1'b1, 4'h7, 16'h00ff, 1'b1, 4'h4);
    cycle(1'b0, 4'h7, 16'h0000, 1'b1, 4'h7);

    // reset inside a write pulse, then a read of another word
    reset_at(0.8);
    cycle(1'b1, 4'h6, 16'ha5a5, 1'b1, 4'h4);
    cycle(1'b0, 4'h7, 16'h7777, 1'b0, 4'h1);
    cycle(1'b0, 4'h7, 16'h7777, 1'b0, 4'h1);
    cycle(1'b0, 4'h8, 16'h8888, 1'b1, 4'h1);

    // reset inside a read pulse, then a read
    reset_at(0.9);
    cycle(1'b0, 4'h9, 16'h9999, 1'b1, 4'h2);
    cycle(1'b0, 4'h9, 16'h9999, 1'b0, 4'h2);
    cycle(1'b0, 4'h9, 16'h9999, 1'b0, 4'h2);
    cycle(1'b1, 4'h5, 16'h5555, 1'b1, 4'h3);
    cycle(1'b0, 4'h0, 16'h0000, 1'b1, 4'h5);
    cycle(1'b0, 4'h0, 16'h0000, 1'b0, 4'h0);

    unknown = $countones(controls_seen) + $countones(rdata_seen);
    $display("registers_lost = %0d", registers_lost);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule