// HVINV_X1.v  written by vorsa char, delays from the tt_27 Liberty
`timescale 1ns / 1ps
`celldefine
module HVINV_X1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.1761, 0.1357);
  endspecify
endmodule
`endcelldefine
