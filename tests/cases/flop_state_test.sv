`timescale 1ns / 1ps

// One kit flip-flop through a lost state: Q after reset, after the state module under an
// unknown reset, after the reset returns held, then under an unknown reset released high,
// and after a clock edge that takes D.
module flop_state_test;

  logic clock = 1'b0;
  logic reset_pin = 1'b0;
  wire  reset_n = reset_pin;
  wire  q;
  int   bits;
  string states = "";

  flop_cells flop (.CLK(clock), .RESET_B(reset_n), .Q(q));

  task automatic record();
    #1 states = {states, $sformatf("%b", q)};
  endtask

  initial begin
    record();
    force reset_n = 1'bx;
    #1 logic_state.lose(bits);
    record();
    release reset_n;
    record();
    force reset_n = 1'bx;
    #1 logic_state.lose(bits);
    reset_pin = 1'b1;
    release reset_n;
    record();
    #1 clock = 1'b1;
    record();
    $display("states = %s", states);
    $finish;
  end

endmodule

module flop_cells (input logic CLK, input logic RESET_B, output logic Q);
  sg13g2_dfrbpq_1 _3_ (.CLK(CLK), .D(1'b1), .Q(Q), .RESET_B(RESET_B));
endmodule
