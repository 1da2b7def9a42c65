# HVINV_X1.lef  written by vorsa cell HVINV_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVINV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HVINV_X1 0 0 ;
  SIZE 1.44 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.87 0.905 2.03 ;
        RECT 0.615 2.03 0.825 3.37 ;
        RECT 0.52 3.37 0.88 3.53 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 0.8 1.305 1.66 ;
        RECT 1.085 1.66 1.305 3.74 ;
        RECT 0.96 3.74 1.305 5.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 3.74 0.44 6.5 ;
        RECT 0 6.5 1.44 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.155 0.22 0.415 1.66 ;
    END
  END VSS
END HVINV_X1
END LIBRARY
