// AOI22_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module AOI22_X1 (A1, A2, B1, B2, Y);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;

  assign Y = ~((A1 & A2) | (B1 & B2));

  specify
    (A1 => Y) = (0.518, 0.313);
    (A2 => Y) = (0.480, 0.378);
    (B1 => Y) = (0.546, 0.307);
    (B2 => Y) = (0.584, 0.249);
  endspecify
endmodule
