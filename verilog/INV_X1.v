// INV_X1 functional model

`timescale 1ns/1ps

module INV_X1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
