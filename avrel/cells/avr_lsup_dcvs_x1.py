# ==============================================================================
# avr_lsup_dcvs_x1.py  DCVS up-converter layout on the avrel template
# ==============================================================================

import gdsfactory as gf

from avrel.draw import converter

# ------------------------------------------------------------------------------
# Pull-up sizes, as in cells/avr_lsup_dcvs_x1.cdl
# ------------------------------------------------------------------------------

WP_PULL_UP  = 300               # MP1, MP2
L_PULL_UP   = 1000


def pull_up(island, left):
    """MP1 and MP2 on one Activ, sharing VDDH in the middle."""
    mp1, mp2 = island.chain(left, WP_PULL_UP, [L_PULL_UP, L_PULL_UP], [True], [True, False])
    island.column(mp1, mp1.drain_x, "Q")
    island.column(mp1, mp1.source_x)
    island.column(mp2, mp2.drain_x, "QB")

    island.gate(mp1, "QB")
    island.gate(mp2, "Q")
    return mp2.right


@gf.cell
def avr_lsup_dcvs_x1():
    return converter.draw("avr_lsup_dcvs_x1", pull_up)
