# HVTRACK.lef  a row cell with a Metal3 power track, for the block's track vias
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVTRACK
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HVTRACK 0 0 ;
  SIZE 4.8 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 4.8 6.94 ;
    END
  END VDD
  PIN VDDR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.15 4.8 3.57 ;
    END
  END VDDR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
END HVTRACK
END LIBRARY
