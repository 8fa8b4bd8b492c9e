# ==============================================================================
# kit_lef_standin.lef  Stand-in LEF with one kit-sized macro
# ==============================================================================
VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1
END LIBRARY
