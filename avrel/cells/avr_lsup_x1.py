# ==============================================================================
# avr_lsup_x1.py  PSLC up-converter layout on the avrel template
# ==============================================================================

import gdsfactory as gf

from avrel.draw import converter

# ------------------------------------------------------------------------------
# Pull-up sizes, as in cells/avr_lsup_x1.cdl
# ------------------------------------------------------------------------------

WP_PULL_UP  = 300               # MP1 to MP4
L_INPUT     = converter.L_P     # MP1, MP2
L_LATCH     = 1000              # MP3, MP4


def pull_up(island, left):
    """MP1, MP3, MP4 and MP2 in series on one Activ, the latch devices sharing VDDH in the middle."""
    mp1, mp3, mp4, mp2 = island.chain(left, WP_PULL_UP, [L_INPUT, L_LATCH, L_LATCH, L_INPUT],
                                      [False, True, False], [True, True, False, False])
    island.column(mp1, mp1.drain_x, "Q")
    island.column(mp3, mp3.source_x)
    island.column(mp2, mp2.drain_x, "QB")

    island.gate(mp1, "INB")
    island.gate(mp3, "QB")
    island.gate(mp4, "Q")
    island.gate(mp2, "A")
    return mp2.right


@gf.cell
def avr_lsup_x1():
    return converter.draw("avr_lsup_x1", pull_up)
