# ==============================================================================
# pinaccess_enclosure.lef  Via1 enclosures just fitting and 5 nm short
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_enclosure
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN H_FIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 1.365 ;
    END
  END H_FIT
  PIN H_CAP_MISS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.58 1.995 0.865 2.205 ;
    END
  END H_CAP_MISS
  PIN H_SIDE_MISS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.84 0.865 3.045 ;
    END
  END H_SIDE_MISS
  PIN V_FIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 3.635 0.825 3.925 ;
    END
  END V_FIT
  PIN V_CAP_MISS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 4.475 0.825 4.76 ;
    END
  END V_CAP_MISS
  PIN V_SIDE_MISS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 5.315 0.825 5.605 ;
    END
  END V_SIDE_MISS
  PIN SPLIT_FIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 6.195 0.72 6.405 ;
        RECT 0.72 6.195 0.865 6.405 ;
    END
  END SPLIT_FIT
  PIN POLYGON_FIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.575 7.035 0.865 7.035 0.865 7.245 0.72 7.245 0.72 7.5 0.575 7.5 ;
    END
  END POLYGON_FIT
END avr_t_enclosure

END LIBRARY
