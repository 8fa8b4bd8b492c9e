# ==============================================================================
# pinaccess_power_only.lef  Macro without a signal pin
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_power_only
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 1.92 9.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END avr_t_power_only

END LIBRARY
