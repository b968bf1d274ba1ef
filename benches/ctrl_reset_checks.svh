  // The bench declares RDATA_SETTLE, TIME_LIMIT, address_t and the pins ahead of the
  // include, and check_controls after it.

  localparam realtime PERIOD      = 6.0;
  localparam realtime HALF        = PERIOD / 2.0;
  localparam realtime FIRST_CHECK = 0.001;

  logic        clock = 1'b0;
  logic [15:0] rdata_seen = '0;
  logic        checking = 1'b0;
  logic        rdata_checking = 1'b0;

  always #(HALF) clock = ~clock;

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

  // The pins go idle before RST_N rises in a low phase, because the first edge after
  // the release still takes them and the array holds no data yet.
  task automatic release_reset();
    repeat (4) @(negedge clock);
    WEN = 1'b0;
    REN = 1'b0;
    #(HALF / 2.0) RST_N = 1'b1;
    @(negedge clock);
  endtask
