// chain of the study cells, for timed paths: both senses of mux2i_1's
// select, fa_1 from A to SUM and from CIN to COUT with the other output
// left open, and o211ai_4 from A1
module chain_study (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, carry3, sum4, one, zero;
  sky130_fd_sc_hd__conb_1    u0 (.HI(one), .LO(zero));
  sky130_fd_sc_hd__mux2i_1   u1 (.A0(one), .A1(zero), .S(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_1   u2 (.A0(zero), .A1(one), .S(n1), .Y(n2));
  sky130_fd_sc_hd__fa_1      u3 (.A(n2), .B(zero), .CIN(one), .SUM(n3), .COUT(carry3));
  sky130_fd_sc_hd__fa_1      u4 (.A(one), .B(zero), .CIN(n3), .SUM(sum4), .COUT(n4));
  sky130_fd_sc_hd__o211ai_4  u5 (.A1(n4), .A2(1'b0), .B1(1'b1), .C1(one), .Y(out));
endmodule
