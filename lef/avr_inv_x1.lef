# ==============================================================================
# avr_inv_x1.lef  LEF abstract, written by avrel/lef.py from the GDS
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avr_inv_x1 0 0 ;
  SIZE 1.92 BY 9.24 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 4.31 1.35 8.68 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 1.92 9.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.58 0.22 0.74 5.11 ;
      RECT 0.09 5.64 0.39 5.94 ;
      RECT 0.09 6.42 0.39 6.72 ;
      RECT 0.58 7.25 0.74 9.02 ;
  END
END avr_inv_x1

END LIBRARY
