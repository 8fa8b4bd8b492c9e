# ==============================================================================
# avr_fill.py  One-site fill: rails and ring runs, no device
# ==============================================================================

from avrel.draw import Canvas, rings
from avrel.template import SITE

WIDTH = SITE


def build():
    canvas = Canvas("avr_fill")
    rings.frame(canvas, WIDTH, legs=False)
    return canvas
