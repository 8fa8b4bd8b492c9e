# ==============================================================================
# pinaccess_blocked.lef  Via1 Metal2 pads near other nets' Metal2
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO avr_t_pin_near
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 6.195 1.345 6.405 ;
      LAYER Metal2 ;
        RECT 1.025 3 1.225 5 ;
    END
  END B
END avr_t_pin_near

MACRO avr_t_pin_exact
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 6.195 1.345 6.405 ;
      LAYER Metal2 ;
        RECT 1.03 3 1.23 5 ;
    END
  END B
END avr_t_pin_exact

MACRO avr_t_pin_far
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 6.195 1.345 6.405 ;
      LAYER Metal2 ;
        RECT 1.035 3 1.235 5 ;
    END
  END B
END avr_t_pin_far

MACRO avr_t_obs_near
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  OBS
    LAYER Metal2 ;
      RECT 0.2 4.55 1.2 4.75 ;
  END
END avr_t_obs_near

MACRO avr_t_obs_exact
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  OBS
    LAYER Metal2 ;
      RECT 0.2 4.555 1.2 4.755 ;
  END
END avr_t_obs_exact

MACRO avr_t_obs_far
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  OBS
    LAYER Metal2 ;
      RECT 0.2 4.56 1.2 4.76 ;
  END
END avr_t_obs_far

MACRO avr_t_pin_exact_left
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 6.195 1.345 6.405 ;
      LAYER Metal2 ;
        RECT 0.21 3 0.41 5 ;
    END
  END B
END avr_t_pin_exact_left

MACRO avr_t_obs_exact_below
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  OBS
    LAYER Metal2 ;
      RECT 0.2 3.645 1.2 3.845 ;
  END
END avr_t_obs_exact_below

MACRO avr_t_obs_corner
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  OBS
    LAYER Metal2 ;
      RECT 0.98 4.505 1.18 4.705 ;
  END
END avr_t_obs_corner

MACRO avr_t_obs_polygon
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  OBS
    LAYER Metal2 ;
      POLYGON 0.2 3 0.4 3 0.4 3.65 1.5 3.65 1.5 3.85 0.2 3.85 ;
  END
END avr_t_obs_polygon

MACRO avr_t_own_metal2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
      LAYER Metal2 ;
        RECT 0.62 3.5 0.82 5 ;
    END
  END P
END avr_t_own_metal2

MACRO avr_t_power_metal2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 9.24 ;
  SITE avrel_site ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 4.095 0.865 4.305 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.02 1.92 9.46 ;
      LAYER Metal2 ;
        RECT 0.2 4.55 1.2 4.75 ;
    END
  END VDD
END avr_t_power_metal2

END LIBRARY
