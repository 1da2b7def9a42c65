// HVHDR_X8.v  written by vorsa char, delays from the tt_27 Liberty
`timescale 1ns / 1ps
`celldefine
module HVHDR_X8 (G, GI);
  input G;
  output GI;
  assign GI = G;
  specify
    (G => GI) = (0.2121, 0.1895);
  endspecify
endmodule
`endcelldefine
