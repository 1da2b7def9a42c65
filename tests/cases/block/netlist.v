// netlist.v  written by vorsa block for BLOCK
module BLOCK (A, Y);
  input A;
  output Y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
  HVINV_X1 u0 (.A(A), .Y(n1));
  HVHDR_X8 u1 (.G(n1), .GI(n2));
  HVINV_X1 u2 (.A(n2), .Y(n3));
  HVHDR_X8 u3 (.G(n3), .GI(n4));
  HVINV_X1 u4 (.A(n4), .Y(n5));
  HVHDR_X8 u5 (.G(n5), .GI(n6));
  HVINV_X1 u6 (.A(n6), .Y(n7));
  HVHDR_X8 u7 (.G(n7), .GI(n8));
  HVINV_X1 u8 (.A(n8), .Y(n9));
  HVHDR_X8 u9 (.G(n9), .GI(Y));
endmodule
