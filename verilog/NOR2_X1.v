// NOR2_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module NOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A | B);

  specify
    (A => Y) = (0.339, 0.274);
    (B => Y) = (0.368, 0.253);
  endspecify
endmodule
