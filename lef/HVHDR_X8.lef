# HVHDR_X8.lef  written by vorsa cell HVHDR_X8
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVHDR_X8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HVHDR_X8 0 0 ;
  SIZE 16.8 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.57 3.415 2.03 ;
    END
  END G
  PIN GI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.385 1.57 13.785 3.84 ;
        RECT 0.4 3.84 16.4 4 ;
    END
  END GI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 4.21 0.53 6.5 ;
        RECT 2.27 4.21 2.53 6.5 ;
        RECT 4.27 4.21 4.53 6.5 ;
        RECT 6.27 4.21 6.53 6.5 ;
        RECT 8.27 4.21 8.53 6.5 ;
        RECT 10.27 4.21 10.53 6.5 ;
        RECT 12.27 4.21 12.53 6.5 ;
        RECT 14.27 4.21 14.53 6.5 ;
        RECT 16.27 4.21 16.53 6.5 ;
        RECT 0 6.5 16.8 6.94 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 1.27 4.21 1.53 5.65 ;
        RECT 3.27 4.21 3.53 5.65 ;
        RECT 5.27 4.21 5.53 5.65 ;
        RECT 7.27 4.21 7.53 5.65 ;
        RECT 9.27 4.21 9.53 5.65 ;
        RECT 11.27 4.21 11.53 5.65 ;
        RECT 13.27 4.21 13.53 5.65 ;
        RECT 15.27 4.21 15.53 6.07 ;
        RECT 1.27 5.65 15.27 6.07 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.27 4.21 1.53 6.07 ;
      RECT 3.27 4.21 3.53 6.07 ;
      RECT 5.27 4.21 5.53 6.07 ;
      RECT 7.27 4.21 7.53 6.07 ;
      RECT 9.27 4.21 9.53 6.07 ;
      RECT 11.27 4.21 11.53 6.07 ;
      RECT 13.27 4.21 13.53 6.07 ;
      RECT 15.27 4.21 15.53 6.07 ;
    LAYER Via1 ;
      RECT 1.305 4.26 1.495 4.45 ;
      RECT 3.305 4.26 3.495 4.45 ;
      RECT 5.305 4.26 5.495 4.45 ;
      RECT 7.305 4.26 7.495 4.45 ;
      RECT 9.305 4.26 9.495 4.45 ;
      RECT 11.305 4.26 11.495 4.45 ;
      RECT 13.305 4.26 13.495 4.45 ;
      RECT 15.305 4.26 15.495 4.45 ;
      RECT 1.305 4.785 1.495 4.975 ;
      RECT 3.305 4.785 3.495 4.975 ;
      RECT 5.305 4.785 5.495 4.975 ;
      RECT 7.305 4.785 7.495 4.975 ;
      RECT 9.305 4.785 9.495 4.975 ;
      RECT 11.305 4.785 11.495 4.975 ;
      RECT 13.305 4.785 13.495 4.975 ;
      RECT 15.305 4.785 15.495 4.975 ;
      RECT 1.305 5.305 1.495 5.495 ;
      RECT 3.305 5.305 3.495 5.495 ;
      RECT 5.305 5.305 5.495 5.495 ;
      RECT 7.305 5.305 7.495 5.495 ;
      RECT 9.305 5.305 9.495 5.495 ;
      RECT 11.305 5.305 11.495 5.495 ;
      RECT 13.305 5.305 13.495 5.495 ;
      RECT 15.305 5.305 15.495 5.495 ;
      RECT 1.305 5.83 1.495 6.02 ;
      RECT 3.305 5.83 3.495 6.02 ;
      RECT 5.305 5.83 5.495 6.02 ;
      RECT 7.305 5.83 7.495 6.02 ;
      RECT 9.305 5.83 9.495 6.02 ;
      RECT 11.305 5.83 11.495 6.02 ;
      RECT 13.305 5.83 13.495 6.02 ;
      RECT 15.305 5.83 15.495 6.02 ;
  END
END HVHDR_X8
END LIBRARY
