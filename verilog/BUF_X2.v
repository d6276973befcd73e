// BUF_X2, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module BUF_X2 (A, Y);
  input A;
  output Y;

  assign Y = A;

  specify
    (A => Y) = (0.343, 0.418);
  endspecify
endmodule
