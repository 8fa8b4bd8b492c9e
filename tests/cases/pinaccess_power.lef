# ==============================================================================
# pinaccess_power.lef  Power pins beside signal pins
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_power
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.725 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 4.095 1.345 5.145 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 1.92 9.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.14 1.92 0.22 ;
    END
  END VSS
END avr_t_power

END LIBRARY
