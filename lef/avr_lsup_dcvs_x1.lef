# ==============================================================================
# avr_lsup_dcvs_x1.lef  LEF abstract, written by avrel/lef.py from the GDS
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_lsup_dcvs_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avr_lsup_dcvs_x1 0 0 ;
  SIZE 23.52 BY 9.24 ;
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
        RECT 16.41 0.4 16.71 1.85 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 23.52 9.46 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.41 23.52 4.83 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 23.52 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.43 0.22 4.59 1.25 ;
      RECT 0.92 0.22 1.08 1.55 ;
      POLYGON 5.26 0.95 5.26 1.62 5.235 1.62 5.235 1.91 5.445 1.91 5.445 1.62 5.42 1.62 5.42 0.95 ;
      RECT 3.09 0.22 3.25 2.45 ;
      POLYGON 3.92 0.95 3.92 2.03 3.895 2.03 3.895 2.32 3.92 2.32 3.92 2.45 4.08 2.45 4.08 2.32 4.105 2.32 4.105 2.03 4.08 2.03 4.08 0.95 ;
      RECT 17.31 0.22 17.47 2.45 ;
      RECT 19.69 0.22 19.85 2.45 ;
      POLYGON 1.75 0.95 1.75 2.44 1.725 2.44 1.725 2.73 1.935 2.73 1.935 2.44 1.91 2.44 1.91 0.95 ;
      POLYGON 2.26 0.95 2.26 2.44 2.235 2.44 2.235 2.73 2.445 2.73 2.445 2.44 2.42 2.44 2.42 0.95 ;
      POLYGON 16.48 1.85 16.48 2.44 16.455 2.44 16.455 2.73 16.665 2.73 16.665 2.44 16.64 2.44 16.64 1.85 ;
      POLYGON 1.31 1.62 1.31 1.91 1.335 1.91 1.335 2.89 1.495 2.89 1.495 1.91 1.52 1.91 1.52 1.62 ;
      POLYGON 16.87 2.03 16.87 2.32 16.895 2.32 16.895 2.89 17.055 2.89 17.055 2.32 17.08 2.32 17.08 2.03 ;
      POLYGON 21.18 0.95 21.18 2.63 20.69 2.63 20.69 2.89 21.34 2.89 21.34 0.95 ;
      POLYGON 22.16 0.95 22.16 1.555 22.135 1.555 22.135 1.845 22.16 1.845 22.16 2.63 21.67 2.63 21.67 2.89 22.32 2.89 22.32 1.845 22.345 1.845 22.345 1.555 22.32 1.555 22.32 0.95 ;
      POLYGON 11.31 2.26 11.31 2.44 11.285 2.44 11.285 2.73 11.31 2.73 11.31 3.2 11.47 3.2 11.47 2.73 11.495 2.73 11.495 2.44 11.47 2.44 11.47 2.26 ;
      POLYGON 7.235 2.44 7.235 2.73 7.26 2.73 7.26 3.21 7.42 3.21 7.42 2.73 7.445 2.73 7.445 2.44 ;
      POLYGON 6.44 1.14 6.44 1.44 8.64 1.44 8.64 3.21 8.8 3.21 8.8 1.44 10.53 1.44 10.53 3.2 10.69 3.2 10.69 1.44 15.18 1.44 15.18 1.14 ;
      POLYGON 9.995 2.03 9.995 2.32 10.02 2.32 10.02 3.21 10.18 3.21 10.18 2.32 10.205 2.32 10.205 2.03 ;
      POLYGON 11.795 1.62 11.795 1.91 11.82 1.91 11.82 3.21 11.98 3.21 11.98 1.91 12.005 1.91 12.005 1.62 ;
      POLYGON 3.505 2.63 3.505 2.85 3.48 2.85 3.48 3.14 3.505 3.14 3.505 3.325 3.665 3.325 3.665 3.14 3.69 3.14 3.69 2.85 3.665 2.85 3.665 2.63 ;
      POLYGON 4.845 2.63 4.845 2.85 4.82 2.85 4.82 3.14 4.845 3.14 4.845 3.325 5.005 3.325 5.005 3.14 5.03 3.14 5.03 2.85 5.005 2.85 5.005 2.63 ;
      POLYGON 2.675 2.63 2.675 3.26 2.65 3.26 2.65 3.55 2.86 3.55 2.86 3.26 2.835 3.26 2.835 2.63 ;
      POLYGON 14.2 2.95 14.2 3.26 14.175 3.26 14.175 3.55 14.385 3.55 14.385 3.26 14.36 3.26 14.36 2.95 ;
      POLYGON 18.5 2.63 18.5 3.26 18.475 3.26 18.475 3.55 18.685 3.55 18.685 3.26 18.66 3.26 18.66 2.63 ;
      POLYGON 20.2 0.95 20.2 3.26 20.175 3.26 20.175 3.55 20.385 3.55 20.385 3.26 20.36 3.26 20.36 0.95 ;
      POLYGON 7.925 2.03 7.925 2.32 7.95 2.32 7.95 3.58 8.11 3.58 8.11 2.32 8.135 2.32 8.135 2.03 ;
      POLYGON 9.305 2.44 9.305 2.73 9.33 2.73 9.33 3.58 9.49 3.58 9.49 2.73 9.515 2.73 9.515 2.44 ;
      POLYGON 10.895 2.03 10.895 2.32 10.92 2.32 10.92 3.58 11.08 3.58 11.08 2.32 11.105 2.32 11.105 2.03 ;
      POLYGON 12.985 2.85 12.985 3.14 13.01 3.14 13.01 3.58 13.17 3.58 13.17 3.14 13.195 3.14 13.195 2.85 ;
      RECT 6.44 3.84 15.18 4.14 ;
      RECT 0.58 0.22 0.74 5.11 ;
      RECT 0.09 5.64 0.39 5.94 ;
      RECT 1.53 5.64 23.43 5.94 ;
      RECT 0.09 6.42 0.39 6.72 ;
      RECT 1.53 6.42 23.43 6.72 ;
      RECT 1.05 3.26 1.35 8.25 ;
      RECT 0.58 7.25 0.74 9.02 ;
    LAYER Metal2 ;
      RECT 1.27 1.665 12.045 1.865 ;
      RECT 3.855 2.075 17.12 2.275 ;
      RECT 1.685 2.485 9.555 2.685 ;
      RECT 11.245 2.485 16.705 2.685 ;
      RECT 1.055 3.305 2.9 3.505 ;
      RECT 14.135 3.305 20.425 3.505 ;
      RECT 14.95 3.845 15.15 4.765 ;
      RECT 22.14 1.555 22.34 4.765 ;
      POLYGON 0.575 2.895 0.575 3.095 0.62 3.095 0.62 5.58 0.82 5.58 0.82 3.095 13.235 3.095 13.235 2.895 ;
  END
END avr_lsup_dcvs_x1

END LIBRARY
