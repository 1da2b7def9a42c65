# HVTAP.lef  written by vorsa cell HVTAP
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVTAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN HVTAP 0 0 ;
  SIZE 0.48 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 0.48 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END HVTAP
END LIBRARY
