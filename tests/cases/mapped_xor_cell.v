// mapped netlist with a cell that the mapping libraries lack
module adder1(a, b, sum, carry);
  input a;
  wire a;
  input b;
  wire b;
  output sum;
  wire sum;
  output carry;
  wire carry;
  wire _0_;
  sky130_fd_sc_hd__xor2_1 _1_ (
    .A(a),
    .B(b),
    .X(sum)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_0_),
    .Y(carry)
  );
endmodule
