`timescale 1ns / 1ps

module ctrl_bench;

  localparam int      WORDS         = 16;
  localparam int      ADDRESS_BITS  = 4;
  localparam realtime TIME_LIMIT    = 20000.0;

  // pins, checker and cycle tasks, with the energy figures of the core
  `define ENERGY_CORE dut.core
  `include "ctrl_cycles.svh"

  rosmid_model dut (
      .WCLK, .WEN, .WADDR, .WDATA, .RCLK, .REN, .RADDR, .RST_N, .SLEEP,
      .VDD(vdd), .RDATA, .ENERGY(energy)
  );

  initial begin
    address_t waddr;
    address_t raddr;
    realtime  offsets [8];

    fill();
    random_accesses();
    reads_and_writes();
    back_to_back();
    sleep_and_wake();

    // Writes stay off word 0, so that a write address cleared to 0 while the wordline
    // is open loses word 0 as well as the word being written.
    offsets = '{0.2, 0.5, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8};
    foreach (offsets[index]) begin
      phase = $sformatf("reset %0.1f ns into a write", offsets[index]);
      waddr = random_word(0, -1);
      read_only(random_word(waddr, -1));
      reset_inside(1'b1, waddr, random_data(), 1'b0, random_word(-1, -1), offsets[index]);
    end

    offsets = '{0.2, 0.5, 0.8, 1.1, 1.3, 1.7, 2.2, 2.8};
    foreach (offsets[index]) begin
      phase = $sformatf("reset %0.1f ns into a read", offsets[index]);
      raddr = random_word(-1, -1);
      read_only(random_word(raddr, -1));
      reset_inside(1'b0, random_word(-1, -1), random_data(), 1'b1, raddr, offsets[index]);
    end

    foreach (offsets[index]) begin
      phase = $sformatf("reset %0.1f ns into a write and a read", offsets[index]);
      waddr = random_word(0, -1);
      raddr = random_word(waddr, -1);
      read_only(random_word(raddr, waddr));
      reset_inside(1'b1, waddr, random_data(), 1'b1, raddr, offsets[index]);
    end

    asynchronous();
    read_back_and_finish(RANDOM_CYCLES / 4 + FULL_CYCLES + 4 * WORDS);
  end

endmodule
