# ==============================================================================
# avr_c2_x1.py  Interlocked C-element layout on the avrel template
# ==============================================================================

import gdsfactory as gf

from avrel import template as T
from avrel.draw import Canvas, channel, devices, pair as stack, rings, tracks
from avrel.draw.channel import GATE_PAD, LANE, STRIP_GAP
from avrel.tech import RULES as R

# ------------------------------------------------------------------------------
# Sizes, as in cells/avr_c2_x1.cdl
# ------------------------------------------------------------------------------

L         = R["Gat.a"]
LK_N      = 300            # MK1N to MK4N
WK        = 150            # MK1P to MK4N, MYP, MYN, MFP, MFN
WP_IN     = 1000           # MPA1, MPB1, MPA3, MPB3
WN_IN     = 900            # MNA1, MNB1, MNA3, MNB3
WP_GUARD  = 1500           # MGP1, MGP3
WN_GUARD  = 1000           # MGN1, MGN3

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# state-node diffusions at least this far apart (HR.1)
NODE_SPACE = 2000

HALF   = R["Cnt.a"] // 2
CAP    = HALF + R["M1.c1"]
COLUMN = devices.PAD // 2        # contact column from the end of its Activ

# Pins B, A and Y lie on neighbouring Metal2 tracks over MPB1, MPA1 and MYP.
# B takes the first track that leaves room for MK1P beside the ring leg and
# for the N1 lane STRIP_GAP from the strip. Each gate contact lies at the left
# edge of its strip, so that MPB1's pad keeps Gat.b from MPA1's gate.
B_X = T.M2_OFFSET + -(-(stack.LEFT + devices.span(WK, L) - COLUMN + STRIP_GAP - T.M2_OFFSET) // T.SITE) * T.SITE
A_X = B_X + T.SITE
Y_X = A_X + T.SITE
PIN_CONTACT = stack.STRIP // 2 - HALF

# Each net has one Metal2 track, and YB has two: YB_P joins its P row
# terminals at the top and YB_N its N row terminals at the bottom, so that no
# YB lane runs the height of the channel beside a Y lane. Neighbouring tracks
# hold nets that move together while A switches, with B between the two
# groups. N1 and N3 share one track, because their lanes do not overlap along
# x. The second track from the bottom stays empty, which keeps YB_N away from N4.
HEIGHTS = channel.heights(9)
TRACKS  = dict(zip(["YB_N", "N4", "N2", "Y", "A", "B", "N1", "YB_P"], HEIGHTS[:1] + HEIGHTS[2:]))
TRACKS["N3"] = TRACKS["N1"]

# YB_N lies 35 nm under the lowest height. There the Via1 pad of the Y pin's
# access point under it comes within M2.b of the track's end also across the
# corner, so the router and avrel.pinaccess both count that point as blocked.
TRACKS["YB_N"] -= 35

# Gate contact levels over the N row. A gate under a lane of its net takes L1.
# The poly bars of B, A, MGN1 and MGN3 take one level each, in that order,
# so that every bar passes over the gates whose bars lie below it.
N_TOP = channel.N_BOTTOM + max(WN_IN, WN_GUARD)
L1, L_B, L_A, L_MGN1, L_MGN3 = channel.levels(N_TOP, 5)


@gf.cell
def avr_c2_x1():
    canvas = Canvas("avr_c2_x1")
    router = tracks.Router(canvas, TRACKS)
    lanes = channel.Channel(canvas, router)

    def pmos(left, width, flipped=False):
        return devices.mos(canvas, "sg13_lv_pmos", left, channel.P_BOTTOM, width, L, flipped)

    def nmos(left, width, length=L, flipped=False):
        return devices.mos(canvas, "sg13_lv_nmos", left, channel.N_BOTTOM, width, length, flipped)

    def p_gate(device, x):
        """A gate contact under the P row at x; returns x."""
        devices.gate_contact(canvas, device, x, channel.P_GATE_Y)
        return x

    def n_gate(device, x, y):
        """A gate contact over the N row at (x, y); returns the bottom of its Metal1."""
        devices.gate_contact(canvas, device, x, y)
        return y - CAP

    # ------------------------------------------------------------------------------
    # P row, N1 group
    # ------------------------------------------------------------------------------

    # Each P gate contact lies under the row, LANE from the drain lanes beside it.
    n1_x = B_X - STRIP_GAP
    yb_x = Y_X + STRIP_GAP
    mk1p = pmos(devices.ending(n1_x, WK, L), WK)                   # VDD | N4 | N1
    mpb1 = pmos(devices.shared(mk1p), WP_IN, flipped=True)         # N1 | B | PS1
    mpa1 = pmos(devices.shared(mpb1), WP_IN, flipped=True)         # PS1 | A | VDD
    myp  = pmos(devices.shared(mpa1), WK)                          # VDD | Y | YB
    n4_x = p_gate(mk1p, n1_x - LANE)
    p_gate(mpb1, B_X - PIN_CONTACT)
    p_gate(mpa1, A_X - PIN_CONTACT)
    p_gate(myp, Y_X - PIN_CONTACT)

    # ------------------------------------------------------------------------------
    # N row, first chain
    # ------------------------------------------------------------------------------

    # MK4N's N4 pad lies under MK1P's gate lane, and MGN1's Y column under the
    # Y strip. The chain fixes where N1 lies in the N row.
    mk4n = nmos(n4_x - COLUMN, WK, LK_N, flipped=True)             # N4 | N1 | VSS
    mgn3 = nmos(devices.shared(mk4n), WN_GUARD)                    # VSS | N3 | GN
    mgn1 = nmos(devices.shared(mgn3), WN_GUARD)                    # GN | N1 | Y
    mfn  = nmos(devices.shared(mgn1), WK, flipped=True)            # Y | YB | VSS
    mk1n = nmos(devices.shared(mfn), WK, LK_N)                     # VSS | N2 | N1
    mna1 = nmos(devices.shared(mk1n), WN_IN, flipped=True)         # N1 | A | NS1
    mnb1 = nmos(devices.shared(mna1), WN_IN, flipped=True)         # NS1 | B | VSS
    myn  = nmos(devices.shared(mnb1), WK)                          # VSS | Y | YB
    if mgn1.drain_x != Y_X:
        raise ValueError(f"avr_c2_x1: the Y column of MGN1 at {mgn1.drain_x} is off the Y pin track {Y_X}")
    if mk4n.drain_x != n4_x:
        raise ValueError(f"avr_c2_x1: the N4 pad of MK4N at {mk4n.drain_x} is off MK1P's gate lane {n4_x}")

    # ------------------------------------------------------------------------------
    # P row, guard gate and N3 group
    # ------------------------------------------------------------------------------

    # MK2P's gate lane lies on N1's column in the N row, so that one lane
    # carries N1 from MK2P and MGP1 down to MNA1 and MK1N.
    n1_lane = mk1n.drain_x
    mk2p = pmos(n1_lane - LANE - COLUMN, WK, flipped=True)         # N2 | N1 | VDD
    mgp1 = pmos(devices.shared(mk2p), WP_GUARD)                    # VDD | N1 | GP
    mgp3 = pmos(devices.shared(mgp1), WP_GUARD)                    # GP | N3 | Y
    mfp  = pmos(devices.shared(mgp3), WK, flipped=True)            # Y | YB | VDD
    mk3p = pmos(mfp.right + R["Act.b"], WK)                        # VDD | N2 | N3
    mpb3 = pmos(devices.shared(mk3p), WP_IN, flipped=True)         # N3 | B | PS3
    mpa3 = pmos(devices.shared(mpb3), WP_IN, flipped=True)         # PS3 | A | VDD
    if mk2p.left - mpb1.gate_left < NODE_SPACE:
        raise ValueError(f"avr_c2_x1: N1 and N2 lie {mk2p.left - mpb1.gate_left} nm apart in the P row")

    p_gate(mk2p, n1_lane)
    p_gate(mgp1, n1_lane)
    n3_lane = p_gate(mgp3, mgp3.drain_x - LANE)
    yb_lane = p_gate(mfp, mfp.drain_x + LANE)
    n2_lane = p_gate(mk3p, mk3p.drain_x - LANE)
    b_lane  = p_gate(mpb3, mpb3.drain_x + LANE)
    a_lane  = p_gate(mpa3, b_lane + 2 * GATE_PAD + R["Gat.b"])
    if myn.drain_x != yb_lane:
        raise ValueError(f"avr_c2_x1: the YB pad of MYN at {myn.drain_x} is off MFP's gate lane {yb_lane}")

    # ------------------------------------------------------------------------------
    # MK2N, MK4P and the N3 group of the N row
    # ------------------------------------------------------------------------------

    mk2n = nmos(n2_lane - COLUMN, WK, LK_N, flipped=True)          # N2 | N3 | VSS

    # MK4P lies as near to N3 as HR.1 allows in the P row, and N3's column,
    # under MK4P's gate lane, as near to N2 as it allows in the N row.
    n3_reach = devices.span(WN_IN, L) - devices.SD - L - COLUMN    # N3 column past MNA3's gate
    n4_reach = devices.span(WK, L) - COLUMN                        # N4 column past MK4P's left end
    mk4p = pmos(max(mpb3.gate_left + NODE_SPACE - devices.PAD_GATE - L,
                    mk2n.gate_left + NODE_SPACE + n3_reach + LANE - n4_reach), WK)  # VDD | N3 | N4
    n3_x = p_gate(mk4p, mk4p.drain_x - LANE)

    mna3 = nmos(devices.ending(n3_x, WN_IN, L), WN_IN)             # NS3 | A | N3
    mnb3 = nmos(devices.ending(mna3.left + COLUMN, WN_IN, L), WN_IN)  # VSS | B | NS3
    mk3n = nmos(devices.shared(mna3), WK, LK_N, flipped=True)      # N3 | N4 | VSS

    # ------------------------------------------------------------------------------
    # N gates
    # ------------------------------------------------------------------------------

    # A gate under a lane of its net contacts it there. B and A join their two
    # gates on one bar each and take a lane of their own beside MNA3.
    mk4n_low = n_gate(mk4n, n1_x, L1)
    mfn_low  = n_gate(mfn, yb_x, L1)
    mk1n_low = n_gate(mk1n, mk2p.drain_x, L1)
    myn_low  = n_gate(myn, mgp3.drain_x, L1)
    mk2n_low = n_gate(mk2n, mk3p.drain_x, L1)
    mk3n_low = n_gate(mk3n, mk4p.drain_x, L1)

    b_n = mnb3.gate_left + L // 2
    a_n = n3_x - LANE
    n_gate(mnb1, b_n, L_B)
    b_low = n_gate(mnb3, b_n, L_B)
    n_gate(mna1, a_n, L_A)
    a_low = n_gate(mna3, a_n, L_A)
    n_gate(mgn1, n1_lane, L_MGN1)
    mgn3_low = n_gate(mgn3, n3_lane, L_MGN3)

    # ------------------------------------------------------------------------------
    # Lanes and pins
    # ------------------------------------------------------------------------------

    top = channel.P_GATE_TOP
    lanes.lane("N4", n4_x, mk4n.metal[0], top)
    lanes.lane("N4", mk4p.drain_x, mk3n_low, mk4p.metal[0])
    lanes.lane("N1", n1_x, mk4n_low, mpb1.metal[0])
    lanes.lane("N1", n1_lane, mna1.metal[0], top)
    lanes.lane("N2", mk2p.drain_x, mk1n_low, mk2p.metal[0])
    lanes.lane("N2", n2_lane, mk2n.metal[0], top)
    lanes.lane("N3", n3_lane, mgn3_low, top)
    lanes.lane("N3", mk3p.drain_x, mk2n_low, mpb3.metal[0])
    lanes.lane("N3", n3_x, mna3.metal[0], top)
    lanes.lane("Y", mgp3.drain_x, myn_low, mgp3.metal[0])
    lanes.lane("YB_N", yb_lane, myn.metal[0], myn.metal[0])
    lanes.lane("YB_P", yb_lane, top, top)
    lanes.lane("A", a_lane, top, top)
    lanes.lane("A", a_n, a_low, a_low)
    lanes.lane("B", b_lane, top, top)
    lanes.lane("B", b_n, b_low, b_low)
    lanes.pin("B", B_X, top, top)
    lanes.pin("A", A_X, top, top)
    lanes.pin("Y", Y_X, mgn1.metal[0], top)

    # YB leaves MYP's pad sideways, to keep STRIP_GAP from the Y strip
    canvas.rect("Metal1", myp.drain_x - HALF, myp.metal[0], yb_x + HALF, myp.metal[1])
    lanes.lane("YB_P", yb_x, myp.metal[1], myp.metal[1])
    lanes.lane("YB_N", yb_x, mfn_low, mfn_low)

    # The only YB lane between its two tracks lies right of MFP's gate lane,
    # clear of the Y lanes, with its vias V1.b from those of the gate lane.
    yb_link = yb_lane + 2 * tracks.VIA + R["V1.b"]
    lanes.lane("YB_N", yb_link, TRACKS["YB_P"], TRACKS["YB_P"])
    router.via("YB_P", yb_link)

    router.finish()

    # HR.4: the state nodes carry their names on their Metal1, without pin shapes
    for net, x in (("N1", n1_x), ("N2", mk2p.drain_x), ("N3", mk3p.drain_x), ("N4", n4_x)):
        canvas.label("Metal1", net, x, T.NWELL_Y)

    # ------------------------------------------------------------------------------
    # Sources to the rails
    # ------------------------------------------------------------------------------

    for device in (mk1p, mpa1, myp, mgp1, mfp, mk3p, mpa3, mk4p):
        canvas.rect("Metal1", device.source_x - HALF, device.metal[1], device.source_x + HALF, T.HEIGHT)
    for device in (mk4n, mgn3, mfn, mk1n, mnb1, myn, mk2n, mnb3, mk3n):
        canvas.rect("Metal1", device.source_x - HALF, 0, device.source_x + HALF, device.metal[1])

    # ------------------------------------------------------------------------------
    # pSD, rails and rings
    # ------------------------------------------------------------------------------

    # The PCells' pSD regions lie closer than pSD.b across the breaks of the P
    # row, so one pSD box covers the row.
    p_row = (mk1p, mpb1, mpa1, myp, mk2p, mgp1, mgp3, mfp, mk3p, mpb3, mpa3, mk4p)
    canvas.rect("pSD", mk1p.left - R["pSD.c"], channel.P_BOTTOM - R["pSD.i"],
                mk4p.right + R["pSD.c"], max(device.top for device in p_row) + R["pSD.i"])

    right = max(mk3n.right, mk4p.right)
    width = -(-(right + R["Act.b"] + T.RING) // T.SITE) * T.SITE
    rings.frame(canvas, width, lanes.crossings)
    return canvas.finish()
