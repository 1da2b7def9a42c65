# ----------------------------------------------------------------------
# HVRETDFF_X1.lef       Outline of the retention flip-flop for vorsa char
# ----------------------------------------------------------------------
VERSION 5.8 ;
MACRO HVRETDFF_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12.00 BY 6.72 ;
  SITE vorsa_hv ;
END HVRETDFF_X1
END LIBRARY
