// NAND4_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module NAND4_X1 (A, B, C, D, Y);
  input A;
  input B;
  input C;
  input D;
  output Y;

  assign Y = ~(A & B & C & D);

  specify
    (A => Y) = (0.529, 0.264);
    (B => Y) = (0.502, 0.297);
    (C => Y) = (0.468, 0.327);
    (D => Y) = (0.428, 0.350);
  endspecify
endmodule
