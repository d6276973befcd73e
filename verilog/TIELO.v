// TIELO, written by scripts/verilog.tcl from flank_hv_tt_3p30V_25C.lib

`timescale 1ns/1ps

module TIELO (Y);
  output Y;

  assign Y = 1'b0;
endmodule
