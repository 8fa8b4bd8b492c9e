# ==============================================================================
# avr_tie.py  Tie cell layout: HI and LO from a gate-tied pair
# ==============================================================================

import gdsfactory as gf

from avrel.draw import Canvas, pair as stack, rings
from avrel.template import SITE

WIDTH = 4 * SITE
WN    = 500
WP    = 500


@gf.cell
def avr_tie():
    canvas = Canvas("avr_tie")

    # PMOS drain on the left so that neither wire crosses the other
    pair = stack.pair(canvas, WN, WP, p_flipped=True)
    n, p = pair.nmos, pair.pmos

    # HI from the PMOS drain down to the NMOS gate
    hi_left, hi_right = stack.strip(720)
    canvas.pin("Metal1", "HI", hi_left, pair.low, hi_right, p.metal[1])

    # LO from the NMOS drain up to the PMOS gate
    lo_left, lo_right = stack.strip(1200)
    canvas.pin("Metal1", "LO", lo_left, n.metal[0], lo_right, pair.high)

    stack.sources(canvas, pair)
    rings.frame(canvas, WIDTH, [(hi_left, hi_right), (lo_left, lo_right)])
    return canvas.finish()
