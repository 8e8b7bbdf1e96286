// chain of the built sky130 cells, for timed paths; the tie cell holds
// the side inputs of the NAND and the NOR
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, one, zero;
  sky130_fd_sc_hd__conb_1   u0 (.HI(one), .LO(zero));
  sky130_fd_sc_hd__inv_1    u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1  u2 (.A(n1), .B(one), .Y(n2));
  sky130_fd_sc_hd__nor2_1   u3 (.A(n2), .B(zero), .Y(n3));
  sky130_fd_sc_hd__buf_1    u4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__a21oi_2  u5 (.A1(n4), .A2(1'b1), .B1(1'b0), .Y(n5));
  sky130_fd_sc_hd__clkinv_8 u6 (.A(n5), .Y(out));
endmodule
