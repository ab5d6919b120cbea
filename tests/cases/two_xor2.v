// Two XOR2_X1 in series
module two_xor2 (a, b1, b2, y);
  input a, b1, b2;
  output y;
  wire n1;

  XOR2_X1 u1 (.A(a), .B(b1), .Y(n1));
  XOR2_X1 u2 (.A(n1), .B(b2), .Y(y));
endmodule
