module include_missing;

  `include "include_nowhere.svh"

  initial $finish;

endmodule
