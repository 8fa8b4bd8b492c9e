# ==============================================================================
# avr_c2_x1.lef  LEF abstract, written by avrel/lef.py from the GDS
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_c2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avr_c2_x1 0 0 ;
  SIZE 10.56 BY 9.24 ;
  SYMMETRY X Y ;
  SITE avrel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 3.12 2.31 7.07 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 2.71 1.83 7.07 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 0.48 2.79 7.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 10.56 9.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.13 0.22 3.29 0.76 ;
      RECT 7.12 0.22 7.28 0.76 ;
      RECT 9.53 0.22 9.69 0.76 ;
      RECT 4.38 0.48 4.54 1.38 ;
      RECT 4.89 0.22 5.05 1.38 ;
      RECT 7.77 0.22 7.93 1.38 ;
      RECT 8.28 0.48 8.44 1.38 ;
      RECT 1.54 0.22 1.7 1.48 ;
      RECT 2.05 0.48 2.21 1.48 ;
      POLYGON 8.025 2.14 8.025 2.71 8 2.71 8 3 8.21 3 8.21 2.71 8.185 2.71 8.185 2.14 ;
      POLYGON 8.425 2.62 8.425 3.12 8.4 3.12 8.4 3.41 8.61 3.41 8.61 3.12 8.585 3.12 8.585 2.62 ;
      RECT 0.09 5.64 0.62 5.94 ;
      RECT 5.8 5.64 6.2 5.94 ;
      RECT 7.93 5.64 8.61 5.94 ;
      RECT 9.495 5.64 10.47 5.94 ;
      RECT 0.09 6.42 0.62 6.72 ;
      RECT 5.8 6.42 6.2 6.72 ;
      RECT 7.93 6.42 8.61 6.72 ;
      RECT 9.495 6.42 10.47 6.72 ;
      POLYGON 0.8 0.5 0.8 5.17 0.775 5.17 0.775 5.46 0.8 5.46 0.8 7.07 0.96 7.07 0.96 5.46 0.985 5.46 0.985 5.17 0.96 5.17 0.96 0.5 ;
      POLYGON 3.87 0.48 3.87 3.53 3.845 3.53 3.845 3.82 3.87 3.82 3.87 7.07 4.03 7.07 4.03 3.82 4.055 3.82 4.055 3.53 4.03 3.53 4.03 0.48 ;
      POLYGON 4.705 3.53 4.705 3.82 4.73 3.82 4.73 7.07 4.89 7.07 4.89 3.82 4.915 3.82 4.915 3.53 ;
      POLYGON 5.46 0.5 5.46 4.35 5.435 4.35 5.435 4.64 5.46 4.64 5.46 7.07 5.62 7.07 5.62 4.64 5.645 4.64 5.645 4.35 5.62 4.35 5.62 0.5 ;
      POLYGON 6.38 0.5 6.38 3.94 6.355 3.94 6.355 4.23 6.38 4.23 6.38 7.07 6.54 7.07 6.54 4.23 6.565 4.23 6.565 3.94 6.54 3.94 6.54 0.5 ;
      POLYGON 7.085 2.71 7.085 3 7.11 3 7.11 7.07 7.27 7.07 7.27 3 7.295 3 7.295 2.71 ;
      POLYGON 7.565 3.12 7.565 3.41 7.59 3.41 7.59 7.07 7.75 7.07 7.75 3.41 7.775 3.41 7.775 3.12 ;
      POLYGON 8.79 0.48 8.79 3.53 8.765 3.53 8.765 3.82 8.79 3.82 8.79 7.07 8.95 7.07 8.95 3.82 8.975 3.82 8.975 3.53 8.95 3.53 8.95 0.48 ;
      POLYGON 2.995 1.66 2.995 4.35 2.97 4.35 2.97 4.64 2.995 4.64 2.995 7.27 2.755 7.27 2.755 7.53 3.155 7.53 3.155 4.64 3.18 4.64 3.18 4.35 3.155 4.35 3.155 1.66 ;
      POLYGON 3.505 1.66 3.505 3.94 3.48 3.94 3.48 4.23 3.505 4.23 3.505 7.53 3.665 7.53 3.665 4.23 3.69 4.23 3.69 3.94 3.665 3.94 3.665 1.66 ;
      POLYGON 9.155 1.66 9.155 5.17 9.13 5.17 9.13 5.46 9.155 5.46 9.155 7.53 9.315 7.53 9.315 5.46 9.34 5.46 9.34 5.17 9.315 5.17 9.315 1.66 ;
      POLYGON 1.165 1.66 1.165 3.53 1.14 3.53 1.14 3.82 1.165 3.82 1.165 8.25 1.325 8.25 1.325 3.82 1.35 3.82 1.35 3.53 1.325 3.53 1.325 1.66 ;
      RECT 1.675 7.25 1.835 8.25 ;
      POLYGON 6.745 1.66 6.745 3.53 6.72 3.53 6.72 3.82 6.745 3.82 6.745 8.25 6.905 8.25 6.905 3.82 6.93 3.82 6.93 3.53 6.905 3.53 6.905 1.66 ;
      RECT 7.255 7.25 7.415 8.25 ;
      RECT 4.585 7.25 4.745 8.75 ;
      POLYGON 5.095 1.66 5.095 4.76 5.07 4.76 5.07 5.05 5.095 5.05 5.095 8.75 5.255 8.75 5.255 5.05 5.28 5.05 5.28 4.76 5.255 4.76 5.255 1.66 ;
      RECT 0.595 7.27 0.755 9.02 ;
      RECT 2.185 7.25 2.345 9.02 ;
      RECT 4.075 7.25 4.235 9.02 ;
      RECT 5.665 7.27 5.825 9.02 ;
      RECT 6.175 7.27 6.335 9.02 ;
      RECT 7.765 7.25 7.925 9.02 ;
      RECT 8.585 7.27 8.745 9.02 ;
    LAYER Metal2 ;
      RECT 1.535 2.755 8.25 2.955 ;
      RECT 2.015 3.165 8.65 3.365 ;
      RECT 1.1 3.575 4.095 3.775 ;
      RECT 4.665 3.575 9.015 3.775 ;
      RECT 3.44 3.985 6.605 4.185 ;
      RECT 2.93 4.395 5.685 4.595 ;
      RECT 2.495 4.805 5.32 5.005 ;
      RECT 0.735 5.215 9.38 5.415 ;
  END
END avr_c2_x1

END LIBRARY
