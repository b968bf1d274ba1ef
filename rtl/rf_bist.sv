module rf_bist (
    input  logic        WCLK,
    input  logic        RST_N,
    input  logic        BIST_EN,
    input  logic [15:0] RDATA,
    output logic        BIST_MODE,
    output logic        BIST_WEN,
    output logic [4:0]  BIST_WADDR,
    output logic [15:0] BIST_WDATA,
    output logic        BIST_REN,
    output logic [4:0]  BIST_RADDR,
    output logic        BIST_DONE,
    output logic        BIST_FAIL
);

  localparam logic [4:0]  LAST_WORD    = 5'd31;
  localparam logic [2:0]  LAST_ELEMENT = 3'd5;
  localparam logic [15:0] CHECKERBOARD = 16'h5555;

  // march position: background, element, word count and the write half of a word
  logic       checkerboard;
  logic [2:0] element;
  logic [4:0] count;
  logic       second;
  logic       ended;

  // access of the present position
  logic       down;
  logic       read_write;
  logic       reading;
  logic       writing;
  logic       polarity;
  logic [4:0] address;
  logic       inverse;

  // registered access
  logic [4:0] access_address;
  logic       data_odd;
  logic       data_even;

  // compare pipeline, one stage for the controller and one for the array
  logic        issued_inverse;
  logic        issued_checkerboard;
  logic        pending_read;
  logic        pending_inverse;
  logic        pending_checkerboard;
  logic [15:0] expected;
  logic        mismatch;
  logic        drained;

  logic reset_n;

  // reset copied in always_comb, which also runs at time zero
  always_comb
    reset_n = RST_N;

  // elements: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) down(r0)
  always_comb begin
    down       = element >= 3'd3;
    read_write = element != 3'd0 && element != LAST_ELEMENT;
    reading    = element == LAST_ELEMENT || (read_write && !second);
    writing    = element == 3'd0 || (read_write && second);
    if (writing)
      polarity = element == 3'd1 || element == 3'd3;
    else
      polarity = element == 3'd2 || element == 3'd4;
  end

  assign address = down ? ~count : count;
  assign inverse = polarity ^ (checkerboard & address[0]);

  // the checkerboard word is 5555 or its inverse, so two bits carry the data
  assign BIST_WADDR = access_address;
  assign BIST_RADDR = access_address;
  assign BIST_WDATA = {8{data_odd, data_even}};

  always_comb begin
    expected = (pending_checkerboard ? CHECKERBOARD : 16'h0000) ^ {16{pending_inverse}};
    mismatch = |(RDATA ^ expected);
  end

  always_ff @(posedge WCLK or negedge reset_n)
    if (!reset_n)
      BIST_MODE <= 1'b0;
    else
      BIST_MODE <= BIST_EN;

  // march sequencer
  always_ff @(posedge WCLK or negedge reset_n)
    if (!reset_n) begin
      checkerboard <= 1'b0;
      element      <= '0;
      count        <= '0;
      second       <= 1'b0;
      ended        <= 1'b0;
    end else if (!BIST_EN) begin
      checkerboard <= 1'b0;
      element      <= '0;
      count        <= '0;
      second       <= 1'b0;
      ended        <= 1'b0;
    end else if (!ended) begin
      if (read_write && !second)
        second <= 1'b1;
      else begin
        second <= 1'b0;
        if (count != LAST_WORD)
          count <= count + 5'd1;
        else begin
          count <= '0;
          if (element != LAST_ELEMENT)
            element <= element + 3'd1;
          else begin
            element <= '0;
            if (checkerboard)
              ended <= 1'b1;
            checkerboard <= 1'b1;
          end
        end
      end
    end

  // access registers, idle whenever no march runs
  always_ff @(posedge WCLK or negedge reset_n)
    if (!reset_n) begin
      BIST_WEN       <= 1'b0;
      BIST_REN       <= 1'b0;
      access_address <= '0;
      data_odd       <= 1'b0;
      data_even      <= 1'b0;
    end else if (!BIST_EN || ended) begin
      BIST_WEN       <= 1'b0;
      BIST_REN       <= 1'b0;
      access_address <= '0;
      data_odd       <= 1'b0;
      data_even      <= 1'b0;
    end else begin
      BIST_WEN       <= writing;
      BIST_REN       <= reading;
      access_address <= address;
      data_odd       <= inverse;
      data_even      <= inverse ^ checkerboard;
    end

  always_ff @(posedge WCLK or negedge reset_n)
    if (!reset_n) begin
      issued_inverse       <= 1'b0;
      issued_checkerboard  <= 1'b0;
      pending_read         <= 1'b0;
      pending_inverse      <= 1'b0;
      pending_checkerboard <= 1'b0;
    end else begin
      issued_inverse       <= inverse;
      issued_checkerboard  <= checkerboard;
      pending_read         <= BIST_REN & BIST_EN;
      pending_inverse      <= issued_inverse;
      pending_checkerboard <= issued_checkerboard;
    end

  // RDATA of a read is valid at the second edge after the read was issued
  always_ff @(posedge WCLK or negedge reset_n)
    if (!reset_n) begin
      drained   <= 1'b0;
      BIST_DONE <= 1'b0;
      BIST_FAIL <= 1'b0;
    end else if (!BIST_EN) begin
      drained   <= 1'b0;
      BIST_DONE <= 1'b0;
      BIST_FAIL <= 1'b0;
    end else begin
      drained   <= ended;
      BIST_DONE <= drained;
      if (pending_read && mismatch)
        BIST_FAIL <= 1'b1;
    end

endmodule
