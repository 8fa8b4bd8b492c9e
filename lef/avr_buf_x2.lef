# ==============================================================================
# avr_buf_x2.lef  LEF abstract, written by avrel/lef.py from the GDS
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avr_buf_x2 0 0 ;
  SIZE 3.36 BY 9.24 ;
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
        RECT 2.01 4.31 2.31 8.68 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 3.36 9.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.58 0.22 0.74 5.11 ;
      RECT 1.6 0.22 1.76 5.11 ;
      RECT 2.62 0.22 2.78 5.11 ;
      RECT 0.09 5.64 0.39 5.94 ;
      RECT 2.49 5.64 3.27 5.94 ;
      RECT 0.09 6.42 0.39 6.72 ;
      RECT 2.49 6.42 3.27 6.72 ;
      POLYGON 1.09 4.31 1.09 8.75 1.25 8.75 1.25 6.26 1.55 6.26 1.55 7.07 1.81 7.07 1.81 5.29 1.55 5.29 1.55 6.1 1.25 6.1 1.25 4.31 ;
      RECT 0.58 7.25 0.74 9.02 ;
      RECT 1.6 7.25 1.76 9.02 ;
      RECT 2.62 7.25 2.78 9.02 ;
  END
END avr_buf_x2

END LIBRARY
