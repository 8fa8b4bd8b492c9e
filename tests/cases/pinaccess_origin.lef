# ==============================================================================
# pinaccess_origin.lef  Macro with its origin off the lower-left corner
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_origin
  CLASS CORE ;
  ORIGIN 0.48 0.42 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 3.675 0.385 3.885 ;
    END
  END P
END avr_t_origin

END LIBRARY
