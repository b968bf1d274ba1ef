`timescale 1ns / 1ps

module ctrl32_reset;

  // reset to RDATA of the model is T_OUTPUT and T_OUTMUX (0.44 ns), or T_SELECT (0.70 ns)
  localparam realtime RDATA_SETTLE = 1.0;
  localparam realtime TIME_LIMIT   = 3000.0;
  localparam int      CONTROLS     = 37;
  localparam int      SELF_TEST    = 31;
  localparam int      MARCH_CYCLES = 80;

  typedef logic [4:0] address_t;

  // pins, at arbitrary known values while RST_N is held
  logic        WEN = 1'b1;
  address_t    WADDR = 5'h1a;
  logic [15:0] WDATA = 16'h5a3c;
  logic        REN = 1'b1;
  address_t    RADDR = 5'h13;
  logic        RST_N = 1'b0;
  logic        BIST_EN = 1'b1;
  logic        SLEEP = 1'b0;
  real         vdd = 1.2;
  logic [15:0] RDATA;
  logic        BIST_DONE;
  logic        BIST_FAIL;
  real         energy;

  // clock, RDATA checks, cycles and resets
  `include "ctrl_reset_checks.svh"

  rosmid32_model dut (
      .WCLK(clock), .WEN, .WADDR, .WDATA, .RCLK(clock), .REN, .RADDR, .RST_N, .BIST_EN,
      .SLEEP, .VDD(vdd), .RDATA, .BIST_DONE, .BIST_FAIL, .ENERGY(energy)
  );

  // controller and pulse register outputs, MSB first: WA WD WSEL0 WSEL1 WPULSE0 WE0 WPULSE1 WE1
  // RA RSEL0 RSEL1 RPULSE0 PRE_N0 RPULSE1 PRE_N1 SEL
  wire [CONTROLS-1:0] controls = {dut.ctrl.WA, dut.ctrl.WD, dut.ctrl.WSEL0, dut.ctrl.WSEL1,
                                  dut.pulse0.WPULSE, dut.pulse0.WE, dut.pulse1.WPULSE, dut.pulse1.WE,
                                  dut.ctrl.RA, dut.ctrl.RSEL0, dut.ctrl.RSEL1,
                                  dut.pulse0.RPULSE, dut.pulse0.PRE_N, dut.pulse1.RPULSE,
                                  dut.pulse1.PRE_N, dut.ctrl.SEL};

  // self-test outputs, MSB first: MODE WEN WADDR WDATA REN RADDR DONE FAIL
  wire [SELF_TEST-1:0] self_test = {dut.bist.BIST_MODE, dut.bist.BIST_WEN, dut.bist.BIST_WADDR,
                                    dut.bist.BIST_WDATA, dut.bist.BIST_REN, dut.bist.BIST_RADDR,
                                    dut.bist.BIST_DONE, dut.bist.BIST_FAIL};

  logic [CONTROLS-1:0]  controls_seen = '0;
  logic [SELF_TEST-1:0] self_test_seen = '0;

  function automatic string control_name(input int bit_index);
    if (bit_index >= 33) return $sformatf("WA[%0d]", bit_index - 33);
    if (bit_index >= 17) return $sformatf("WD[%0d]", bit_index - 17);
    if (bit_index >= 7 && bit_index <= 10) return $sformatf("RA[%0d]", bit_index - 7);
    case (bit_index)
      16:      return "WSEL0";
      15:      return "WSEL1";
      14:      return "WPULSE0";
      13:      return "WE0";
      12:      return "WPULSE1";
      11:      return "WE1";
      6:       return "RSEL0";
      5:       return "RSEL1";
      4:       return "RPULSE0";
      3:       return "PRE_N0";
      2:       return "RPULSE1";
      1:       return "PRE_N1";
      default: return "SEL";
    endcase
  endfunction

  function automatic string self_test_name(input int bit_index);
    if (bit_index >= 25 && bit_index <= 29) return $sformatf("BIST_WADDR[%0d]", bit_index - 25);
    if (bit_index >= 9 && bit_index <= 24) return $sformatf("BIST_WDATA[%0d]", bit_index - 9);
    if (bit_index >= 2 && bit_index <= 6) return $sformatf("BIST_RADDR[%0d]", bit_index - 2);
    case (bit_index)
      30:      return "BIST_MODE";
      8:       return "BIST_WEN";
      7:       return "BIST_REN";
      1:       return "BIST_DONE";
      default: return "BIST_FAIL";
    endcase
  endfunction

  task automatic check_controls();
    for (int index = 0; index < CONTROLS; index++)
      if ($isunknown(controls[index]) && !controls_seen[index]) begin
        controls_seen[index] = 1'b1;
        $display("UNKNOWN %0.3f ns %s = %b", $realtime, control_name(index), controls[index]);
      end
    for (int index = 0; index < SELF_TEST; index++)
      if ($isunknown(self_test[index]) && !self_test_seen[index]) begin
        self_test_seen[index] = 1'b1;
        $display("UNKNOWN %0.3f ns %s = %b", $realtime, self_test_name(index), self_test[index]);
      end
  endtask

  always @(controls or self_test)
    if (checking)
      check_controls();

  initial begin
    int unknown;

    // held from time zero with both ports and the self-test enabled
    release_reset();

    // the march runs into its first read-write element, then a reset inside one of its
    // writes and one inside one of its reads, after each of which it starts again
    repeat (MARCH_CYCLES) @(negedge clock);
    reset_at(0.8);
    repeat (MARCH_CYCLES) @(negedge clock);

    // a sleep in the march, which starts again after the wake time
    sleep_and_wake();
    repeat (MARCH_CYCLES) @(negedge clock);
    reset_at(0.9);
    repeat (MARCH_CYCLES - 1) @(negedge clock);
    BIST_EN = 1'b0;
    repeat (2) @(negedge clock);

    // accesses from the pins in both banks
    cycle(1'b1, 5'h01, 16'h1234, 1'b0, 5'h00);
    cycle(1'b1, 5'h12, 16'hbeef, 1'b0, 5'h00);
    cycle(1'b1, 5'h03, 16'h0f0f, 1'b1, 5'h01);
    cycle(1'b1, 5'h14, 16'hffff, 1'b1, 5'h12);
    cycle(1'b0, 5'h05, 16'h0000, 1'b1, 5'h03);

    // reset inside a write pulse of bank 1, then a read of bank 0
    reset_at(0.8);
    cycle(1'b1, 5'h16, 16'ha5a5, 1'b1, 5'h14);
    cycle(1'b0, 5'h07, 16'h7777, 1'b0, 5'h01);
    cycle(1'b0, 5'h07, 16'h7777, 1'b0, 5'h01);
    cycle(1'b0, 5'h08, 16'h8888, 1'b1, 5'h01);

    // reset inside a read pulse of bank 1, with the select just taken
    reset_at(2.0);
    cycle(1'b0, 5'h09, 16'h9999, 1'b1, 5'h12);
    cycle(1'b0, 5'h09, 16'h9999, 1'b0, 5'h12);
    cycle(1'b0, 5'h09, 16'h9999, 1'b0, 5'h12);
    cycle(1'b1, 5'h05, 16'h5555, 1'b1, 5'h03);
    cycle(1'b0, 5'h00, 16'h0000, 1'b1, 5'h14);
    cycle(1'b0, 5'h00, 16'h0000, 1'b0, 5'h00);

    // reset inside a write of bank 0 and a read of bank 1
    reset_at(0.9);
    cycle(1'b1, 5'h0b, 16'hc3c3, 1'b1, 5'h12);
    cycle(1'b0, 5'h00, 16'h0000, 1'b0, 5'h00);
    cycle(1'b0, 5'h00, 16'h0000, 1'b0, 5'h00);
    cycle(1'b0, 5'h00, 16'h0000, 1'b1, 5'h14);
    cycle(1'b0, 5'h00, 16'h0000, 1'b0, 5'h00);

    unknown = $countones(controls_seen) + $countones(self_test_seen) + $countones(rdata_seen);
    $display("registers_lost = %0d", registers_lost);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule