# HVSWDRV.lef  written by vorsa cell HVSWDRV
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVSWDRV
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HVSWDRV 0 0 ;
  SIZE 10.56 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.06 1.87 10.26 2.03 ;
        RECT 6.375 2.03 6.585 3.37 ;
        RECT 6.16 3.37 10.16 3.53 ;
    END
  END EN
  PIN FB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.37 0.905 1.53 ;
        RECT 0.615 1.53 0.825 3.37 ;
        RECT 0.52 3.37 0.88 3.53 ;
    END
  END FB
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.99 2.555 9.33 2.845 ;
    END
  END G
  PIN ACK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.305 0.8 5.625 1.66 ;
        RECT 5.405 1.66 5.625 3.74 ;
        RECT 5.28 3.74 5.625 5.6 ;
    END
  END ACK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 3.74 0.44 6.5 ;
        RECT 1.56 3.74 1.82 6.5 ;
        RECT 4.5 3.74 4.76 6.5 ;
        RECT 6.03 3.74 6.29 6.5 ;
        RECT 8.03 3.74 8.29 6.5 ;
        RECT 10.03 3.74 10.29 6.5 ;
        RECT 0 6.5 10.56 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0.155 0.22 0.415 1.16 ;
        RECT 1.56 0.22 1.82 1.16 ;
        RECT 4.475 0.22 4.735 1.66 ;
        RECT 5.93 0.22 6.19 1.66 ;
        RECT 8.03 0.22 8.29 1.66 ;
        RECT 10.13 0.22 10.39 1.66 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.985 0.8 1.305 1.16 ;
      RECT 3.94 0.8 4.2 1.16 ;
      RECT 6.98 0.8 7.24 1.66 ;
      RECT 9.08 0.8 9.34 1.66 ;
      RECT 1.085 1.16 1.305 2.555 ;
      RECT 4.04 1.16 4.2 2.555 ;
      RECT 1.9 1.37 3.86 1.53 ;
      RECT 2.535 1.53 2.745 3.37 ;
      RECT 4.815 1.87 5.225 2.03 ;
      RECT 4.935 2.03 5.145 3.37 ;
      RECT 1.085 2.555 2.535 2.845 ;
      RECT 4.04 2.555 4.935 2.845 ;
      RECT 1.085 2.845 1.305 3.74 ;
      RECT 4.04 2.845 4.2 3.74 ;
      RECT 1.9 3.37 3.86 3.53 ;
      RECT 4.84 3.37 5.2 3.53 ;
      RECT 0.96 3.74 1.305 4.6 ;
      RECT 3.94 3.74 4.2 4.6 ;
      RECT 7.03 3.74 7.29 5.6 ;
      RECT 9.03 3.74 9.29 5.6 ;
    LAYER Metal2 ;
      RECT 6.98 0.8 7.29 5.6 ;
      RECT 9.03 0.8 9.34 5.6 ;
    LAYER Via1 ;
      RECT 7.015 0.85 7.205 1.04 ;
      RECT 9.115 0.85 9.305 1.04 ;
      RECT 7.015 1.42 7.205 1.61 ;
      RECT 9.115 1.42 9.305 1.61 ;
      RECT 7.04 2.605 7.23 2.795 ;
      RECT 9.09 2.605 9.28 2.795 ;
      RECT 7.065 3.79 7.255 3.98 ;
      RECT 9.065 3.79 9.255 3.98 ;
      RECT 7.065 4.315 7.255 4.505 ;
      RECT 9.065 4.315 9.255 4.505 ;
      RECT 7.065 4.835 7.255 5.025 ;
      RECT 9.065 4.835 9.255 5.025 ;
      RECT 7.065 5.36 7.255 5.55 ;
      RECT 9.065 5.36 9.255 5.55 ;
  END
END HVSWDRV
END LIBRARY
