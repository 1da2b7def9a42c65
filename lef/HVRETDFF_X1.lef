# HVRETDFF_X1.lef  written by vorsa cell HVRETDFF_X1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HVRETDFF_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HVRETDFF_X1 0 0 ;
  SIZE 27.36 BY 6.72 ;
  SYMMETRY X Y ;
  SITE vorsa_hv ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.905 0.8 7.165 0.86 ;
        RECT 6.855 0.86 7.165 1.16 ;
        RECT 6.855 1.16 7.065 5.21 ;
        RECT 6.855 5.21 7.19 5.51 ;
        RECT 6.93 5.51 7.19 6.07 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.37 2.35 1.53 ;
        RECT 2.055 1.53 2.265 4.84 ;
        RECT 1.99 4.84 2.35 5 ;
    END
  END CK
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.165 1.37 21.575 1.53 ;
        RECT 21.255 1.53 21.465 2.92 ;
        RECT 21.165 2.92 21.525 3.08 ;
      LAYER Metal2 ;
        RECT 21.26 0.905 21.46 1.66 ;
      LAYER Metal2 ;
        RECT 21.26 2.79 21.46 4.135 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.58 1.37 22.99 1.53 ;
        RECT 22.695 1.53 22.905 2.92 ;
        RECT 22.63 2.92 22.99 3.08 ;
      LAYER Metal2 ;
        RECT 22.7 1.525 22.9 2.255 ;
      LAYER Metal2 ;
        RECT 22.7 2.79 22.9 4.555 ;
    END
  END RESTORE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.155 0.8 9.415 1.36 ;
        RECT 9.155 1.36 9.465 1.66 ;
        RECT 9.255 1.66 9.465 4.21 ;
        RECT 9.13 4.21 9.465 4.51 ;
        RECT 9.13 4.51 9.39 6.07 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 8.35 4.21 8.61 6.5 ;
        RECT 2.43 5.21 2.69 6.5 ;
        RECT 4.65 5.21 4.91 6.5 ;
        RECT 10.545 5.21 10.805 6.5 ;
        RECT 0 6.5 27.36 6.94 ;
    END
  END VDD
  PIN VDDR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.15 27.36 3.57 ;
    END
  END VDDR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.36 0.22 ;
        RECT 2.43 0.22 2.69 1.16 ;
        RECT 4.65 0.22 4.91 1.16 ;
        RECT 8.325 0.22 8.585 1.66 ;
        RECT 10.545 0.22 10.805 1.16 ;
        RECT 16.875 0.22 17.135 1.16 ;
        RECT 20.825 0.22 21.085 1.16 ;
        RECT 23.07 0.22 23.33 1.16 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.8 0.46 0.86 ;
      RECT 1.03 0.8 1.29 0.86 ;
      RECT 1.6 0.8 1.86 0.86 ;
      RECT 3.26 0.8 3.52 0.86 ;
      RECT 3.82 0.8 4.08 0.86 ;
      RECT 6.31 0.8 6.57 0.86 ;
      RECT 7.735 0.8 7.995 0.86 ;
      RECT 9.715 0.8 9.975 0.86 ;
      RECT 13.035 0.8 13.295 0.86 ;
      RECT 16.045 0.8 16.305 0.86 ;
      RECT 18.535 0.8 18.795 0.86 ;
      RECT 19.165 0.8 19.425 0.86 ;
      RECT 21.655 0.8 21.915 0.86 ;
      RECT 22.24 0.8 22.5 0.86 ;
      RECT 24.73 0.8 24.99 0.86 ;
      RECT 0.15 0.86 0.46 1.16 ;
      RECT 1.03 0.86 1.34 1.16 ;
      RECT 1.55 0.86 1.86 1.16 ;
      RECT 3.26 0.86 3.57 1.16 ;
      RECT 3.77 0.86 4.08 1.16 ;
      RECT 6.31 0.86 6.62 1.16 ;
      RECT 7.735 0.86 8.045 1.16 ;
      RECT 9.665 0.86 9.975 1.16 ;
      RECT 13.035 0.86 13.345 1.16 ;
      RECT 15.995 0.86 16.305 1.16 ;
      RECT 18.535 0.86 18.845 1.16 ;
      RECT 19.115 0.86 19.425 1.16 ;
      RECT 21.655 0.86 21.965 1.16 ;
      RECT 22.19 0.86 22.5 1.16 ;
      RECT 24.73 0.86 25.04 1.16 ;
      RECT 0.15 1.16 0.36 5.21 ;
      RECT 1.13 1.16 1.34 5.21 ;
      RECT 1.55 1.16 1.76 5.21 ;
      RECT 3.36 1.16 3.57 5.21 ;
      RECT 3.77 1.16 3.98 5.21 ;
      RECT 6.41 1.16 6.62 5.21 ;
      RECT 7.835 1.16 8.045 5.21 ;
      RECT 9.665 1.16 9.875 5.21 ;
      RECT 13.135 1.16 13.345 5.21 ;
      RECT 15.995 1.16 16.205 3.29 ;
      RECT 18.635 1.16 18.845 3.29 ;
      RECT 19.115 1.16 19.325 3.29 ;
      RECT 21.755 1.16 21.965 3.29 ;
      RECT 22.19 1.16 22.4 3.29 ;
      RECT 24.83 1.16 25.04 3.29 ;
      RECT 0.54 1.37 0.95 1.53 ;
      RECT 2.77 1.37 3.18 1.53 ;
      RECT 4.16 1.37 4.57 1.53 ;
      RECT 4.99 1.37 5.4 1.53 ;
      RECT 5.82 1.37 6.23 1.53 ;
      RECT 7.245 1.37 7.655 1.53 ;
      RECT 10.055 1.37 10.465 1.53 ;
      RECT 10.885 1.37 11.295 1.53 ;
      RECT 11.715 1.37 12.125 1.53 ;
      RECT 12.545 1.37 12.955 1.53 ;
      RECT 16.385 1.37 16.795 1.53 ;
      RECT 17.215 1.37 17.625 1.53 ;
      RECT 18.045 1.37 18.455 1.53 ;
      RECT 19.505 1.37 19.915 1.53 ;
      RECT 20.335 1.37 20.745 1.53 ;
      RECT 23.41 1.37 23.82 1.53 ;
      RECT 24.24 1.37 24.65 1.53 ;
      RECT 0.64 1.53 0.85 1.81 ;
      RECT 2.86 1.53 3.07 4.84 ;
      RECT 4.27 1.53 4.48 4.84 ;
      RECT 5.075 1.53 5.285 4.84 ;
      RECT 5.92 1.53 6.13 1.81 ;
      RECT 7.345 1.53 7.555 1.81 ;
      RECT 10.165 1.53 10.375 4.84 ;
      RECT 10.975 1.53 11.185 4.84 ;
      RECT 11.815 1.53 12.025 1.81 ;
      RECT 12.645 1.53 12.855 1.81 ;
      RECT 16.495 1.53 16.705 2.92 ;
      RECT 17.3 1.53 17.51 2.92 ;
      RECT 18.145 1.53 18.355 1.81 ;
      RECT 19.605 1.53 19.815 1.81 ;
      RECT 20.445 1.53 20.655 2.92 ;
      RECT 23.495 1.53 23.705 2.92 ;
      RECT 24.34 1.53 24.55 1.81 ;
      RECT 8.665 1.87 9.075 2.03 ;
      RECT 8.765 2.03 8.975 3.84 ;
      RECT 18.07 2.64 18.28 2.92 ;
      RECT 19.68 2.64 19.89 2.92 ;
      RECT 24.265 2.64 24.475 2.92 ;
      RECT 16.435 2.92 16.795 3.08 ;
      RECT 17.215 2.92 17.575 3.08 ;
      RECT 17.995 2.92 18.355 3.08 ;
      RECT 19.605 2.92 19.965 3.08 ;
      RECT 20.385 2.92 20.745 3.08 ;
      RECT 23.41 2.92 23.77 3.08 ;
      RECT 24.19 2.92 24.55 3.08 ;
      RECT 15.515 3.17 15.815 4.33 ;
      RECT 15.995 3.29 16.355 3.59 ;
      RECT 16.875 3.29 17.135 4.33 ;
      RECT 18.435 3.29 18.845 3.59 ;
      RECT 19.115 3.29 19.525 3.59 ;
      RECT 20.825 3.29 21.085 4.33 ;
      RECT 21.605 3.29 21.965 3.59 ;
      RECT 22.19 3.29 22.55 3.59 ;
      RECT 23.07 3.29 23.33 4.6 ;
      RECT 24.63 3.29 25.04 3.59 ;
      RECT 16.095 3.59 16.355 4.15 ;
      RECT 18.435 3.59 18.695 4.15 ;
      RECT 19.265 3.59 19.525 4.15 ;
      RECT 21.605 3.59 21.865 4.15 ;
      RECT 22.29 3.59 22.55 4.15 ;
      RECT 24.63 3.59 24.89 4.15 ;
      RECT 8.69 3.84 9.05 4 ;
      RECT 15.515 4.33 23.07 4.6 ;
      RECT 0.64 4.56 0.85 4.84 ;
      RECT 5.845 4.56 6.055 4.84 ;
      RECT 7.345 4.56 7.555 4.84 ;
      RECT 11.74 4.56 11.95 4.84 ;
      RECT 12.52 4.56 12.73 4.84 ;
      RECT 0.565 4.84 0.925 5 ;
      RECT 2.77 4.84 3.13 5 ;
      RECT 4.21 4.84 4.57 5 ;
      RECT 4.99 4.84 5.35 5 ;
      RECT 5.77 4.84 6.13 5 ;
      RECT 7.27 4.84 7.63 5 ;
      RECT 10.105 4.84 10.465 5 ;
      RECT 10.885 4.84 11.245 5 ;
      RECT 11.665 4.84 12.025 5 ;
      RECT 12.445 4.84 12.805 5 ;
      RECT 0.15 5.21 0.485 5.51 ;
      RECT 1.005 5.21 1.34 5.51 ;
      RECT 1.55 5.21 1.91 5.51 ;
      RECT 3.21 5.21 3.57 5.51 ;
      RECT 3.77 5.21 4.13 5.51 ;
      RECT 6.21 5.21 6.62 5.51 ;
      RECT 7.71 5.21 8.045 5.51 ;
      RECT 9.665 5.21 10.025 5.51 ;
      RECT 12.885 5.21 13.345 5.51 ;
      RECT 0.225 5.51 0.485 6.07 ;
      RECT 1.005 5.51 1.265 6.07 ;
      RECT 1.65 5.51 1.91 6.07 ;
      RECT 3.21 5.51 3.47 6.07 ;
      RECT 3.87 5.51 4.13 6.07 ;
      RECT 6.21 5.51 6.47 6.07 ;
      RECT 7.71 5.51 7.97 6.07 ;
      RECT 9.765 5.51 10.025 6.07 ;
      RECT 12.885 5.51 13.145 6.07 ;
    LAYER Metal2 ;
      RECT 22.195 0.45 22.395 1.18 ;
      RECT 11.82 0.485 12.02 1.66 ;
      RECT 1.555 0.685 1.755 1.415 ;
      RECT 2.865 0.905 3.065 1.66 ;
      RECT 7.35 0.905 7.55 1.66 ;
      RECT 12.65 0.905 12.85 1.66 ;
      RECT 19.61 0.905 19.81 1.66 ;
      RECT 3.365 1.105 3.565 1.835 ;
      RECT 21.76 1.105 21.96 1.835 ;
      RECT 0.645 1.125 0.845 1.855 ;
      RECT 5.925 1.125 6.125 1.855 ;
      RECT 18.15 1.125 18.35 1.855 ;
      RECT 24.345 1.335 24.545 2.065 ;
      RECT 4.275 1.525 4.475 2.255 ;
      RECT 6.415 1.525 6.615 2.255 ;
      RECT 7.84 1.525 8.04 2.255 ;
      RECT 0.155 1.945 0.355 2.675 ;
      RECT 3.775 1.945 3.975 2.675 ;
      RECT 5.08 1.945 5.28 2.675 ;
      RECT 16.5 1.945 16.7 2.675 ;
      RECT 18.64 1.945 18.84 2.675 ;
      RECT 19.12 1.945 19.32 2.675 ;
      RECT 23.5 1.945 23.7 2.675 ;
      RECT 1.135 2.365 1.335 3.095 ;
      RECT 8.77 2.365 8.97 3.095 ;
      RECT 10.17 2.365 10.37 3.095 ;
      RECT 13.14 2.365 13.34 3.095 ;
      RECT 20.45 2.365 20.65 3.095 ;
      RECT 24.835 2.365 25.035 3.095 ;
      RECT 17.305 2.79 17.505 5.815 ;
      RECT 18.075 2.79 18.275 4.135 ;
      RECT 19.685 2.79 19.885 4.975 ;
      RECT 24.27 2.79 24.47 5.395 ;
      RECT 15.565 2.995 15.765 3.725 ;
      RECT 16 3.3 16.2 5.815 ;
      RECT 21.76 3.3 21.96 4.975 ;
      RECT 22.195 3.3 22.395 5.395 ;
      RECT 9.67 3.625 9.87 4.355 ;
      RECT 10.98 3.625 11.18 4.355 ;
      RECT 11.745 4.265 11.945 5 ;
      RECT 1.555 4.465 1.755 5.195 ;
      RECT 2.865 4.465 3.065 5.195 ;
      RECT 0.645 4.475 0.845 5.205 ;
      RECT 5.85 4.475 6.05 5.205 ;
      RECT 7.35 4.685 7.55 5.415 ;
      RECT 12.525 4.685 12.725 5.415 ;
      RECT 3.365 4.885 3.565 5.615 ;
    LAYER Metal3 ;
      RECT 11.775 0.53 22.44 0.73 ;
      RECT 1.51 0.95 12.895 1.15 ;
      RECT 19.565 0.95 21.505 1.15 ;
      RECT 0.6 1.37 6.17 1.57 ;
      RECT 18.105 1.37 22.005 1.57 ;
      RECT 4.23 1.79 8.085 1.99 ;
      RECT 22.655 1.79 24.59 1.99 ;
      RECT 0.11 2.21 5.325 2.41 ;
      RECT 16.455 2.21 23.745 2.41 ;
      RECT 1.09 2.63 25.08 2.83 ;
      RECT 9.625 3.89 11.225 4.09 ;
      RECT 18.03 3.89 21.505 4.09 ;
      RECT 11.7 4.31 22.945 4.51 ;
      RECT 0.6 4.73 6.095 4.93 ;
      RECT 19.64 4.73 22.005 4.93 ;
      RECT 3.32 5.15 12.77 5.35 ;
      RECT 22.15 5.15 24.515 5.35 ;
      RECT 15.955 5.57 17.55 5.77 ;
    LAYER Via1 ;
      RECT 22.2 0.91 22.39 1.1 ;
      RECT 1.56 0.955 1.75 1.145 ;
      RECT 3.37 1.375 3.56 1.565 ;
      RECT 21.765 1.375 21.955 1.565 ;
      RECT 0.65 1.42 0.84 1.61 ;
      RECT 2.87 1.42 3.06 1.61 ;
      RECT 5.93 1.42 6.12 1.61 ;
      RECT 7.355 1.42 7.545 1.61 ;
      RECT 11.825 1.42 12.015 1.61 ;
      RECT 12.655 1.42 12.845 1.61 ;
      RECT 18.155 1.42 18.345 1.61 ;
      RECT 19.615 1.42 19.805 1.61 ;
      RECT 21.265 1.42 21.455 1.61 ;
      RECT 24.35 1.42 24.54 1.61 ;
      RECT 4.28 1.795 4.47 1.985 ;
      RECT 6.42 1.795 6.61 1.985 ;
      RECT 7.845 1.795 8.035 1.985 ;
      RECT 22.705 1.795 22.895 1.985 ;
      RECT 0.16 2.215 0.35 2.405 ;
      RECT 3.78 2.215 3.97 2.405 ;
      RECT 5.085 2.215 5.275 2.405 ;
      RECT 16.505 2.215 16.695 2.405 ;
      RECT 18.645 2.215 18.835 2.405 ;
      RECT 19.125 2.215 19.315 2.405 ;
      RECT 23.505 2.215 23.695 2.405 ;
      RECT 1.14 2.635 1.33 2.825 ;
      RECT 8.775 2.635 8.965 2.825 ;
      RECT 10.175 2.635 10.365 2.825 ;
      RECT 13.145 2.635 13.335 2.825 ;
      RECT 20.455 2.635 20.645 2.825 ;
      RECT 24.84 2.635 25.03 2.825 ;
      RECT 17.31 2.84 17.5 3.03 ;
      RECT 18.08 2.84 18.27 3.03 ;
      RECT 19.69 2.84 19.88 3.03 ;
      RECT 21.265 2.84 21.455 3.03 ;
      RECT 22.705 2.84 22.895 3.03 ;
      RECT 24.275 2.84 24.465 3.03 ;
      RECT 15.57 3.265 15.76 3.455 ;
      RECT 16.005 3.35 16.195 3.54 ;
      RECT 21.765 3.35 21.955 3.54 ;
      RECT 22.2 3.35 22.39 3.54 ;
      RECT 9.675 3.895 9.865 4.085 ;
      RECT 10.985 3.895 11.175 4.085 ;
      RECT 1.56 4.735 1.75 4.925 ;
      RECT 2.87 4.735 3.06 4.925 ;
      RECT 0.65 4.76 0.84 4.95 ;
      RECT 5.855 4.76 6.045 4.95 ;
      RECT 7.355 4.76 7.545 4.95 ;
      RECT 11.75 4.76 11.94 4.95 ;
      RECT 12.53 4.76 12.72 4.95 ;
      RECT 3.37 5.155 3.56 5.345 ;
    LAYER Via2 ;
      RECT 11.825 0.535 12.015 0.725 ;
      RECT 22.2 0.535 22.39 0.725 ;
      RECT 1.56 0.955 1.75 1.145 ;
      RECT 2.87 0.955 3.06 1.145 ;
      RECT 7.355 0.955 7.545 1.145 ;
      RECT 12.655 0.955 12.845 1.145 ;
      RECT 19.615 0.955 19.805 1.145 ;
      RECT 21.265 0.955 21.455 1.145 ;
      RECT 0.65 1.375 0.84 1.565 ;
      RECT 3.37 1.375 3.56 1.565 ;
      RECT 5.93 1.375 6.12 1.565 ;
      RECT 18.155 1.375 18.345 1.565 ;
      RECT 21.765 1.375 21.955 1.565 ;
      RECT 4.28 1.795 4.47 1.985 ;
      RECT 6.42 1.795 6.61 1.985 ;
      RECT 7.845 1.795 8.035 1.985 ;
      RECT 22.705 1.795 22.895 1.985 ;
      RECT 24.35 1.795 24.54 1.985 ;
      RECT 0.16 2.215 0.35 2.405 ;
      RECT 3.78 2.215 3.97 2.405 ;
      RECT 5.085 2.215 5.275 2.405 ;
      RECT 16.505 2.215 16.695 2.405 ;
      RECT 18.645 2.215 18.835 2.405 ;
      RECT 19.125 2.215 19.315 2.405 ;
      RECT 23.505 2.215 23.695 2.405 ;
      RECT 1.14 2.635 1.33 2.825 ;
      RECT 8.775 2.635 8.965 2.825 ;
      RECT 10.175 2.635 10.365 2.825 ;
      RECT 13.145 2.635 13.335 2.825 ;
      RECT 20.455 2.635 20.645 2.825 ;
      RECT 24.84 2.635 25.03 2.825 ;
      RECT 15.57 3.265 15.76 3.455 ;
      RECT 9.675 3.895 9.865 4.085 ;
      RECT 10.985 3.895 11.175 4.085 ;
      RECT 18.08 3.895 18.27 4.085 ;
      RECT 21.265 3.895 21.455 4.085 ;
      RECT 11.75 4.315 11.94 4.505 ;
      RECT 22.705 4.315 22.895 4.505 ;
      RECT 0.65 4.735 0.84 4.925 ;
      RECT 1.56 4.735 1.75 4.925 ;
      RECT 2.87 4.735 3.06 4.925 ;
      RECT 5.855 4.735 6.045 4.925 ;
      RECT 19.69 4.735 19.88 4.925 ;
      RECT 21.765 4.735 21.955 4.925 ;
      RECT 3.37 5.155 3.56 5.345 ;
      RECT 7.355 5.155 7.545 5.345 ;
      RECT 12.53 5.155 12.72 5.345 ;
      RECT 22.2 5.155 22.39 5.345 ;
      RECT 24.275 5.155 24.465 5.345 ;
      RECT 16.005 5.575 16.195 5.765 ;
      RECT 17.31 5.575 17.5 5.765 ;
  END
END HVRETDFF_X1
END LIBRARY
