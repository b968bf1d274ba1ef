`timescale 1ns / 1ps

// rosmid32_model on the cycles of the model bench's transistor read path, writing RDATA in the
// layout of an ngspice wrdata file so that the same readout judges both
module model_read32;

  logic        wclk = 1'b0;
  logic        rclk = 1'b0;
  logic        wen = 1'b0;
  logic        ren = 1'b0;
  logic        rst_n = 1'b0;
  logic        bist_en = 1'b0;
  logic        sleep = 1'b0;
  logic [4:0]  waddr = '0;
  logic [4:0]  raddr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;
  logic        bist_done, bist_fail;
  real         vdd = 0.0;
  real         energy;
  integer      waves;

  rosmid32_model #(
`include "parameters.svh"
  ) dut (
      .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata),
      .RCLK(rclk), .REN(ren), .RADDR(raddr), .RST_N(rst_n), .BIST_EN(bist_en), .SLEEP(sleep),
      .VDD(vdd), .RDATA(rdata), .BIST_DONE(bist_done), .BIST_FAIL(bist_fail), .ENERGY(energy)
  );

`include "model_waves.svh"

`include "stimulus.svh"

endmodule
