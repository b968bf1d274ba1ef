`timescale 1ns / 1ps

module ctrl32_bench;

  localparam int      WORDS         = 32;
  localparam int      ADDRESS_BITS  = 5;
  localparam int      BANK_WORDS    = 16;
  localparam int      BANK_CYCLES   = 120;
  localparam realtime TIME_LIMIT    = 30000.0;

  // timing, pins, checker and phases, with the energy figures of bank 0
  `define ENERGY_CORE dut.bank0
  `include "ctrl_cycles.svh"

  logic        BIST_DONE;
  logic        BIST_FAIL;

  rosmid32_model dut (
      .WCLK, .WEN, .WADDR, .WDATA, .RCLK, .REN, .RADDR, .RST_N, .BIST_EN(1'b0),
      .SLEEP, .VDD(vdd), .RDATA, .BIST_DONE, .BIST_FAIL, .ENERGY(energy)
  );

  // RDATA changes once per read, also when the read changes bank, and never without one
  int      rdata_changes = 0;
  realtime rdata_change = -1.0;
  logic    read_open = 1'b0;
  logic    reset_seen = 1'b1;

  always @(RDATA)
    if ($realtime != rdata_change) begin
      rdata_changes++;
      rdata_change = $realtime;
    end

  always @(negedge RST_N or posedge SLEEP)
    reset_seen = 1'b1;

  always @(posedge RCLK) begin
    if (RST_N !== 1'b1)
      reset_seen = 1'b1;
    if (!reset_seen && rdata_changes > read_open)
      fail(held_word, $sformatf("RDATA changed %0d times after the read clock edge at %0.3f ns",
                                rdata_changes, $realtime - (split ? SPLIT_RPERIOD : PERIOD)));
    rdata_changes = 0;
    reset_seen    = RST_N !== 1'b1;
    read_open     = RST_N === 1'b1 && REN === 1'b1;
  end

  // a random word of one bank
  function automatic address_t bank_word(input int bank, input int first, input int second);
    address_t word;
    do
      word = {bank[0], 4'($random(seed))};
    while (word == first || word == second);
    return word;
  endfunction

  initial begin
    address_t waddr;
    address_t raddr;
    int       previous;
    realtime  offsets [8];

    fill();
    random_accesses();
    reads_and_writes();
    back_to_back();

    // reads that change bank in both directions, with a write in either bank
    phase = "bank change";
    energy_begin();
    previous = 0;
    repeat (BANK_CYCLES) begin
      if (($random(seed) & 3) != 0)
        previous = 1 - previous;
      raddr = bank_word(previous, -1, -1);
      waddr = random_word(raddr, -1);
      cycle($random(seed) & 1, waddr, random_data(), 1'b1, raddr);
    end
    idle();
    energy_end();

    // a sleep with a word of bank 1 on RDATA
    read_only(bank_word(1, -1, -1));
    sleep_and_wake();

    // Writes stay off the first word of their bank, so that a write address cleared to
    // 0 while the wordline is open loses that word as well as the one being written.
    offsets = '{0.2, 0.5, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8};
    for (int bank = 0; bank < 2; bank++)
      foreach (offsets[index]) begin
        phase = $sformatf("reset %0.1f ns into a write to bank %0d", offsets[index], bank);
        waddr = bank_word(bank, bank * BANK_WORDS, -1);
        read_only(random_word(waddr, -1));
        reset_inside(1'b1, waddr, random_data(), 1'b0, random_word(-1, -1), offsets[index]);
      end

    // the read before each reset is from the other bank, so the select changes too
    offsets = '{0.2, 0.5, 0.8, 1.1, 1.3, 1.7, 2.2, 2.8};
    for (int bank = 0; bank < 2; bank++)
      foreach (offsets[index]) begin
        phase = $sformatf("reset %0.1f ns into a read of bank %0d", offsets[index], bank);
        raddr = bank_word(bank, -1, -1);
        read_only(bank_word(1 - bank, -1, -1));
        reset_inside(1'b0, random_word(-1, -1), random_data(), 1'b1, raddr, offsets[index]);
      end

    for (int bank = 0; bank < 2; bank++)
      foreach (offsets[index]) begin
        phase = $sformatf("reset %0.1f ns into a write to bank %0d and a read", offsets[index], bank);
        waddr = bank_word(bank, bank * BANK_WORDS, -1);
        raddr = random_word(waddr, -1);
        read_only(random_word(raddr, waddr));
        reset_inside(1'b1, waddr, random_data(), 1'b1, raddr, offsets[index]);
      end

    asynchronous();
    read_back_and_finish(RANDOM_CYCLES / 4 + FULL_CYCLES + BANK_CYCLES + 4 * WORDS);
  end

endmodule
