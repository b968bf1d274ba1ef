  // The bench defines WORDS, ADDRESS_BITS, TIME_LIMIT and the macro ENERGY_CORE ahead
  // of the include, and names its model instance dut.

  localparam realtime PERIOD        = 6.0;
  localparam realtime HALF          = PERIOD / 2.0;
  localparam int      RANDOM_CYCLES = 400;
  localparam int      FULL_CYCLES   = 200;
  localparam int      SPLIT_WRITES  = 160;
  localparam realtime SPLIT_WPERIOD = 7.3;
  localparam int      SPLIT_READS   = 190;
  localparam realtime SPLIT_RPERIOD = 6.1;
  localparam realtime WRITE_WINDOW  = 3.5;
  localparam realtime RESET_RELEASE = 4.5;
  localparam realtime SLEEP_HOLD    = 40.0;
  localparam int      PRINTED       = 40;

  typedef logic [ADDRESS_BITS-1:0] address_t;

  // pins
  logic        WEN = 1'b0;
  address_t    WADDR = '0;
  logic [15:0] WDATA = '0;
  logic        REN = 1'b0;
  address_t    RADDR = '0;
  logic        RST_N = 1'b0;
  logic        SLEEP = 1'b0;
  real         vdd = 1.2;
  logic [15:0] RDATA;
  real         energy;

  // one clock for both ports, or one each
  logic clock = 1'b0;
  logic wclk_alone = 1'b0;
  logic rclk_alone = 1'b0;
  logic split = 1'b0;
  wire  WCLK = split ? wclk_alone : clock;
  wire  RCLK = split ? rclk_alone : clock;

  // reference array and the value RDATA must hold
  logic [15:0] reference [WORDS];
  logic        known [WORDS];
  logic [15:0] held = '0;
  logic        held_known = 1'b0;
  logic        unchecked = 1'b0;
  int          held_word = -1;
  realtime     held_edge = 0.0;
  int          write_word = -1;
  realtime     write_edge = -1.0e9;
  int          read_word = -1;

  string       phase = "start";
  int          failures = 0;
  int          reads_checked = 0;
  int          writes = 0;
  int          reads = 0;
  real         last_energy = 0.0;
  integer      seed = 1957;
  integer      write_seed = 2203;
  integer      read_seed = 3011;

  task automatic fail(input int word, input string what);
    failures++;
    if (failures <= PRINTED && word >= 0)
      $display("FAIL %0.3f ns, %s, word %0d: %s", $realtime, phase, word, what);
    else if (failures <= PRINTED)
      $display("FAIL %0.3f ns, %s: %s", $realtime, phase, what);
    else if (failures == PRINTED + 1)
      $display("further failures are counted, not printed");
  endtask

  // checker
  always @(posedge WCLK)
    if (RST_N === 1'b1 && WEN === 1'b1) begin
      reference[WADDR] = WDATA;
      known[WADDR]     = 1'b1;
      write_word       = WADDR;
      write_edge       = $realtime;
      writes++;
    end

  // A word that reads back wrong is set unknown, so that one lost word fails once
  // and is written again by the next restore.
  always @(posedge RCLK) begin
    if (held_known) begin
      if (RDATA !== held) begin
        if ($isunknown(RDATA))
          fail(held_word, $sformatf("RDATA %b, expected %h, read at %0.3f ns", RDATA, held, held_edge));
        else
          fail(held_word, $sformatf("RDATA %h, expected %h, bits %h wrong, read at %0.3f ns",
                                    RDATA, held, RDATA ^ held, held_edge));
        held_known = 1'b0;
        if (held_word >= 0)
          known[held_word] = 1'b0;
      end
      if (unchecked)
        reads_checked++;
    end
    unchecked = 1'b0;
    if (RST_N === 1'b1 && REN === 1'b1) begin
      held       = reference[RADDR];
      held_known = known[RADDR];
      held_word  = RADDR;
      held_edge  = $realtime;
      unchecked  = 1'b1;
      read_word  = RADDR;
      reads++;
    end
  end

  // a reset or a sleep inside a write leaves that word undefined, and RDATA reads 0 until
  // the next read
  always @(negedge RST_N or posedge SLEEP) begin
    if (write_word >= 0 && $realtime - write_edge < WRITE_WINDOW)
      known[write_word] = 1'b0;
    held       = '0;
    held_known = 1'b1;
    held_word  = -1;
    unchecked  = 1'b0;
  end

  always @(posedge WCLK or posedge RCLK) begin
    if (energy < last_energy)
      fail(-1, $sformatf("ENERGY fell from %0.3f to %0.3f pJ", last_energy, energy));
    last_energy = energy;
  end

  // stimulus
  function automatic address_t random_word(input int first, input int second);
    address_t word;
    do
      word = $random(seed);
    while (word == first || word == second);
    return word;
  endfunction

  function automatic logic [15:0] random_data();
    return $random(seed);
  endfunction

  // one period of the shared clock, from a falling edge
  task automatic cycle(input logic write, input address_t waddr, input logic [15:0] wdata,
                       input logic read, input address_t raddr);
    WEN   = write;
    WADDR = waddr;
    WDATA = wdata;
    REN   = read;
    RADDR = raddr;
    #(HALF) clock = 1'b1;
    #(HALF) clock = 1'b0;
  endtask

  // disabled ports still get random addresses and data
  task automatic idle();
    cycle(1'b0, random_word(-1, -1), random_data(), 1'b0, random_word(-1, -1));
  endtask

  task automatic write_only(input address_t waddr, input logic [15:0] wdata);
    cycle(1'b1, waddr, wdata, 1'b0, random_word(-1, -1));
  endtask

  task automatic read_only(input address_t raddr);
    cycle(1'b0, random_word(-1, -1), random_data(), 1'b1, raddr);
  endtask

  task automatic read_all();
    for (int word = 0; word < WORDS; word++)
      read_only(word);
  endtask

  task automatic restore();
    for (int word = 0; word < WORDS; word++)
      if (!known[word])
        write_only(word, random_data());
  endtask

  // energy over a phase against the model's own figure per access at its reference supply
  real energy_start;
  int  reads_start;
  int  writes_start;

  task automatic energy_begin();
    energy_start = energy;
    reads_start  = reads;
    writes_start = writes;
  endtask

  task automatic energy_end();
    real expected;
    if (reads == reads_start || writes == writes_start) begin
      fail(-1, "a phase without reads or writes");
      return;
    end
    expected = (reads - reads_start) * `ENERGY_CORE.E_READ + (writes - writes_start) * `ENERGY_CORE.E_WRITE;
    $display("%s: %0d reads and %0d writes, %0.3f pJ", phase, reads - reads_start,
             writes - writes_start, energy - energy_start);
    if (vdd != `ENERGY_CORE.V_REFERENCE || energy - energy_start - expected > 1.0e-6
        || expected - (energy - energy_start) > 1.0e-6)
      fail(-1, $sformatf("%0.3f pJ, expected %0.3f pJ", energy - energy_start, expected));
  endtask

  // RST_N falls offset ns after the rising edge and rises RESET_RELEASE ns after it,
  // inside the idle cycle that follows, so that the release meets no clock edge.
  task automatic reset_inside(input logic write, input address_t waddr, input logic [15:0] wdata,
                              input logic read, input address_t raddr, input realtime offset);
    fork
      begin
        #(HALF + offset) RST_N = 1'b0;
        #(RESET_RELEASE - offset);
        if (RDATA !== '0)
          fail(-1, $sformatf("RDATA %h at the end of a reset %0.2f ns into the cycle", RDATA, offset));
        RST_N = 1'b1;
      end
    join_none
    cycle(write, waddr, wdata, read, raddr);
    idle();
    read_all();
    restore();
  endtask

  // Both clocks stop one period after the last edge and restart the wake time after SLEEP
  // falls. The array keeps its words through the sleep, and RDATA is 0 until the next read.
  task automatic sleep_and_wake();
    phase = "sleep";
    #(PERIOD) SLEEP = 1'b1;
    #(SLEEP_HOLD);
    if (RDATA !== '0)
      fail(-1, $sformatf("RDATA %h while asleep", RDATA));
    SLEEP = 1'b0;
    #(dut.T_WAKE);
    if (RDATA !== '0)
      fail(-1, $sformatf("RDATA %h after the wake time", RDATA));
    phase = "read-back after sleep";
    read_all();
    restore();
    idle();
  endtask

  // Each port avoids the word on the other's pins and the other's last access, so
  // that no read and write of one word overlap.
  task automatic write_port();
    repeat (SPLIT_WRITES) begin
      WEN   = ($random(write_seed) & 3) != 0;
      WADDR = random_word(RADDR, read_word);
      WDATA = $random(write_seed);
      #(SPLIT_WPERIOD / 2.0) wclk_alone = 1'b1;
      #(SPLIT_WPERIOD / 2.0) wclk_alone = 1'b0;
    end
    WEN = 1'b0;
  endtask

  task automatic read_port();
    repeat (SPLIT_READS) begin
      REN   = ($random(read_seed) & 3) != 0;
      RADDR = random_word(WADDR, write_word);
      #(SPLIT_RPERIOD / 2.0) rclk_alone = 1'b1;
      #(SPLIT_RPERIOD / 2.0) rclk_alone = 1'b0;
    end
    REN = 1'b0;
    #(SPLIT_RPERIOD / 2.0) rclk_alone = 1'b1;
    #(SPLIT_RPERIOD / 2.0) rclk_alone = 1'b0;
  endtask

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "the bench did not finish within %0.1f ns", TIME_LIMIT);
  end

  // fill every word and read it back
  task automatic fill();
    foreach (known[word])
      known[word] = 1'b0;
    phase = "fill";
    repeat (2) idle();
    RST_N = 1'b1;
    repeat (2) idle();
    for (int word = 0; word < WORDS; word++)
      write_only(word, random_data());
    read_all();
    idle();
  endtask

  // random reads and writes, never of one word in a cycle
  task automatic random_accesses();
    address_t waddr;
    address_t raddr;
    logic     write;
    logic     read;
    int       previous;

    phase = "random";
    energy_begin();
    previous = -1;
    repeat (RANDOM_CYCLES) begin
      write = $random(seed) & 1;
      read  = $random(seed) & 1;
      waddr = random_word(-1, -1);
      if (previous >= 0 && previous != waddr && ($random(seed) & 3) == 0)
        raddr = previous;
      else
        raddr = random_word(waddr, -1);
      cycle(write, waddr, random_data(), read, raddr);
      previous = write ? waddr : -1;
    end
    idle();
    energy_end();
  endtask

  // a read and a write in every cycle
  task automatic reads_and_writes();
    address_t waddr;
    address_t raddr;
    int       previous;

    phase = "read and write";
    energy_begin();
    previous = -1;
    repeat (FULL_CYCLES) begin
      waddr = random_word(-1, -1);
      if (previous >= 0 && previous != waddr && ($random(seed) & 1))
        raddr = previous;
      else
        raddr = random_word(waddr, -1);
      cycle(1'b1, waddr, random_data(), 1'b1, raddr);
      previous = waddr;
    end
    idle();
    energy_end();
  endtask

  // each word written, then read in the next cycle, then consecutive reads
  task automatic back_to_back();
    phase = "back to back";
    for (int word = 0; word < WORDS; word++) begin
      write_only(word, random_data());
      cycle(1'b1, (word + 5) % WORDS, random_data(), 1'b1, word);
    end
    for (int word = 0; word < WORDS; word++)
      read_only(WORDS - 1 - word);
    idle();
  endtask

  // each port on its own clock
  task automatic asynchronous();
    phase = "asynchronous";
    energy_begin();
    split = 1'b1;
    fork
      write_port();
      read_port();
    join
    split = 1'b0;
    idle();
    energy_end();
  endtask

  task automatic read_back_and_finish(input int least_checked);
    phase = "final read-back";
    read_all();
    idle();

    if (reads_checked < least_checked)
      fail(-1, $sformatf("only %0d reads were checked", reads_checked));
    $display("writes = %0d, reads = %0d, reads checked = %0d, energy = %0.3f pJ",
             writes, reads, reads_checked, energy);
    $display("failures = %0d", failures);
    $finish;
  endtask

`undef ENERGY_CORE
