  // The bench declares RDATA_SETTLE, TIME_LIMIT, address_t and the pins ahead of the
  // include, and check_controls after it. The test's logic_state module, which the bench
  // script writes for the RTL or the netlist, holds the task that loses every register.

  localparam realtime PERIOD      = 6.0;
  localparam realtime HALF        = PERIOD / 2.0;
  localparam realtime FIRST_CHECK = 0.001;
  localparam realtime SLEEP_HOLD  = 30.0;
  localparam realtime RAIL_FALL   = 1.0;

  logic        clock = 1'b0;
  logic        running = 1'b1;
  logic [15:0] rdata_seen = '0;
  logic        checking = 1'b0;
  logic        rdata_checking = 1'b0;
  int          registers_lost = 0;

  // the clock stops low while running is low
  always #(HALF) clock = running ? ~clock : 1'b0;

  task automatic check_rdata();
    for (int index = 0; index < 16; index++)
      if ($isunknown(RDATA[index]) && !rdata_seen[index]) begin
        rdata_seen[index] = 1'b1;
        $display("UNKNOWN %0.3f ns RDATA[%0d] = %b", $realtime, index, RDATA[index]);
      end
  endtask

  always @(RDATA)
    if (rdata_checking)
      check_rdata();

  initial begin
    #(FIRST_CHECK);
    checking = 1'b1;
    check_controls();
    #(RDATA_SETTLE - FIRST_CHECK);
    rdata_checking = 1'b1;
    check_rdata();
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "the reset test did not finish within %0.1f ns", TIME_LIMIT);
  end

  // one period from a falling edge
  task automatic cycle(input logic write, input address_t waddr, input logic [15:0] wdata,
                       input logic read, input address_t raddr);
    WEN   = write;
    WADDR = waddr;
    WDATA = wdata;
    REN   = read;
    RADDR = raddr;
    @(negedge clock);
  endtask

  // RST_N falls offset ns after the next rising edge and rises in the next low phase
  task automatic reset_at(input realtime offset);
    fork
      begin
        @(posedge clock);
        #(offset) RST_N = 1'b0;
        @(negedge clock);
        @(negedge clock);
        #(HALF / 2.0) RST_N = 1'b1;
      end
    join_none
  endtask

  // SLEEP rises one period after the last edge with both clocks stopped, and the logic's
  // rail falls. It is back halfway through the wake time, and the clocks restart after it.
  // While the rail is off every register of the logic is made unknown: the RTL's variables
  // are forced to X and released, and each kit flip-flop of a netlist gets a change of its
  // timing-check notifier, which its primitive answers with X. The primitive holds 0 under
  // a held reset whatever its clock, data or notifier do, so the internal reset is forced
  // to X as well and released when the rail returns. Only a reset still held then clears
  // the registers.
  task automatic sleep_and_wake();
    int lost;
    running = 1'b0;
    #(PERIOD) SLEEP = 1'b1;
    checking = 1'b0;
    rdata_checking = 1'b0;
    #(RAIL_FALL) force dut.internal_reset_n = 1'bx;
    #(RAIL_FALL) logic_state.lose(lost);
    registers_lost += lost;
    #(SLEEP_HOLD) SLEEP = 1'b0;
    #(dut.T_WAKE / 2.0) release dut.internal_reset_n;
    #(dut.T_WAKE / 2.0);
    checking = 1'b1;
    rdata_checking = 1'b1;
    check_controls();
    check_rdata();
    running = 1'b1;
    @(negedge clock);
  endtask

  // The pins go idle before RST_N rises in a low phase, because the first edge after
  // the release still takes them and the array holds no data yet.
  task automatic release_reset();
    repeat (4) @(negedge clock);
    WEN = 1'b0;
    REN = 1'b0;
    #(HALF / 2.0) RST_N = 1'b1;
    @(negedge clock);
  endtask
