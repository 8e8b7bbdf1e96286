// chain of the built sky130 cells, for timed paths
module chain (in, out);
  input in;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1    u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a21oi_2  u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 u3 (.A(n2), .Y(out));
endmodule
