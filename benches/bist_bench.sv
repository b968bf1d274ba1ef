`timescale 1ns / 1ps

module bist_bench;

  localparam int      WORDS       = 32;
  localparam realtime PERIOD      = 5.0;
  localparam realtime HALF        = PERIOD / 2.0;
  localparam realtime SAMPLE      = 0.05;
  localparam int      ACCESSES    = 640;
  localparam int      DONE_AFTER  = ACCESSES + 1;
  localparam int      CUT_AFTER   = 102;
  localparam int      RECORDED    = 4096;
  localparam int      FAULTS      = 58;
  localparam int      PRINTED     = 40;
  localparam int      EDGE_LIMIT  = 60000;
  localparam realtime SLEEP_HOLD  = 40.0;

  // pins
  logic        WEN = 1'b0;
  logic [4:0]  WADDR = '0;
  logic [15:0] WDATA = '0;
  logic        REN = 1'b0;
  logic [4:0]  RADDR = '0;
  logic        RST_N = 1'b0;
  logic        BIST_EN = 1'b0;
  logic        SLEEP = 1'b0;
  real         vdd = 1.2;
  logic [15:0] RDATA;
  logic        BIST_DONE;
  logic        BIST_FAIL;
  real         energy;

  logic clock = 1'b0;
  logic running = 1'b1;
  wire  WCLK = clock;
  wire  RCLK = clock;

  rosmid32_model dut (
      .WCLK, .WEN, .WADDR, .WDATA, .RCLK, .REN, .RADDR, .RST_N, .BIST_EN,
      .SLEEP, .VDD(vdd), .RDATA, .BIST_DONE, .BIST_FAIL, .ENERGY(energy)
  );

  int    failures = 0;
  string phase = "start";

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL %0.3f ns, %s: %s", $realtime, phase, what);
    else if (failures == PRINTED + 1)
      $display("further failures are counted, not printed");
  endtask

  // expected march, written out from the element list
  logic        march_write [ACCESSES];
  int          march_word  [ACCESSES];
  logic [15:0] march_data  [ACCESSES];

  function automatic logic [15:0] background(input bit checkerboard, input int word, input bit value);
    logic [15:0] pattern;
    pattern = checkerboard ? (word % 2 == 0 ? 16'h5555 : 16'haaaa) : 16'h0000;
    return value ? ~pattern : pattern;
  endfunction

  task automatic build_march();
    // per element: direction, operations, then each operation as write flag and value
    bit down       [6] = '{0, 0, 0, 1, 1, 1};
    int operations [6] = '{1, 2, 2, 2, 2, 1};
    bit first_write  [6] = '{1, 0, 0, 0, 0, 0};
    bit first_value  [6] = '{0, 0, 1, 0, 1, 0};
    bit second_value [6] = '{0, 1, 0, 1, 0, 0};
    int count = 0;
    for (int checkerboard = 0; checkerboard < 2; checkerboard++)
      for (int element = 0; element < 6; element++)
        for (int step = 0; step < WORDS; step++) begin
          int word = down[element] ? WORDS - 1 - step : step;
          march_write[count] = first_write[element];
          march_word[count]  = word;
          march_data[count]  = background(checkerboard, word, first_value[element]);
          count++;
          if (operations[element] == 2) begin
            march_write[count] = 1'b1;
            march_word[count]  = word;
            march_data[count]  = background(checkerboard, word, second_value[element]);
            count++;
          end
        end
    if (count != ACCESSES)
      $fatal(1, "the march list holds %0d accesses, not %0d", count, ACCESSES);
  endtask

  // Accesses as the controller registered them, seen just after each edge, with the
  // self-test's outputs and RDATA as they stood at the edge.
  int          edges = 0;
  logic        recording = 1'b1;
  int          write_count [RECORDED];
  int          write_word  [RECORDED];
  logic [15:0] write_data  [RECORDED];
  int          read_count  [RECORDED];
  int          read_word   [RECORDED];
  logic        enable_seen [RECORDED];
  logic        bist_write  [RECORDED];
  logic        bist_read   [RECORDED];
  logic        done_seen   [RECORDED];
  logic        fail_seen   [RECORDED];
  logic [15:0] rdata_seen  [RECORDED];
  realtime     wclk_edge = -1.0;
  realtime     rclk_edge = -1.0;

  always @(posedge WCLK)
    wclk_edge = $realtime;

  always @(posedge RCLK)
    rclk_edge = $realtime;

  always @(posedge clock) begin
    int          edge_index;
    logic        enable;
    logic [15:0] rdata;
    edges++;
    edge_index = edges;
    enable = BIST_EN;
    rdata = RDATA;
    #(SAMPLE);
    if (wclk_edge != rclk_edge)
      fail($sformatf("WCLK edge at %0.3f ns and RCLK edge at %0.3f ns", wclk_edge, rclk_edge));
    if (recording && edge_index < RECORDED) begin
      write_count[edge_index] = dut.pulse0.WPULSE + dut.pulse1.WPULSE;
      write_word[edge_index]  = {dut.pulse1.WPULSE, dut.ctrl.WA};
      write_data[edge_index]  = dut.ctrl.WD;
      read_count[edge_index]  = dut.pulse0.RPULSE + dut.pulse1.RPULSE;
      read_word[edge_index]   = {dut.pulse1.RPULSE, dut.ctrl.RA};
      enable_seen[edge_index] = enable;
      bist_write[edge_index]  = dut.bist.BIST_WEN;
      bist_read[edge_index]   = dut.bist.BIST_REN;
      done_seen[edge_index]   = BIST_DONE;
      fail_seen[edge_index]   = BIST_FAIL;
      rdata_seen[edge_index]  = rdata;
    end
  end

  // one access expected at an edge, or none
  task automatic expect_access(input int edge_index, input logic write, input int wword,
                               input logic [15:0] wdata, input logic read, input int rword,
                               input string what);
    if (write_count[edge_index] != write) begin
      fail($sformatf("edge %0d (%s): %0d writes, expected %0d", edge_index, what,
                     write_count[edge_index], write));
      return;
    end
    if (read_count[edge_index] != read) begin
      fail($sformatf("edge %0d (%s): %0d reads, expected %0d", edge_index, what,
                     read_count[edge_index], read));
      return;
    end
    if (write && (write_word[edge_index] != wword || write_data[edge_index] !== wdata))
      fail($sformatf("edge %0d (%s): write of %h to word %0d, expected %h to word %0d", edge_index,
                     what, write_data[edge_index], write_word[edge_index], wdata, wword));
    if (read && read_word[edge_index] != rword)
      fail($sformatf("edge %0d (%s): read of word %0d, expected word %0d", edge_index, what,
                     read_word[edge_index], rword));
  endtask

  // pin accesses, which the controller must ignore while the self-test holds the ports
  localparam int          PIN_WRITE_WORD = 7;
  localparam logic [15:0] PIN_WRITE_DATA = 16'h1357;
  localparam int          PIN_READ_WORD  = 20;

  task automatic pins_active();
    WEN   = 1'b1;
    WADDR = PIN_WRITE_WORD;
    WDATA = PIN_WRITE_DATA;
    REN   = 1'b1;
    RADDR = PIN_READ_WORD;
  endtask

  task automatic pins_idle();
    WEN = 1'b0;
    REN = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clock);
  endtask

  // Checks one recorded march from the edge that sampled BIST_EN high to the edge after
  // the one that sampled it low. The pins hold pins_active() from before the start edge
  // to the edge after the stop edge.
  task automatic check_march(input int start, input int stop, input int from, input int last);
    int issued = stop - start;
    if (issued > ACCESSES)
      issued = ACCESSES;
    expect_access(start, 1'b1, PIN_WRITE_WORD, PIN_WRITE_DATA, 1'b1, PIN_READ_WORD, "pins before the march");
    for (int index = 0; index < issued; index++)
      expect_access(start + 1 + index, march_write[index], march_word[index], march_data[index],
                    !march_write[index], march_word[index], $sformatf("march access %0d", index));
    for (int edge_index = start + 1 + issued; edge_index <= stop; edge_index++)
      expect_access(edge_index, 1'b0, 0, '0, 1'b0, 0, "after the last access of the march");
    expect_access(stop + 1, 1'b1, PIN_WRITE_WORD, PIN_WRITE_DATA, 1'b1, PIN_READ_WORD,
                  "pins after BIST_EN fell");

    // reads against the expected word, at the edge after the controller took them
    for (int index = 0; index < issued; index++)
      if (!march_write[index] && rdata_seen[start + 2 + index] !== march_data[index])
        fail($sformatf("march read %0d of word %0d: RDATA %h, expected %h", index, march_word[index],
                       rdata_seen[start + 2 + index], march_data[index]));

    // self-test outputs, idle outside the march
    for (int edge_index = from; edge_index <= last; edge_index++) begin
      int   index = edge_index - start;
      logic write = 1'b0;
      logic read  = 1'b0;
      logic done;
      if (index >= 0 && index < issued && edge_index < stop) begin
        write = march_write[index];
        read  = !march_write[index];
      end
      if (bist_write[edge_index] !== write || bist_read[edge_index] !== read)
        fail($sformatf("edge %0d: BIST_WEN %b and BIST_REN %b, expected %b and %b", edge_index,
                       bist_write[edge_index], bist_read[edge_index], write, read));
      done = index >= DONE_AFTER && edge_index < stop;
      if (done_seen[edge_index] !== done)
        fail($sformatf("edge %0d, %0d after the start: BIST_DONE %b, expected %b", edge_index, index,
                       done_seen[edge_index], done));
      if (fail_seen[edge_index] !== 1'b0)
        fail($sformatf("edge %0d: BIST_FAIL %b on a clean array", edge_index, fail_seen[edge_index]));
    end

    // port rules on every recorded edge
    for (int edge_index = from; edge_index <= last; edge_index++) begin
      if (write_count[edge_index] > 1)
        fail($sformatf("edge %0d: write pulses in both banks", edge_index));
      if (read_count[edge_index] > 1)
        fail($sformatf("edge %0d: read pulses in both banks", edge_index));
      if (write_count[edge_index] == 1 && read_count[edge_index] == 1
          && write_word[edge_index] == read_word[edge_index])
        fail($sformatf("edge %0d: read and write of word %0d", edge_index, write_word[edge_index]));
      if (edge_index > start && edge_index <= stop && write_count[edge_index] == 1
          && read_count[edge_index] == 1 && (write_word[edge_index] - read_word[edge_index] == 1
          || read_word[edge_index] - write_word[edge_index] == 1))
        fail($sformatf("edge %0d: march read of word %0d beside a write of word %0d", edge_index,
                       read_word[edge_index], write_word[edge_index]));
    end
  endtask

  // edge at which BIST_EN was first seen high or low from a given edge on
  function automatic int edge_of(input int from, input logic level);
    for (int edge_index = from; edge_index < RECORDED && edge_index <= edges; edge_index++)
      if (enable_seen[edge_index] === level)
        return edge_index;
    return -1;
  endfunction

  function automatic int edge_of_done(input int from);
    for (int edge_index = from; edge_index < RECORDED && edge_index <= edges; edge_index++)
      if (done_seen[edge_index] === 1'b1)
        return edge_index;
    return -1;
  endfunction

  // array faults, applied by the bench in the model's array after each write
  typedef enum int {STUCK_AT, TRANSITION, INVERSION, IDEMPOTENT, ALIAS, NO_WORD} fault_kind;

  localparam int CLASSES = 10;
  string class_names [CLASSES] = '{"stuck_at_0", "stuck_at_1", "transition_rising",
      "transition_falling", "inversion_upward", "inversion_downward", "idempotent_upward",
      "idempotent_downward", "aliased_address", "open_address"};

  // one fault: its kind, the victim word and bit, the aggressor or second address, the
  // trigger (the aggressor's new value) and the value it leaves or forces
  fault_kind fault;
  int        fault_word;
  int        fault_bit;
  int        fault_other;
  logic      fault_trigger;
  logic      fault_value;
  logic      fault_active = 1'b0;
  logic [15:0] shadow [WORDS];

  function automatic logic [15:0] stored(input int word);
    return word < 16 ? dut.bank0.array[word] : dut.bank1.array[word - 16];
  endfunction

  task automatic store(input int word, input logic [15:0] value);
    if (word < 16)
      dut.bank0.array[word] = value;
    else
      dut.bank1.array[word - 16] = value;
  endtask

  task automatic take_shadow();
    for (int word = 0; word < WORDS; word++)
      shadow[word] = stored(word);
  endtask

  task automatic written(input int word);
    logic [15:0] previous = shadow[word];
    logic [15:0] present = stored(word);
    logic [15:0] victim;
    case (fault)
      STUCK_AT:
        if (word == fault_word) begin
          present[fault_bit] = fault_value;
          store(word, present);
        end
      TRANSITION:
        if (word == fault_word && previous[fault_bit] === fault_value && present[fault_bit] === ~fault_value) begin
          present[fault_bit] = fault_value;
          store(word, present);
        end
      INVERSION, IDEMPOTENT:
        if (word == fault_other && previous[fault_bit] === ~fault_trigger && present[fault_bit] === fault_trigger) begin
          victim = stored(fault_word);
          victim[fault_bit] = fault == INVERSION ? ~victim[fault_bit] : fault_value;
          store(fault_word, victim);
        end
      // fault_other opens fault_word's row instead of its own
      ALIAS:
        if (word == fault_other || word == fault_word) begin
          store(fault_word, present);
          store(fault_other, present);
        end
      // no row opens, so the read bitlines stay precharged and read 0
      NO_WORD:
        if (word == fault_word)
          store(word, '0);
    endcase
    take_shadow();
  endtask

  always @(posedge dut.bank0.WDONE) begin
    #(0.002);
    if (fault_active)
      written(dut.bank0.write_word);
  end

  always @(posedge dut.bank1.WDONE) begin
    #(0.002);
    if (fault_active)
      written(16 + dut.bank1.write_word);
  end

  // Deterministic fault list. Couplings stay inside a bank, because words 15 and 16 are
  // not neighbours on silicon.
  int        list_class   [FAULTS];
  fault_kind list_kind    [FAULTS];
  int        list_word    [FAULTS];
  int        list_bit     [FAULTS];
  int        list_other   [FAULTS];
  logic      list_trigger [FAULTS];
  logic      list_value   [FAULTS];
  int        listed = 0;

  task automatic add(input int class_index, input fault_kind kind, input int word, input int bit_index,
                     input int other, input logic trigger, input logic value);
    list_class[listed]   = class_index;
    list_kind[listed]    = kind;
    list_word[listed]    = word;
    list_bit[listed]     = bit_index;
    list_other[listed]   = other;
    list_trigger[listed] = trigger;
    list_value[listed]   = value;
    listed++;
  endtask

  task automatic build_faults();
    int stuck_words [6] = '{0, 9, 15, 16, 22, 31};
    int lower_words [4] = '{0, 6, 20, 30};
    int alias_addresses [6] = '{5, 4, 3, 17, 2, 31};
    int alias_words [6] = '{4, 5, 12, 30, 18, 0};
    int open_words [4] = '{0, 13, 16, 31};
    for (int index = 0; index < 6; index++) begin
      add(0, STUCK_AT, stuck_words[index], (index * 5) % 16, -1, 1'b0, 1'b0);
      add(1, STUCK_AT, stuck_words[5 - index], (index * 7 + 3) % 16, -1, 1'b0, 1'b1);
      add(2, TRANSITION, stuck_words[index], (index * 3 + 1) % 16, -1, 1'b0, 1'b0);
      add(3, TRANSITION, stuck_words[5 - index], (index * 11 + 2) % 16, -1, 1'b0, 1'b1);
    end
    // every trigger in each direction, and both forced values of the idempotent faults
    for (int index = 0; index < 4; index++) begin
      int   lower   = lower_words[index];
      int   upper   = lower_words[index] + 1;
      logic trigger = index % 2;
      add(4, INVERSION, upper, 15 - index, lower, trigger, 1'b0);
      add(5, INVERSION, lower, 14 - index, upper, trigger, 1'b0);
      add(6, IDEMPOTENT, upper, index * 3, lower, trigger, 1'b0);
      add(6, IDEMPOTENT, upper, index * 2 + 8, lower, trigger, 1'b1);
      add(7, IDEMPOTENT, lower, index * 3 + 1, upper, trigger, 1'b0);
      add(7, IDEMPOTENT, lower, index * 2 + 9, upper, trigger, 1'b1);
    end
    for (int index = 0; index < 6; index++)
      add(8, ALIAS, alias_words[index], 0, alias_addresses[index], 1'b0, 1'b0);
    for (int index = 0; index < 4; index++)
      add(9, NO_WORD, open_words[index], 0, -1, 1'b0, 1'b0);
    if (listed != FAULTS)
      $fatal(1, "the fault list holds %0d faults, not %0d", listed, FAULTS);
  endtask

  function automatic string describe(input int index);
    case (list_kind[index])
      STUCK_AT:   return $sformatf("word %0d bit %0d stuck at %b", list_word[index], list_bit[index],
                                   list_value[index]);
      TRANSITION: return $sformatf("word %0d bit %0d cannot leave %b", list_word[index], list_bit[index],
                                   list_value[index]);
      INVERSION:  return $sformatf("word %0d bit %0d inverted when word %0d bit %0d turns %b",
                                   list_word[index], list_bit[index], list_other[index], list_bit[index],
                                   list_trigger[index]);
      IDEMPOTENT: return $sformatf("word %0d bit %0d forced to %b when word %0d bit %0d turns %b",
                                   list_word[index], list_bit[index], list_value[index], list_other[index],
                                   list_bit[index], list_trigger[index]);
      ALIAS:      return $sformatf("address %0d opens word %0d", list_other[index], list_word[index]);
      default:    return $sformatf("address %0d opens no word", list_word[index]);
    endcase
  endfunction

  // A fault starts in a filled array, so that its first transition is a real one.
  task automatic inject(input int index);
    logic [15:0] value;
    fault         = list_kind[index];
    fault_word    = list_word[index];
    fault_bit     = list_bit[index];
    fault_other   = list_other[index];
    fault_trigger = list_trigger[index];
    fault_value   = list_value[index];
    for (int word = 0; word < WORDS; word++)
      store(word, 16'h3c3c ^ word);
    case (fault)
      STUCK_AT: begin
        value = stored(fault_word);
        value[fault_bit] = fault_value;
        store(fault_word, value);
      end
      ALIAS:   store(fault_other, stored(fault_word));
      NO_WORD: store(fault_word, '0);
      default: ;
    endcase
    take_shadow();
    fault_active = 1'b1;
  endtask

  initial begin
    #(EDGE_LIMIT * PERIOD);
    $fatal(1, "the bench did not finish within %0d cycles", EDGE_LIMIT);
  end

  // the clock stops low while running is low
  always #(HALF) clock = running ? ~clock : 1'b0;

  // Both clocks stop one period after the last edge and restart the wake time after SLEEP
  // falls. The self-test's outputs and RDATA must be low while asleep.
  task automatic sleep_and_wake();
    running = 1'b0;
    #(PERIOD) SLEEP = 1'b1;
    #(SLEEP_HOLD);
    if (RDATA !== '0 || BIST_DONE !== 1'b0 || BIST_FAIL !== 1'b0)
      fail($sformatf("RDATA %h, BIST_DONE %b and BIST_FAIL %b while asleep", RDATA, BIST_DONE,
                     BIST_FAIL));
    SLEEP = 1'b0;
    #(dut.T_WAKE);
    running = 1'b1;
    cycles(1);
  endtask

  // every word against the march's last background, and the pins' write after it
  task automatic read_back(input int written_word, input logic [15:0] written_data);
    logic [15:0] expected;
    for (int word = 0; word < WORDS; word++) begin
      REN   = 1'b1;
      RADDR = word;
      cycles(1);
      REN = 1'b0;
      cycles(1);
      expected = word == written_word ? written_data : background(1'b1, word, 1'b0);
      if (RDATA !== expected)
        fail($sformatf("word %0d reads %h after the sleep, expected %h", word, RDATA, expected));
    end
  endtask

  initial begin
    int start;
    int stop;
    int first;
    int caught [CLASSES];
    int injected [CLASSES];
    int caught_total;
    int waited;
    int measured_accesses;
    int done_edge;

    build_march();
    build_faults();
    caught_total = 0;

    // reset, then a write and a read from the pins
    cycles(2);
    RST_N = 1'b1;
    cycles(2);

    // a whole march, with the pins held on a write and a read that must be ignored
    phase = "clean march";
    first = edges + 1;
    pins_active();
    BIST_EN = 1'b1;
    cycles(DONE_AFTER + 4);
    BIST_EN = 1'b0;
    cycles(2);
    pins_idle();
    cycles(2);
    start = edge_of(first, 1'b1);
    stop = edge_of(start, 1'b0);
    if (start < 0 || stop < 0)
      fail("BIST_EN was never seen at both levels");
    else begin
      check_march(start, stop, first, edges - 1);
      measured_accesses = 0;
      for (int edge_index = start + 1; edge_index <= stop; edge_index++)
        measured_accesses += write_count[edge_index] + read_count[edge_index];
      done_edge = edge_of_done(start);
      $display("march_accesses = %0d", measured_accesses);
      $display("done_cycle = %0d", done_edge - start);
    end

    // the pins' write after the march reads back
    phase = "pins after the march";
    REN   = 1'b1;
    RADDR = PIN_WRITE_WORD;
    cycles(1);
    REN = 1'b0;
    cycles(1);
    if (RDATA !== PIN_WRITE_DATA)
      fail($sformatf("word %0d reads %h after the march, expected %h", PIN_WRITE_WORD, RDATA,
                     PIN_WRITE_DATA));

    // a sleep with that word on RDATA, then every word read back
    phase = "sleep after the march";
    sleep_and_wake();
    read_back(PIN_WRITE_WORD, PIN_WRITE_DATA);

    // a march cut short after a read, so that a write of the march is in flight
    phase = "march cut short";
    first = edges + 1;
    pins_active();
    BIST_EN = 1'b1;
    cycles(CUT_AFTER);
    BIST_EN = 1'b0;
    cycles(2);
    pins_idle();
    cycles(3);
    start = edge_of(first, 1'b1);
    stop = edge_of(start, 1'b0);
    if (start < 0 || stop < 0)
      fail("BIST_EN was never seen at both levels");
    else begin
      if (!march_write[stop - start - 1])
        fail($sformatf("the cut falls on march access %0d, which is a read", stop - start - 1));
      check_march(start, stop, first, edges - 1);
    end
    recording = 1'b0;

    // faults, one march each
    phase = "faults";
    foreach (caught[index]) begin
      caught[index] = 0;
      injected[index] = 0;
    end
    for (int index = 0; index < FAULTS; index++) begin
      waited = 0;
      inject(index);
      BIST_EN = 1'b1;
      while (BIST_DONE !== 1'b1 && waited < DONE_AFTER + 4) begin
        cycles(1);
        waited++;
      end
      injected[list_class[index]]++;
      if (BIST_DONE !== 1'b1)
        fail($sformatf("no BIST_DONE with %s", describe(index)));
      else if (BIST_FAIL === 1'b1) begin
        caught[list_class[index]]++;
        caught_total++;
      end else begin
        $display("MISS %s: %s, BIST_FAIL %b, not expected because March C- detects every fault of this class",
                 class_names[list_class[index]], describe(index), BIST_FAIL);
      end
      fault_active = 1'b0;
      BIST_EN = 1'b0;
      cycles(2);
    end

    for (int index = 0; index < CLASSES; index++) begin
      $display("injected_%s = %0d", class_names[index], injected[index]);
      $display("caught_%s = %0d", class_names[index], caught[index]);
    end
    $display("injected_total = %0d", FAULTS);
    $display("caught_total = %0d", caught_total);
    $display("energy = %0.1f pJ", energy);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
