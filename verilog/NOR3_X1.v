// NOR3_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module NOR3_X1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = ~(A | B | C);

  specify
    (A => Y) = (0.464, 0.292);
    (B => Y) = (0.474, 0.279);
    (C => Y) = (0.474, 0.256);
  endspecify
endmodule
