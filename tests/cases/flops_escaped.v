module two_flops(CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;
  wire n;
  sg13g2_dfrbpq_1 _3_ (
    .CLK(CLK),
    .D(D),
    .Q(n),
    .RESET_B(RESET_B)
  );
  sg13g2_inv_1 _4_ (
    .A(n),
    .Y(m)
  );
  sg13g2_dfrbpq_1 \q_reg$5 (
    .CLK(CLK),
    .D(m),
    .Q(Q),
    .RESET_B(RESET_B)
  );
endmodule
