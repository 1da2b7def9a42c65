// HVSWDRV.v  written by vorsa char, delays from the tt_27 Liberty
`timescale 1ns / 1ps
`celldefine
module HVSWDRV (EN, FB, G, ACK);
  input EN;
  input FB;
  output G;
  output ACK;
  assign G = ~EN;
  assign ACK = ~FB;
  specify
    (EN => G) = (0.1257, 0.0850);
    (FB => ACK) = (0.7546, 0.8623);
  endspecify
endmodule
`endcelldefine
