// HVINV_X1.v  written by vorsa cell HVINV_X1
`timescale 1ns / 1ps
`celldefine
module HVINV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
