# ==============================================================================
# pinaccess_order_a.lef  Worst pin first in the first macro
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_order_one
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN W
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 4 0.8 5 ;
    END
  END W
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 2.205 ;
    END
  END G1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.155 1.345 1.785 ;
    END
  END G2
END avr_t_order_one

MACRO avr_t_order_two
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 2.625 ;
    END
  END G3
  PIN L
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 4.095 1.345 4.305 ;
    END
  END L
END avr_t_order_two

END LIBRARY
