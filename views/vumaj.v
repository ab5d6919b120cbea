// vumaj/verilog.py from the cell families and build/views/vumaj_typ_1p20V_25C.lib; do not edit

`timescale 1ns/10ps
`celldefine
module C2R_X1 (A, B, RESET_B, Q);

  input A, B, RESET_B;
  output reg Q;

  // Function
  always @(A or B or RESET_B)
    if (!RESET_B)
      Q = 1'b0;
    else if (A & B)
      Q = 1'b1;
    else if (!A & !B)
      Q = 1'b0;

  // Timing
  specify
    (A => Q) = (0.493549, 0.474138);
    (B => Q) = (0.496267, 0.482943);
    (RESET_B => Q) = (0.477554, 0.474618);
  endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module FA_X1 (A, B, CI, S, CO);

  input A, B, CI;
  output S, CO;

  // Function
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  // Timing
  specify
    (A => S) = (1.06458, 0.727656);
    (B => S) = (1.06757, 0.730319);
    (CI => S) = (0.88034, 0.56129);
    (A => CO) = (0.3935, 0.348285);
    (B => CO) = (0.390095, 0.337736);
    (CI => CO) = (0.379772, 0.334346);
  endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module MAJ3_X1 (A, B, C, Y);

  input A, B, C;
  output Y;

  // Function
  assign Y = (A & B) | (A & C) | (B & C);

  // Timing
  specify
    (A => Y) = (0.44071, 0.403079);
    (B => Y) = (0.433012, 0.390048);
    (C => Y) = (0.426378, 0.391057);
  endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module XOR2_X1 (A, B, Y);

  input A, B;
  output Y;

  // Function
  assign Y = A ^ B;

  // Timing
  specify
    (A => Y) = (0.497145, 0.539323);
    (B => Y) = (0.484666, 0.534917);
  endspecify

endmodule
`endcelldefine
