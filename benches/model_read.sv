`timescale 1ns / 1ps

module model_read;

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
  real         vdd = 0.0;
  real         energy;
  integer      waves;

  rosmid_model #(
`include "parameters.svh"
  ) dut (
      .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata),
      .RCLK(rclk), .REN(ren), .RADDR(raddr), .RST_N(rst_n),
      .SLEEP(sleep), .VDD(vdd), .RDATA(rdata), .ENERGY(energy)
  );

`include "model_waves.svh"

`include "stimulus.svh"

endmodule
