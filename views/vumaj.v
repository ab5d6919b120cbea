// vumaj/verilog.py from the cell families and build/views/vumaj_typ_1p20V_25C.lib; do not edit

`timescale 1ns/10ps
`celldefine
module XOR2_X1 (A, B, Y);

  input A, B;
  output Y;

  // Function
  assign Y = A ^ B;

  // Timing
  specify
    (A => Y) = (0.572744, 0.470833);
    (B => Y) = (0.56364, 0.464799);
  endspecify

endmodule
`endcelldefine
