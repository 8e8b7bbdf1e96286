// adder4 with a cell that the mapping libraries lack
module adder4 (a, b, carry_in, sum, carry_out);
  input  [3:0] a, b;
  input        carry_in;
  output [3:0] sum;
  output       carry_out;
  wire         half;
  sky130_fd_sc_hd__xor2_1 parity (.A(a[0]), .B(b[0]), .X(half));
  assign {carry_out, sum} = {a[3:1] + b[3:1], half} + carry_in;
endmodule
