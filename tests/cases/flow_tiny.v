// A reset flip-flop on RST_N, a flip-flop, a latch that borrows and a second flip-flop, both
// cleared by the first, to test flow/figures.tcl.
module tiny (CLK, RST_N, D, Q);
  input CLK, RST_N, D;
  output Q;
  wire one, released, a, b, c;
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_dfrbpq_1 release (.CLK(CLK), .D(one), .RESET_B(RST_N), .Q(released));
  sg13g2_dfrbpq_1 launch (.CLK(CLK), .D(D), .RESET_B(released), .Q(a));
  sg13g2_inv_1 invert (.A(a), .Y(b));
  sg13g2_dlhq_1 pass (.GATE(CLK), .D(b), .Q(c));
  sg13g2_dfrbpq_1 capture (.CLK(CLK), .D(c), .RESET_B(released), .Q(Q));
endmodule
