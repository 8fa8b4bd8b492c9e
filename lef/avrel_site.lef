# ==============================================================================
# avrel_site.lef  Row site of the Avrel template
# ==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE avrel_site
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 9.24 ;
END avrel_site

END LIBRARY
