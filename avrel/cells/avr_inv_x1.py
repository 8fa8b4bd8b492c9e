# ==============================================================================
# avr_inv_x1.py  Inverter layout on the avrel template
# ==============================================================================

import gdsfactory as gf

from avrel.draw import Canvas, pair as stack, rings
from avrel.template import SITE

WIDTH = 4 * SITE
WN    = 800
WP    = 1430


@gf.cell
def avr_inv_x1():
    canvas = Canvas("avr_inv_x1")
    pair = stack.pair(canvas, WN, WP)
    n, p = pair.nmos, pair.pmos

    # input across the rings, on the Metal2 track left of the gate
    a_left, a_right = stack.strip(720)
    canvas.pin("Metal1", "A", a_left, pair.low, a_right, pair.high)

    # output from drain to drain, on the next track
    y_left, y_right = stack.strip(1200)
    canvas.pin("Metal1", "Y", y_left, n.metal[0], y_right, p.metal[1])

    stack.sources(canvas, pair)
    rings.frame(canvas, WIDTH, [(a_left, a_right), (y_left, y_right)])
    return canvas.finish()
