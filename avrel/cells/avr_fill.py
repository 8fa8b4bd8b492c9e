# ==============================================================================
# avr_fill.py  One-site fill: rails and ring runs, no device
# ==============================================================================

import gdsfactory as gf

from avrel.draw import Canvas, rings
from avrel.template import SITE

WIDTH = SITE


@gf.cell
def avr_fill():
    canvas = Canvas("avr_fill")
    rings.frame(canvas, WIDTH, legs=False)
    return canvas.finish()
