// OAI21_X1, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module OAI21_X1 (A1, A2, B, Y);
  input A1;
  input A2;
  input B;
  output Y;

  assign Y = ~((A1 | A2) & B);

  specify
    (A1 => Y) = (0.390, 0.243);
    (A2 => Y) = (0.417, 0.221);
    (B => Y) = (0.268, 0.274);
  endspecify
endmodule
