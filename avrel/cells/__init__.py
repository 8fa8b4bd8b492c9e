# ==============================================================================
# __init__.py  Cell generators of the Avrel library
# ==============================================================================

CELLS = ["avr_inv_x1", "avr_tie", "avr_fill", "avr_lsup_x1", "avr_lsup_dcvs_x1", "avr_c2_x1", "avr_buf_x2"]
