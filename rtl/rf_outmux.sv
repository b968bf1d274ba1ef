module rf_outmux (
    input  logic        SEL,
    input  logic [15:0] DOUT0,
    input  logic [15:0] DOUT1,
    output logic [15:0] RDATA
);

  assign RDATA = SEL ? DOUT1 : DOUT0;

endmodule
