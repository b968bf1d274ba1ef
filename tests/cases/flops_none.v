module two_flops(CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;
  wire n;
  sg13g2_inv_1 _4_ (
    .A(n),
    .Y(m)
  );
endmodule
