// HVRETDFF_X1.v  written by vorsa char, no delays in the tt_27 Liberty
`timescale 1ns / 1ps
`celldefine
module HVRETDFF_X1 (D, CK, SAVE, RESTORE, Q);
  input D;
  input CK;
  input SAVE;
  input RESTORE;
  output Q;
  reg flop, balloon;
  always @(posedge CK)
    flop <= D;
  always @(RESTORE or CK or balloon)
    if (RESTORE && !CK)
      flop <= balloon;
  always @(SAVE or flop)
    if (SAVE)
      balloon <= flop;
  assign Q = flop;
endmodule
`endcelldefine
