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
        RECT 2.01 3.94 2.31 7.07 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 4.35 1.83 7.07 ;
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
      POLYGON 2.995 1.66 2.995 1.855 2.97 1.855 2.97 2.145 3.18 2.145 3.18 1.855 3.155 1.855 3.155 1.66 ;
      POLYGON 5.46 0.5 5.46 1.855 5.435 1.855 5.435 2.145 5.645 2.145 5.645 1.855 5.62 1.855 5.62 0.5 ;
      POLYGON 8.425 2.62 8.425 3.94 8.4 3.94 8.4 4.23 8.61 4.23 8.61 3.94 8.585 3.94 8.585 2.62 ;
      POLYGON 8.025 2.14 8.025 4.35 8 4.35 8 4.64 8.21 4.64 8.21 4.35 8.185 4.35 8.185 2.14 ;
      POLYGON 5.845 1.855 5.845 2.145 5.87 2.145 5.87 5.17 5.845 5.17 5.845 5.46 6.055 5.46 6.055 5.17 6.03 5.17 6.03 2.145 6.055 2.145 6.055 1.855 ;
      RECT 0.09 5.64 0.62 5.94 ;
      RECT 5.8 5.64 6.2 5.94 ;
      RECT 7.93 5.64 8.61 5.94 ;
      RECT 9.495 5.64 10.47 5.94 ;
      RECT 0.09 6.42 0.62 6.72 ;
      RECT 5.8 6.42 6.2 6.72 ;
      RECT 7.93 6.42 8.61 6.72 ;
      RECT 9.495 6.42 10.47 6.72 ;
      POLYGON 0.8 0.5 0.8 2.71 0.775 2.71 0.775 3 0.8 3 0.8 7.07 0.96 7.07 0.96 3 0.985 3 0.985 2.71 0.96 2.71 0.96 0.5 ;
      POLYGON 3.87 0.48 3.87 4.76 3.845 4.76 3.845 5.05 3.87 5.05 3.87 7.07 4.03 7.07 4.03 5.05 4.055 5.05 4.055 4.76 4.03 4.76 4.03 0.48 ;
      POLYGON 4.73 3.58 4.73 4.76 4.705 4.76 4.705 5.05 4.73 5.05 4.73 7.07 4.89 7.07 4.89 5.05 4.915 5.05 4.915 4.76 4.89 4.76 4.89 3.58 ;
      POLYGON 5.435 5.17 5.435 5.46 5.46 5.46 5.46 7.07 5.62 7.07 5.62 5.46 5.645 5.46 5.645 5.17 ;
      POLYGON 6.38 0.5 6.38 3.12 6.355 3.12 6.355 3.41 6.38 3.41 6.38 7.07 6.54 7.07 6.54 3.41 6.565 3.41 6.565 3.12 6.54 3.12 6.54 0.5 ;
      POLYGON 7.085 4.35 7.085 4.64 7.11 4.64 7.11 7.07 7.27 7.07 7.27 4.64 7.295 4.64 7.295 4.35 ;
      POLYGON 7.565 3.94 7.565 4.23 7.59 4.23 7.59 7.07 7.75 7.07 7.75 4.23 7.775 4.23 7.775 3.94 ;
      POLYGON 8.79 0.48 8.79 4.76 8.765 4.76 8.765 5.05 8.79 5.05 8.79 7.07 8.95 7.07 8.95 5.05 8.975 5.05 8.975 4.76 8.95 4.76 8.95 0.48 ;
      POLYGON 2.97 5.17 2.97 5.46 2.995 5.46 2.995 7.27 2.755 7.27 2.755 7.53 3.155 7.53 3.155 5.46 3.18 5.46 3.18 5.17 ;
      POLYGON 3.505 1.66 3.505 3.12 3.48 3.12 3.48 3.41 3.505 3.41 3.505 7.53 3.665 7.53 3.665 3.41 3.69 3.41 3.69 3.12 3.665 3.12 3.665 1.66 ;
      POLYGON 9.155 1.66 9.155 2.71 9.13 2.71 9.13 3 9.155 3 9.155 7.53 9.315 7.53 9.315 3 9.34 3 9.34 2.71 9.315 2.71 9.315 1.66 ;
      POLYGON 1.165 1.66 1.165 4.76 1.14 4.76 1.14 5.05 1.165 5.05 1.165 8.25 1.325 8.25 1.325 5.05 1.35 5.05 1.35 4.76 1.325 4.76 1.325 1.66 ;
      RECT 1.675 7.25 1.835 8.25 ;
      POLYGON 6.745 1.66 6.745 4.76 6.72 4.76 6.72 5.05 6.745 5.05 6.745 8.25 6.905 8.25 6.905 5.05 6.93 5.05 6.93 4.76 6.905 4.76 6.905 1.66 ;
      RECT 7.255 7.25 7.415 8.25 ;
      RECT 4.585 7.25 4.745 8.75 ;
      POLYGON 5.095 1.66 5.095 3.53 5.07 3.53 5.07 3.82 5.095 3.82 5.095 8.75 5.255 8.75 5.255 3.82 5.28 3.82 5.28 3.53 5.255 3.53 5.255 1.66 ;
      RECT 0.595 7.27 0.755 9.02 ;
      RECT 2.185 7.25 2.345 9.02 ;
      RECT 4.075 7.25 4.235 9.02 ;
      RECT 5.665 7.27 5.825 9.02 ;
      RECT 6.175 7.27 6.335 9.02 ;
      RECT 7.765 7.25 7.925 9.02 ;
      RECT 8.585 7.27 8.745 9.02 ;
    LAYER Metal2 ;
      RECT 2.93 1.9 6.095 2.1 ;
      RECT 0.735 2.755 9.38 2.955 ;
      RECT 3.44 3.165 6.605 3.365 ;
      RECT 2.495 3.575 5.32 3.775 ;
      RECT 2.015 3.985 8.65 4.185 ;
      RECT 1.535 4.395 8.25 4.595 ;
      RECT 1.1 4.805 4.095 5.005 ;
      RECT 4.665 4.805 9.015 5.005 ;
      RECT 2.93 5.215 6.095 5.415 ;
  END
END avr_c2_x1

END LIBRARY
