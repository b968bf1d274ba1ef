module include_beside;

  `include "include_value.svh"

  initial begin
    $display("answer = %0d", ANSWER);
    $finish;
  end

endmodule
