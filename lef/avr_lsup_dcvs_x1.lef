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
  SIZE 21.12 BY 9.24 ;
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
        RECT 16.41 0.4 16.71 1.91 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 21.12 9.46 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.41 21.12 4.83 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.43 0.22 4.59 1.25 ;
      RECT 0.92 0.22 1.08 1.55 ;
      POLYGON 1.75 0.95 1.75 1.62 1.725 1.62 1.725 1.91 1.935 1.91 1.935 1.62 1.91 1.62 1.91 0.95 ;
      POLYGON 2.26 0.95 2.26 1.62 2.235 1.62 2.235 1.91 2.26 1.91 2.26 2.45 2.42 2.45 2.42 1.91 2.445 1.91 2.445 1.62 2.42 1.62 2.42 0.95 ;
      RECT 3.09 0.22 3.25 2.45 ;
      POLYGON 3.92 0.95 3.92 2.03 3.895 2.03 3.895 2.32 3.92 2.32 3.92 2.45 4.08 2.45 4.08 2.32 4.105 2.32 4.105 2.03 4.08 2.03 4.08 0.95 ;
      RECT 16.48 1.91 16.64 2.45 ;
      RECT 17.31 0.22 17.47 2.45 ;
      POLYGON 5.26 0.95 5.26 2.44 5.235 2.44 5.235 2.73 5.445 2.73 5.445 2.44 5.42 2.44 5.42 0.95 ;
      POLYGON 1.335 2.195 1.335 2.44 1.31 2.44 1.31 2.73 1.335 2.73 1.335 2.89 1.495 2.89 1.495 2.73 1.52 2.73 1.52 2.44 1.495 2.44 1.495 2.195 ;
      POLYGON 16.87 2.03 16.87 2.32 16.895 2.32 16.895 2.89 17.055 2.89 17.055 2.32 17.08 2.32 17.08 2.03 ;
      POLYGON 18.8 0.95 18.8 2.63 18.31 2.63 18.31 2.89 18.96 2.89 18.96 0.95 ;
      POLYGON 19.78 0.95 19.78 1.555 19.755 1.555 19.755 1.845 19.78 1.845 19.78 2.63 19.29 2.63 19.29 2.89 19.94 2.89 19.94 1.845 19.965 1.845 19.965 1.555 19.94 1.555 19.94 0.95 ;
      POLYGON 11.285 1.62 11.285 1.91 11.31 1.91 11.31 3.2 11.47 3.2 11.47 1.91 11.495 1.91 11.495 1.62 ;
      POLYGON 7.235 1.62 7.235 1.91 7.26 1.91 7.26 3.21 7.42 3.21 7.42 1.91 7.445 1.91 7.445 1.62 ;
      POLYGON 6.44 1.14 6.44 1.44 8.64 1.44 8.64 3.21 8.8 3.21 8.8 1.44 10.53 1.44 10.53 3.2 10.69 3.2 10.69 1.44 15.18 1.44 15.18 1.14 ;
      POLYGON 9.995 2.03 9.995 2.32 10.02 2.32 10.02 3.21 10.18 3.21 10.18 2.32 10.205 2.32 10.205 2.03 ;
      POLYGON 11.795 2.44 11.795 2.73 11.82 2.73 11.82 3.21 11.98 3.21 11.98 2.73 12.005 2.73 12.005 2.44 ;
      POLYGON 3.505 2.63 3.505 2.85 3.48 2.85 3.48 3.14 3.505 3.14 3.505 3.325 3.665 3.325 3.665 3.14 3.69 3.14 3.69 2.85 3.665 2.85 3.665 2.63 ;
      POLYGON 4.845 2.63 4.845 2.85 4.82 2.85 4.82 3.14 4.845 3.14 4.845 3.325 5.005 3.325 5.005 3.14 5.03 3.14 5.03 2.85 5.005 2.85 5.005 2.63 ;
      POLYGON 2.675 2.63 2.675 3.26 2.65 3.26 2.65 3.55 2.86 3.55 2.86 3.26 2.835 3.26 2.835 2.63 ;
      POLYGON 14.2 2.95 14.2 3.26 14.175 3.26 14.175 3.55 14.385 3.55 14.385 3.26 14.36 3.26 14.36 2.95 ;
      POLYGON 17.82 0.95 17.82 3.26 17.795 3.26 17.795 3.55 18.005 3.55 18.005 3.26 17.98 3.26 17.98 0.95 ;
      POLYGON 7.925 2.03 7.925 2.32 7.95 2.32 7.95 3.58 8.11 3.58 8.11 2.32 8.135 2.32 8.135 2.03 ;
      POLYGON 9.305 1.62 9.305 1.91 9.33 1.91 9.33 3.58 9.49 3.58 9.49 1.91 9.515 1.91 9.515 1.62 ;
      POLYGON 10.895 2.03 10.895 2.32 10.92 2.32 10.92 3.58 11.08 3.58 11.08 2.32 11.105 2.32 11.105 2.03 ;
      POLYGON 12.985 2.85 12.985 3.14 13.01 3.14 13.01 3.58 13.17 3.58 13.17 3.14 13.195 3.14 13.195 2.85 ;
      RECT 6.44 3.84 15.18 4.14 ;
      RECT 0.58 0.22 0.74 5.11 ;
      RECT 0.09 5.64 0.39 5.94 ;
      RECT 1.53 5.64 21.03 5.94 ;
      RECT 0.09 6.42 0.39 6.72 ;
      RECT 1.53 6.42 21.03 6.72 ;
      RECT 1.05 3.26 1.35 8.25 ;
      RECT 0.58 7.25 0.74 9.02 ;
    LAYER Metal2 ;
      RECT 1.685 1.665 9.555 1.865 ;
      RECT 11.245 1.665 16.705 1.865 ;
      RECT 3.855 2.075 17.12 2.275 ;
      RECT 1.27 2.485 12.045 2.685 ;
      RECT 1.055 3.305 2.9 3.505 ;
      RECT 14.135 3.305 18.045 3.505 ;
      RECT 14.95 3.845 15.15 4.765 ;
      RECT 19.76 1.555 19.96 4.765 ;
      POLYGON 0.575 2.895 0.575 3.095 0.62 3.095 0.62 5.58 0.82 5.58 0.82 3.095 13.235 3.095 13.235 2.895 ;
  END
END avr_lsup_dcvs_x1

END LIBRARY
