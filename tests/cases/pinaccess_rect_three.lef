# ==============================================================================
# pinaccess_rect_three.lef  RECT holding three numbers
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_counts
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN ONE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END ONE
  PIN TWO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 4.095 1.345 ;
    END
  END TWO
END avr_t_counts

END LIBRARY
