// mapped netlist with a Yosys gate that was never mapped
module adder1(a, b, sum, carry);
  input a;
  wire a;
  input b;
  wire b;
  output sum;
  wire sum;
  output carry;
  wire carry;
  \$_XOR_  _1_ (
    .A(a),
    .B(b),
    .Y(sum)
  );
  \$_AND_  _2_ (
    .A(a),
    .B(b),
    .Y(carry)
  );
endmodule
