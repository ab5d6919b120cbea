// vumaj/verilog.py from the cell families; do not edit

`timescale 1ns/10ps
`celldefine
module XOR2_X1 (A, B, Y);

  input A, B;
  output Y;

  // Function
  assign Y = A ^ B;

endmodule
`endcelldefine
