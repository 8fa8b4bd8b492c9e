# ==============================================================================
# avr_lsup_x1.lef  LEF abstract, written by avrel/lef.py from the GDS
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_lsup_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avr_lsup_x1 0 0 ;
  SIZE 24.96 BY 9.24 ;
  SYMMETRY X Y ;
  SITE avrel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 5.29 0.87 7.07 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.85 0.4 18.15 1.85 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 24.96 9.46 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.41 24.96 4.83 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.43 0.22 4.59 1.25 ;
      RECT 0.92 0.22 1.08 1.55 ;
      POLYGON 5.26 0.95 5.26 1.62 5.235 1.62 5.235 1.91 5.445 1.91 5.445 1.62 5.42 1.62 5.42 0.95 ;
      RECT 3.09 0.22 3.25 2.45 ;
      POLYGON 3.92 0.95 3.92 2.03 3.895 2.03 3.895 2.32 3.92 2.32 3.92 2.45 4.08 2.45 4.08 2.32 4.105 2.32 4.105 2.03 4.08 2.03 4.08 0.95 ;
      RECT 18.75 0.22 18.91 2.45 ;
      RECT 21.13 0.22 21.29 2.45 ;
      POLYGON 1.75 0.95 1.75 2.44 1.725 2.44 1.725 2.73 1.935 2.73 1.935 2.44 1.91 2.44 1.91 0.95 ;
      POLYGON 2.26 0.95 2.26 2.44 2.235 2.44 2.235 2.73 2.445 2.73 2.445 2.44 2.42 2.44 2.42 0.95 ;
      POLYGON 17.92 1.85 17.92 2.44 17.895 2.44 17.895 2.73 18.105 2.73 18.105 2.44 18.08 2.44 18.08 1.85 ;
      POLYGON 1.31 1.62 1.31 1.91 1.335 1.91 1.335 2.89 1.495 2.89 1.495 1.91 1.52 1.91 1.52 1.62 ;
      POLYGON 18.31 2.03 18.31 2.32 18.335 2.32 18.335 2.89 18.495 2.89 18.495 2.32 18.52 2.32 18.52 2.03 ;
      POLYGON 22.62 0.95 22.62 2.63 22.13 2.63 22.13 2.89 22.78 2.89 22.78 0.95 ;
      POLYGON 23.6 0.95 23.6 1.555 23.575 1.555 23.575 1.845 23.6 1.845 23.6 2.63 23.11 2.63 23.11 2.89 23.76 2.89 23.76 1.845 23.785 1.845 23.785 1.555 23.76 1.555 23.76 0.95 ;
      POLYGON 12.61 2.26 12.61 2.44 12.585 2.44 12.585 2.73 12.61 2.73 12.61 3.2 12.77 3.2 12.77 2.73 12.795 2.73 12.795 2.44 12.77 2.44 12.77 2.26 ;
      POLYGON 7.235 2.44 7.235 2.73 7.26 2.73 7.26 3.21 7.42 3.21 7.42 2.73 7.445 2.73 7.445 2.44 ;
      POLYGON 6.44 1.14 6.44 1.44 9.29 1.44 9.29 3.21 9.45 3.21 9.45 1.44 11.83 1.44 11.83 3.2 11.99 3.2 11.99 1.44 16.48 1.44 16.48 1.14 ;
      POLYGON 11.295 2.03 11.295 2.32 11.32 2.32 11.32 3.21 11.48 3.21 11.48 2.32 11.505 2.32 11.505 2.03 ;
      POLYGON 13.095 1.62 13.095 1.91 13.12 1.91 13.12 3.21 13.28 3.21 13.28 1.91 13.305 1.91 13.305 1.62 ;
      POLYGON 3.505 2.63 3.505 2.85 3.48 2.85 3.48 3.14 3.505 3.14 3.505 3.325 3.665 3.325 3.665 3.14 3.69 3.14 3.69 2.85 3.665 2.85 3.665 2.63 ;
      POLYGON 4.845 2.63 4.845 2.85 4.82 2.85 4.82 3.14 4.845 3.14 4.845 3.325 5.005 3.325 5.005 3.14 5.03 3.14 5.03 2.85 5.005 2.85 5.005 2.63 ;
      POLYGON 2.675 2.63 2.675 3.26 2.65 3.26 2.65 3.55 2.86 3.55 2.86 3.26 2.835 3.26 2.835 2.63 ;
      POLYGON 15.5 2.95 15.5 3.26 15.475 3.26 15.475 3.55 15.685 3.55 15.685 3.26 15.66 3.26 15.66 2.95 ;
      POLYGON 19.94 2.63 19.94 3.26 19.915 3.26 19.915 3.55 20.125 3.55 20.125 3.26 20.1 3.26 20.1 2.63 ;
      POLYGON 21.64 0.95 21.64 3.26 21.615 3.26 21.615 3.55 21.825 3.55 21.825 3.26 21.8 3.26 21.8 0.95 ;
      POLYGON 7.65 2.885 7.65 3.26 7.625 3.26 7.625 3.55 7.65 3.55 7.65 3.58 7.81 3.58 7.81 3.55 7.835 3.55 7.835 3.26 7.81 3.26 7.81 2.885 ;
      POLYGON 8.575 2.03 8.575 2.32 8.6 2.32 8.6 3.58 8.76 3.58 8.76 2.32 8.785 2.32 8.785 2.03 ;
      POLYGON 9.955 2.44 9.955 2.73 9.98 2.73 9.98 3.58 10.14 3.58 10.14 2.73 10.165 2.73 10.165 2.44 ;
      POLYGON 10.905 2.85 10.905 3.14 10.93 3.14 10.93 3.58 11.09 3.58 11.09 3.14 11.115 3.14 11.115 2.85 ;
      POLYGON 12.195 2.03 12.195 2.32 12.22 2.32 12.22 3.58 12.38 3.58 12.38 2.32 12.405 2.32 12.405 2.03 ;
      POLYGON 14.285 2.85 14.285 3.14 14.31 3.14 14.31 3.58 14.47 3.58 14.47 3.14 14.495 3.14 14.495 2.85 ;
      RECT 6.44 3.84 16.48 4.14 ;
      RECT 0.58 0.22 0.74 5.11 ;
      RECT 0.09 5.64 0.39 5.94 ;
      RECT 1.53 5.64 24.87 5.94 ;
      RECT 0.09 6.42 0.39 6.72 ;
      RECT 1.53 6.42 24.87 6.72 ;
      RECT 1.05 3.26 1.35 8.25 ;
      RECT 0.58 7.25 0.74 9.02 ;
    LAYER Metal2 ;
      RECT 1.27 1.665 13.345 1.865 ;
      RECT 3.855 2.075 18.56 2.275 ;
      RECT 1.685 2.485 10.205 2.685 ;
      RECT 12.545 2.485 18.145 2.685 ;
      RECT 1.055 3.305 7.875 3.505 ;
      RECT 15.435 3.305 21.865 3.505 ;
      RECT 16.25 3.845 16.45 4.765 ;
      RECT 23.58 1.555 23.78 4.765 ;
      POLYGON 0.575 2.895 0.575 3.095 0.62 3.095 0.62 5.58 0.82 5.58 0.82 3.095 14.535 3.095 14.535 2.895 ;
  END
END avr_lsup_x1

END LIBRARY
