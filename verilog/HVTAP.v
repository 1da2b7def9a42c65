// HVTAP.v  written by vorsa cell HVTAP
`timescale 1ns / 1ps
`celldefine
module HVTAP ();
endmodule
`endcelldefine
