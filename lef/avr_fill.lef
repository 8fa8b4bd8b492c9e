# ==============================================================================
# avr_fill.lef  LEF abstract, written by avrel/lef.py from the GDS
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avr_fill 0 0 ;
  SIZE 0.48 BY 9.24 ;
  SYMMETRY X Y ;
  SITE avrel_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 0.48 9.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.09 5.64 0.39 5.94 ;
      RECT 0.09 6.42 0.39 6.72 ;
  END
END avr_fill

END LIBRARY
