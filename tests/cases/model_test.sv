`timescale 1ns / 1ps

module model_test;

  localparam realtime WAKE = 7.0;

  logic        wclk = 1'b0;
  logic        rclk = 1'b0;
  logic        wen = 1'b0;
  logic        ren = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep = 1'b0;
  logic [3:0]  waddr = '0;
  logic [3:0]  raddr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;
  logic [15:0] rdata_late;
  real         vdd = 1.2;
  real         energy;
  real         energy_late;
  realtime     clock_edge;
  realtime     access;

  // unequal delays, so a term counted twice or left out moves the sum
  rosmid_model #(
      .T_WCONTROL(0.11), .T_RCONTROL(0.13), .T_DECODE(0.29), .T_BITLINE(0.53),
      .T_OUTPUT(0.37), .T_PRECHARGE(0.41), .T_WRITE(1.07), .T_RELEASE(0.61),
      .STROBE_MARGIN(0.2), .E_READ(1.0), .E_WRITE(1.5), .V_REFERENCE(1.2), .V_CRITICAL(0.25),
      .T_WAKE(WAKE)
  ) dut (
      .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata), .RCLK(rclk), .REN(ren),
      .RADDR(raddr), .RST_N(rst_n), .SLEEP(sleep), .VDD(vdd), .RDATA(rdata), .ENERGY(energy)
  );

  // a strobe that comes before the slowest column
  rosmid_model #(.STROBE_MARGIN(-0.05)) late (
      .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata), .RCLK(rclk), .REN(ren),
      .RADDR(raddr), .RST_N(rst_n), .SLEEP(sleep), .VDD(vdd), .RDATA(rdata_late),
      .ENERGY(energy_late)
  );

  task automatic cycle(input logic write, input logic [3:0] write_word, input logic [15:0] data,
                       input logic read, input logic [3:0] read_word);
    wen = write;
    waddr = write_word;
    wdata = data;
    ren = read;
    raddr = read_word;
    #3;
    wclk = 1'b1;
    rclk = 1'b1;
    clock_edge = $realtime;
    #3;
    wclk = 1'b0;
    rclk = 1'b0;
    wen = 1'b0;
    ren = 1'b0;
  endtask

  always @(rdata)
    if (rclk)
      access = $realtime - clock_edge;

  // SLEEP held for a while, then the next cycle's edge offset ns from the end of the wake
  // time, with the clocks stopped throughout
  task automatic sleep_then(input realtime offset);
    #3 sleep = 1'b1;
    #20 sleep = 1'b0;
    #(WAKE + offset - 3.0);
  endtask

  initial begin
    #2 rst_n = 1'b1;

    // write and read at 1.2 V
    cycle(1, 4'd3, 16'h1234, 0, 4'd0);
    cycle(1, 4'd9, 16'hbeef, 1, 4'd3);
    $display("read_1v2 = %h", rdata);
    $display("late_read = %h", rdata_late);
    cycle(0, 4'd0, 16'h0, 1, 4'd9);
    $display("access_ns = %.3f", access);
    $display("read_back = %h", rdata);

    // hold at 0.90 V with RST_N low and the clocks stopped
    rst_n = 1'b0;
    #5 vdd = 0.90;
    #100 vdd = 1.2;
    #5 rst_n = 1'b1;
    cycle(0, 4'd0, 16'h0, 1, 4'd3);
    $display("after_hold = %h", rdata);

    // hold below the critical supply
    rst_n = 1'b0;
    #5 vdd = 0.20;
    #100 vdd = 1.2;
    #5 rst_n = 1'b1;
    cycle(1, 4'd5, 16'h5a5a, 1, 4'd3);
    $display("after_collapse = %h", rdata);

    // a sag below the access range with RST_N high
    cycle(0, 4'd0, 16'h0, 1, 4'd5);
    $display("before_sag = %h", rdata);
    #5 vdd = 1.0;
    #20 vdd = 1.2;
    cycle(0, 4'd0, 16'h0, 1, 4'd5);
    $display("after_sag = %h", rdata);

    // a read below the access range
    cycle(1, 4'd6, 16'h0f0f, 0, 4'd0);
    vdd = 1.0;
    cycle(0, 4'd0, 16'h0, 1, 4'd6);
    $display("low_read = %h", rdata);
    vdd = 1.2;

    // energy at a higher supply scales with its square
    $display("energy_1v2_pj = %.4f", energy);
    vdd = 1.32;
    cycle(1, 4'd1, 16'h0001, 0, 4'd0);
    $display("energy_1v32_pj = %.4f", energy);
    vdd = 1.2;

    // words kept through a sleep, and RDATA low from SLEEP rising until the next read
    cycle(1, 4'd2, 16'ha5c3, 0, 4'd0);
    cycle(1, 4'd11, 16'h3c5a, 1, 4'd2);
    #3 sleep = 1'b1;
    #0.5 $display("rdata_asleep = %h", rdata);
    #40 sleep = 1'b0;
    #(WAKE + 0.5) $display("rdata_woken = %h", rdata);
    cycle(0, 4'd0, 16'h0, 1, 4'd11);
    $display("kept_word11 = %h", rdata);
    cycle(0, 4'd0, 16'h0, 1, 4'd2);
    $display("kept_word2 = %h", rdata);

    // reads just before and just after the wake time, and the read after the early one
    sleep_then(-0.05);
    cycle(0, 4'd0, 16'h0, 1, 4'd11);
    $display("read_in_wake = %h", rdata);
    cycle(0, 4'd0, 16'h0, 1, 4'd11);
    $display("read_after_early = %h", rdata);
    sleep_then(0.05);
    cycle(0, 4'd0, 16'h0, 1, 4'd11);
    $display("read_after_wake = %h", rdata);

    // writes just before and just after the wake time
    sleep_then(-0.05);
    cycle(1, 4'd2, 16'h1111, 0, 4'd0);
    sleep_then(0.05);
    cycle(1, 4'd11, 16'h2222, 0, 4'd0);
    cycle(0, 4'd0, 16'h0, 1, 4'd2);
    $display("write_in_wake = %h", rdata);
    cycle(0, 4'd0, 16'h0, 1, 4'd11);
    $display("write_after_wake = %h", rdata);

    // a read while SLEEP is high, and one after a wake that SLEEP cut short, which starts
    // the wake time again
    cycle(1, 4'd2, 16'h4444, 0, 4'd0);
    sleep = 1'b1;
    cycle(0, 4'd0, 16'h0, 1, 4'd11);
    $display("read_asleep = %h", rdata);
    #20 sleep = 1'b0;
    fork
      begin
        #(WAKE - 1.0) sleep = 1'b1;
        #0.5 sleep = 1'b0;
      end
      begin
        #(WAKE + 0.05 - 3.0);
        cycle(0, 4'd0, 16'h0, 1, 4'd2);
      end
    join
    $display("read_in_second_wake = %h", rdata);
    #(WAKE);
    cycle(0, 4'd0, 16'h0, 1, 4'd2);
    $display("read_after_second_wake = %h", rdata);
    $finish;
  end

endmodule
