// mapped netlist whose path net a reaches a side input of the path, and
// whose path net w is also an output port
module reconvergent(a, b, w, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output w;
  wire w;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(w)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(w),
    .B(a),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__nor2_1 _4_ (
    .A(w),
    .B(b),
    .Y(z)
  );
endmodule
