`timescale 1ns / 1ps

module model32_test;

  localparam realtime WAKE = 9.0;

  logic        clock = 1'b0;
  logic        wen = 1'b0;
  logic        ren = 1'b0;
  logic        rst_n = 1'b0;
  logic        bist_en = 1'b0;
  logic        sleep = 1'b0;
  logic [4:0]  waddr = '0;
  logic [4:0]  raddr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;
  logic        done;
  logic        failed;
  real         vdd = 1.2;
  real         energy;
  realtime     clock_edge;
  realtime     access;
  int          edges = 0;
  int          start_edge = -1;
  int          done_edge = -1;

  // unequal delays, so a term counted twice or left out moves the sum
  rosmid32_model #(
      .T_WCONTROL(0.11), .T_RCONTROL(0.13), .T_DECODE(0.29), .T_BITLINE(0.53),
      .T_OUTPUT(0.37), .T_PRECHARGE(0.41), .T_WRITE(1.07), .T_RELEASE(0.61),
      .STROBE_MARGIN(0.2), .E_READ(1.0), .E_WRITE(1.5), .V_REFERENCE(1.2), .V_CRITICAL(0.25),
      .T_SELECT(0.83), .T_OUTMUX(0.07), .T_WAKE(WAKE)
  ) dut (
      .WCLK(clock), .WEN(wen), .WADDR(waddr), .WDATA(wdata), .RCLK(clock), .REN(ren),
      .RADDR(raddr), .RST_N(rst_n), .BIST_EN(bist_en), .SLEEP(sleep), .VDD(vdd), .RDATA(rdata),
      .BIST_DONE(done), .BIST_FAIL(failed), .ENERGY(energy)
  );

  task automatic cycle(input logic write, input logic [4:0] write_word, input logic [15:0] data,
                       input logic read, input logic [4:0] read_word);
    wen = write;
    waddr = write_word;
    wdata = data;
    ren = read;
    raddr = read_word;
    #3;
    clock = 1'b1;
    clock_edge = $realtime;
    #3;
    clock = 1'b0;
    wen = 1'b0;
    ren = 1'b0;
  endtask

  always @(rdata)
    if (clock)
      access = $realtime - clock_edge;

  // SLEEP held for a while, then the next cycle's edge offset ns from the end of the wake
  // time, with the clock stopped throughout
  task automatic sleep_then(input realtime offset);
    #3 sleep = 1'b1;
    #20 sleep = 1'b0;
    #(WAKE + offset - 3.0);
  endtask

  always @(posedge clock) begin
    edges++;
    if (bist_en && start_edge < 0)
      start_edge = edges;
    if (done === 1'b1 && done_edge < 0)
      done_edge = edges - 1;
  end

  initial begin
    real energy_start;

    #2 rst_n = 1'b1;

    // one word in each bank, at the same row
    cycle(1, 5'd3, 16'h1234, 0, 5'd0);
    energy_start = energy;
    cycle(1, 5'd19, 16'hbeef, 0, 5'd0);
    $display("write_energy_pj = %.3f", energy - energy_start);
    cycle(0, 5'd0, 16'h0, 1, 5'd3);
    $display("bank0_word = %h", rdata);
    energy_start = energy;
    cycle(0, 5'd0, 16'h0, 1, 5'd19);
    $display("read_energy_pj = %.3f", energy - energy_start);
    $display("bank1_word = %h", rdata);
    $display("bank_change_ns = %.3f", access);
    cycle(1, 5'd20, 16'h4321, 1, 5'd19);
    cycle(0, 5'd0, 16'h0, 1, 5'd20);
    $display("bank1_again_ns = %.3f", access);
    cycle(0, 5'd0, 16'h0, 1, 5'd3);
    $display("back_to_bank0_ns = %.3f", access);
    $display("back_to_bank0 = %h", rdata);

    // RADDR moves to the other bank just after the edge, which the select must not follow
    wen = 1'b0;
    ren = 1'b1;
    raddr = 5'd19;
    #3 clock = 1'b1;
    clock_edge = $realtime;
    #0.2 raddr = 5'd3;
    ren = 1'b0;
    #0.2 $display("before_return = %h", rdata);
    #2.6 clock = 1'b0;
    $display("address_moved = %h", rdata);
    #3 clock = 1'b1;
    #0.2 $display("next_edge = %h", rdata);
    #2.8 clock = 1'b0;

    // hold at 0.90 V with RST_N low and the clocks stopped
    rst_n = 1'b0;
    #5 vdd = 0.90;
    #100 vdd = 1.2;
    #5 rst_n = 1'b1;
    cycle(0, 5'd0, 16'h0, 1, 5'd3);
    $display("hold_bank0 = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd19);
    $display("hold_bank1 = %h", rdata);

    // hold below the critical supply
    rst_n = 1'b0;
    #5 vdd = 0.20;
    #100 vdd = 1.2;
    #5 rst_n = 1'b1;
    cycle(0, 5'd0, 16'h0, 1, 5'd3);
    $display("collapse_bank0 = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd19);
    $display("collapse_bank1 = %h", rdata);

    // a march on the array that the collapse left unknown
    bist_en = 1'b1;
    repeat (700) cycle(0, 5'd0, 16'h0, 0, 5'd0);
    $display("march_done = %b", done);
    $display("march_fail = %b", failed);
    $display("march_done_cycle = %0d", done_edge - start_edge);
    bist_en = 1'b0;
    cycle(0, 5'd0, 16'h0, 0, 5'd0);
    cycle(0, 5'd0, 16'h0, 0, 5'd0);
    $display("done_after_exit = %b", done);
    cycle(0, 5'd0, 16'h0, 1, 5'd31);
    $display("last_march_word = %h", rdata);

    // A march with word 18 spoiled after up(w0) ends failed, with BIST_EN still high. The
    // self-test's outputs and RDATA are low while asleep, and BIST_EN falls meanwhile.
    bist_en = 1'b1;
    repeat (40) cycle(0, 5'd0, 16'h0, 0, 5'd0);
    dut.bank1.array[2] = 16'hffff;
    repeat (660) cycle(0, 5'd0, 16'h0, 0, 5'd0);
    $display("done_before_sleep = %b", done);
    $display("fail_before_sleep = %b", failed);
    $display("rdata_before_sleep = %h", rdata);
    #3 sleep = 1'b1;
    #1 $display("done_asleep = %b", done);
    $display("fail_asleep = %b", failed);
    $display("rdata_asleep = %h", rdata);
    bist_en = 1'b0;
    #40 sleep = 1'b0;
    #(WAKE + 0.5) $display("rdata_woken = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd31);
    $display("kept_bank1 = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd0);
    $display("kept_bank0 = %h", rdata);

    // reads of bank 1 just before and just after the wake time
    sleep_then(-0.05);
    cycle(0, 5'd0, 16'h0, 1, 5'd31);
    $display("read_in_wake = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd31);
    $display("read_after_early = %h", rdata);
    sleep_then(0.05);
    cycle(0, 5'd0, 16'h0, 1, 5'd31);
    $display("read_after_wake = %h", rdata);

    // writes to bank 1 just before and just after the wake time, and bank 0's word of the
    // same row
    sleep_then(-0.05);
    cycle(1, 5'd20, 16'h1111, 0, 5'd0);
    sleep_then(0.05);
    cycle(1, 5'd21, 16'h2222, 0, 5'd0);
    cycle(0, 5'd0, 16'h0, 1, 5'd20);
    $display("write_in_wake = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd21);
    $display("write_after_wake = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd4);
    $display("same_row_bank0 = %h", rdata);

    // BIST_EN high at an edge in the wake time loses both banks
    sleep_then(-0.05);
    bist_en = 1'b1;
    cycle(0, 5'd0, 16'h0, 0, 5'd0);
    bist_en = 1'b0;
    cycle(0, 5'd0, 16'h0, 0, 5'd0);
    cycle(0, 5'd0, 16'h0, 1, 5'd0);
    $display("self_test_in_wake_bank0 = %h", rdata);
    cycle(0, 5'd0, 16'h0, 1, 5'd31);
    $display("self_test_in_wake_bank1 = %h", rdata);
    $finish;
  end

endmodule
