# ==============================================================================
# avr_buf_x2.py  Buffer layout on the avrel template
# ==============================================================================

import gdsfactory as gf

from avrel import template as T
from avrel.draw import Canvas, devices, pair as stack, rings
from avrel.tech import RULES as R

WIDTH = 7 * T.SITE
L     = R["Gat.a"]
WN1   = 800     # MN1
WP1   = 1500    # MP1
WN2   = 800     # MN2A, MN2B
WP2   = 1430    # MP2A, MP2B

# The output stage starts Act.b right of the input stage, so that its source
# column on the left lies on the Metal2 track two sites from A.
STAGE_GAP = R["Act.b"]
WIRE      = R["M1.a"]
HALF      = WIRE // 2


@gf.cell
def avr_buf_x2():
    canvas = Canvas("avr_buf_x2")

    # input stage: source, A, N1 from left to right
    pair = stack.pair(canvas, WN1, WP1)
    n1, p1 = pair.nmos, pair.pmos

    # Output stage: source, N1, X, N1, source. Both gates take one contact
    # above the NMOS (below the PMOS) over the left source column, whose
    # Metal1 leaves the other way, and X crosses their poly bar in Metal1.
    left = n1.right + STAGE_GAP
    n2a = devices.mos(canvas, "sg13_lv_nmos", left, n1.top - WN2, WN2, L)
    n2b = devices.mos(canvas, "sg13_lv_nmos", devices.shared(n2a), n1.top - WN2, WN2, L, flipped=True)
    p2a = devices.mos(canvas, "sg13_lv_pmos", left, p1.bottom, WP2, L)
    p2b = devices.mos(canvas, "sg13_lv_pmos", devices.shared(p2a), p1.bottom, WP2, L, flipped=True)
    for device in (n2a, n2b):
        devices.gate_contact(canvas, device, n2a.source_x, pair.n_gate_y)
    for device in (p2a, p2b):
        devices.gate_contact(canvas, device, p2a.source_x, pair.p_gate_y)

    # input pin across the rings, on the first Metal2 track right of the ring leg
    a_left, a_right = stack.strip(T.M2_OFFSET + T.SITE)
    canvas.pin("Metal1", "A", a_left, pair.low, a_right, pair.high)

    # N1 rises from both drains across the rings, and a second wire joins both
    # output gate contacts. The two cross the rings side by side, so the rings'
    # Metal1 is cut from one to the other and a link between the rings joins them.
    n1_left, n1_right = n1.drain_x - HALF, n1.drain_x + HALF
    canvas.rect("Metal1", n1_left, n1.metal[1], n1_right, p1.metal[0])
    gates_left, gates_right = n2a.source_x - HALF - R["M1.c1"], n2a.source_x + HALF + R["M1.c1"]
    canvas.rect("Metal1", gates_left, pair.low, gates_right, pair.high)
    canvas.rect("Metal1", n1_left, T.NWELL_Y - HALF, gates_right, T.NWELL_Y + HALF)

    # output pin from drain to drain, on its Metal2 track
    x_left, x_right = stack.strip(n2a.drain_x - (n2a.drain_x - T.M2_OFFSET) % T.SITE)
    canvas.pin("Metal1", "X", x_left, n2a.metal[0], x_right, p2a.metal[1])

    # sources down to VSS and up to VDD
    stack.sources(canvas, pair)
    for n, p in ((n2a, p2a), (n2b, p2b)):
        canvas.rect("Metal1", n.source_x - stack.HALF_CUT, 0, n.source_x + stack.HALF_CUT, n.metal[1])
        canvas.rect("Metal1", p.source_x - stack.HALF_CUT, p.metal[0], p.source_x + stack.HALF_CUT, T.HEIGHT)

    rings.frame(canvas, WIDTH, [(a_left, a_right), (n1_left, n1_right), (gates_left, gates_right), (x_left, x_right)])
    return canvas.finish()
