# HVINV_X1.lef  written by vorsa cell HVINV_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVINV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HVINV_X1 0 0 ;
  SIZE 1.92 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.87 0.925 2.03 ;
        RECT 0.59 2.03 0.85 3.37 ;
        RECT 0.54 3.37 0.9 3.53 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 0.8 1.365 1.66 ;
        RECT 1.105 1.66 1.365 3.74 ;
        RECT 0.98 3.74 1.365 5.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 3.74 0.46 6.5 ;
        RECT 0 6.5 1.92 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.175 0.22 0.435 1.66 ;
    END
  END VSS
END HVINV_X1
END LIBRARY
