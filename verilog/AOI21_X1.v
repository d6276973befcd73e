// AOI21_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module AOI21_X1 (A1, A2, B, Y);
  input A1;
  input A2;
  input B;
  output Y;

  assign Y = ~((A1 & A2) | B);

  specify
    (A1 => Y) = (0.474, 0.274);
    (A2 => Y) = (0.434, 0.335);
    (B => Y) = (0.530, 0.325);
  endspecify
endmodule
