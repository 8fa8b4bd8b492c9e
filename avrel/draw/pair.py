# ==============================================================================
# pair.py  One NMOS and one PMOS finger stacked across the rings
# ==============================================================================

import dataclasses

from avrel import template as T
from avrel.draw import devices
from avrel.tech import RULES as R

LEFT      = T.RING + R["Act.b"]                 # device Activ from the cell's left side
GATE_GAP  = T.PBAND_GATE_GAP                    # ring Activ to device Activ, across the gate contact
GATE_IN   = R["M1.b"] + R["M1.c1"] + R["Cnt.a"] // 2  # device Activ to the gate contact centre
STRIP     = 300                                 # pin strip: site width less M1.b, holds Via1 and V1.c1
HALF_CUT  = R["Cnt.a"] // 2


@dataclasses.dataclass
class Pair:
    nmos: devices.Mos
    pmos: devices.Mos
    n_gate_y: int       # centre of the NMOS gate contact
    p_gate_y: int       # centre of the PMOS gate contact
    low: int            # lowest y of a wire that crosses the rings
    high: int           # highest y of a wire that crosses the rings


def pair(canvas, wn, wp, p_flipped=False, kind="lv"):
    """Draw both devices with their gate contacts on the source side; returns where they lie."""
    n_top = T.VSS_RING_TOP - T.RING - GATE_GAP
    p_bottom = T.VDD_RING_BOTTOM + T.RING + GATE_GAP
    if p_bottom + wp > T.HEIGHT - T.PBAND_TOP_GAP:
        raise ValueError(f"a {wp} nm PMOS does not fit the P band in one finger")
    nmos = devices.mos(canvas, f"sg13_{kind}_nmos", LEFT, n_top - wn, wn, R["Gat.a"])
    pmos = devices.mos(canvas, f"sg13_{kind}_pmos", LEFT, p_bottom, wp, R["Gat.a"], flipped=p_flipped)

    n_gate_y = n_top + GATE_IN
    p_gate_y = p_bottom - GATE_IN
    devices.gate_contact(canvas, nmos, nmos.source_x, n_gate_y)
    devices.gate_contact(canvas, pmos, pmos.source_x, p_gate_y)
    low, high = n_gate_y - HALF_CUT - R["M1.c1"], p_gate_y + HALF_CUT + R["M1.c1"]
    return Pair(nmos, pmos, n_gate_y, p_gate_y, low, high)


def sources(canvas, pair):
    """Source columns of both devices down to VSS and up to VDD."""
    n, p = pair.nmos, pair.pmos
    canvas.rect("Metal1", n.source_x - HALF_CUT, 0, n.source_x + HALF_CUT, n.metal[1])
    canvas.rect("Metal1", p.source_x - HALF_CUT, p.metal[0], p.source_x + HALF_CUT, T.HEIGHT)


def strip(x):
    """The x extent of a pin strip centred on x."""
    return x - STRIP // 2, x + STRIP // 2
