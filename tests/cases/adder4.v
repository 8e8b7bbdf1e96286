// 4-bit ripple-carry adder, combinational, for the mapping gate
module full_adder (a, b, carry_in, sum, carry_out);
  input  a, b, carry_in;
  output sum, carry_out;
  assign sum       = a ^ b ^ carry_in;
  assign carry_out = (a & b) | (carry_in & (a ^ b));
endmodule

module adder4 (a, b, carry_in, sum, carry_out);
  input  [3:0] a, b;
  input        carry_in;
  output [3:0] sum;
  output       carry_out;
  wire   [4:0] carry;

  assign carry[0]  = carry_in;
  assign carry_out = carry[4];

  full_adder bit0 (.a(a[0]), .b(b[0]), .carry_in(carry[0]), .sum(sum[0]), .carry_out(carry[1]));
  full_adder bit1 (.a(a[1]), .b(b[1]), .carry_in(carry[1]), .sum(sum[1]), .carry_out(carry[2]));
  full_adder bit2 (.a(a[2]), .b(b[2]), .carry_in(carry[2]), .sum(sum[2]), .carry_out(carry[3]));
  full_adder bit3 (.a(a[3]), .b(b[3]), .carry_in(carry[3]), .sum(sum[3]), .carry_out(carry[4]));
endmodule
