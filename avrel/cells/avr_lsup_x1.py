# ==============================================================================
# avr_lsup_x1.py  PSLC up-converter layout on the avrel template
# ==============================================================================

import gdsfactory as gf

from avrel import template as T
from avrel.draw import Canvas, devices, pair as stack, rings
from avrel.tech import GRID, RULES as R

WIDTH = 42 * T.SITE

# ------------------------------------------------------------------------------
# Sizes, as in cells/avr_lsup_x1.cdl
# ------------------------------------------------------------------------------

WN_IN, WP_IN  = 500, 1000       # 1.2 V input inverter
WN_LATCH      = 1500            # MN1, MN2
WN_OUT        = 1500            # MNO
WN_DIODE      = 1000            # MD1, MD2
WN_CLEAR      = 600             # MNC
WN_DETECT     = 300             # MND
WP_LATCH      = 300             # MP1 to MP4 and MPD
WP_OUT        = 1000            # MPO
L_N           = R["Gat.a3"]
L_P           = R["Gat.a4"]
L_P_LATCH     = 1000            # MP3, MP4

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

HALF      = R["Cnt.a"] // 2
VIA       = R["V1.a"] // 2
# Activ of a 3.3 V NMOS above the VSS ring run, with the PCell's oxide past
# the gate ends: that oxide keeps TGO.b from the tap and half of TGO.e from
# the VSS rail's centre, where the mirrored row's oxide meets it
N_OXIDE   = R["Gat.c"] + R["TGO.c"]
N_BOTTOM  = max(T.RING // 2 + R["TGO.b"], R["TGO.e"] // 2) + N_OXIDE
N_GATE_Y  = N_BOTTOM + WN_LATCH + stack.GATE_IN
# one finger's Activ and the pitch of two fingers that share a contacted diffusion
N_ACTIV   = 2 * devices.SD + L_N
N_SHARED  = L_N + 2 * R["Cnt.f"] + R["Cnt.a"]
N_SPACE   = R["Act.b"]
# the first 3.3 V NMOS's source column keeps M1.b from the input NMOS's source strap
N_LEFT    = stack.LEFT + R["Cnt.a"] + R["M1.b"]

# 3.3 V island, between the two groups of 3.3 V NMOS
ISLAND_BOTTOM = T.ISLAND_BOTTOM
ISLAND_TOP    = T.ISLAND_TOP_MAX
ISLAND_RING   = (ISLAND_BOTTOM + R["NW.e"], ISLAND_TOP - R["NW.e"])
ISLAND_INSET  = R["NW.e"] + T.RING + R["TGO.b"] + R["TGO.a"]
P_TOP         = ISLAND_RING[1] - T.RING - T.ISLAND_GAP
P_GATE_Y      = P_TOP + R["Cnt.e"] + HALF

# Metal2 tracks inside the island's ring, which every terminal reaches
# without crossing a ring run
TRACK_LOW  = ISLAND_RING[0] + T.RING + R["M1.b"] + R["V1.c1"] + VIA
TRACK_STEP = R["M2.a"] + R["M2.b"]
TRACKS     = {net: TRACK_LOW + index * TRACK_STEP for index, net in enumerate(["Q", "QB", "CLR", "A", "INB"])}
TRACKS.update({"X": TRACKS["Q"], "VLIM": TRACKS["INB"]})


def via1(canvas, x, y):
    """Via1 with its Metal1 landing, end caps along y."""
    canvas.rect("Via1", x - VIA, y - VIA, x + VIA, y + VIA)
    side, cap = VIA + R["V1.c"], VIA + R["V1.c1"]
    canvas.rect("Metal1", x - side, y - cap, x + side, y + cap)


def stub(canvas, x, low, high):
    """A Metal1 wire along y at x, one contact wide."""
    if low != high:
        canvas.rect("Metal1", x - HALF, min(low, high), x + HALF, max(low, high))


def track(canvas, y, xs):
    """Metal2 along x at y from the first to the last via, with end caps."""
    cap = VIA + R["M2.c1"]
    canvas.rect("Metal2", min(xs) - cap, y - R["M2.a"] // 2, max(xs) + cap, y + R["M2.a"] // 2)


def vddh_stack(canvas, x, y):
    """VDDH from the Metal3 track at mid-height down to Metal1 at (x, y) through Metal2."""
    side = max(R["M2.c1"], R["V2.c1"])
    via1(canvas, x, y)
    canvas.rect("Via2", x - VIA, T.VDDH_Y - VIA, x + VIA, T.VDDH_Y + VIA)
    canvas.rect("Metal2", x - VIA - R["M2.c"], y - VIA - R["M2.c1"], x + VIA + R["M2.c"], T.VDDH_Y + VIA + side)


@gf.cell
def avr_lsup_x1():
    canvas = Canvas("avr_lsup_x1")
    terminals = {}

    def join(net, x, y_from, span=None):
        """A terminal at (x, y_from), whose Metal1 spans span, wired along y to its net's Metal2 track."""
        y = TRACKS[net]
        low, high = span or (y_from, y_from)
        low, high = min(low, y), max(high, y)

        # a short piece runs on past the via, away from the terminal, to keep M1.d
        reach = -(-R["M1.d"] // (R["Cnt.a"] * GRID)) * GRID
        end = y
        if high - low < reach:
            end = high - reach if y < y_from else low + reach
        stub(canvas, x, y_from, end)
        via1(canvas, x, y)
        terminals.setdefault(net, []).append(x)

    # input inverter, 1.2 V, as in avr_inv_x1
    inverter = stack.pair(canvas, WN_IN, WP_IN)
    p = inverter.pmos
    a_left, a_right = stack.strip(720)
    canvas.pin("Metal1", "A", a_left, inverter.low, a_right, inverter.high)
    inb_left, inb_right = stack.strip(1200)
    inb_low = TRACKS["INB"] - VIA - R["V1.c1"]
    canvas.rect("Metal1", inb_left, inb_low, inb_right, p.metal[1])
    via1(canvas, 1200, TRACKS["INB"])
    terminals["INB"] = [1200]
    stack.sources(canvas, inverter)

    # A reaches its track in Metal2 from the pin strip's lowest via
    a_via = inverter.low + R["V1.c1"] + VIA
    via1(canvas, 720, a_via)
    canvas.rect("Metal2", 720 - R["M2.a"] // 2, TRACKS["A"], 720 + R["M2.a"] // 2, a_via + VIA + R["M2.c1"])
    terminals["A"] = [720]

    # ------------------------------------------------------------------------------
    # 3.3 V NMOS left of the island: MNC, MN1 with MN2, MND
    # ------------------------------------------------------------------------------

    left = N_LEFT
    mnc = devices.mos(canvas, "sg13_hv_nmos", left, N_BOTTOM, WN_CLEAR, L_N)
    left += N_ACTIV + N_SPACE
    mn1 = devices.mos(canvas, "sg13_hv_nmos", left, N_BOTTOM, WN_LATCH, L_N, flipped=True)
    mn2 = devices.mos(canvas, "sg13_hv_nmos", left + N_SHARED, N_BOTTOM, WN_LATCH, L_N)
    left += N_SHARED + N_ACTIV + N_SPACE
    mnd = devices.mos(canvas, "sg13_hv_nmos", left, N_BOTTOM, WN_DETECT, L_N)
    left_group_right = mnd.right

    # ------------------------------------------------------------------------------
    # 3.3 V island: MP1 to MP4 in series pairs, MPO, MPD
    # ------------------------------------------------------------------------------

    island_left = left_group_right + R["NW.d1"]
    left = island_left + ISLAND_INSET
    mp1, mp3, mp4, mp2 = devices.chain(canvas, "sg13_hv_pmos", left, P_TOP - WP_LATCH, WP_LATCH,
                                       [L_P, L_P_LATCH, L_P_LATCH, L_P], [False, True, False])
    left = mp2.right + R["Act.b"]
    mpo = devices.mos(canvas, "sg13_hv_pmos", left, P_TOP - WP_OUT, WP_OUT, L_P)
    left = mpo.right + R["Act.b"]
    mpd = devices.mos(canvas, "sg13_hv_pmos", left, P_TOP - WP_LATCH, WP_LATCH, L_P)
    island_right = mpd.right + ISLAND_INSET

    # ------------------------------------------------------------------------------
    # 3.3 V NMOS right of the island: MNO, MD2 with MD1
    # ------------------------------------------------------------------------------

    # MNO's drain column is the pin X, on a Metal2 track
    x_column = T.M2_OFFSET + -(-(island_right + R["NW.d1"] + R["Cnt.c"] + HALF - T.M2_OFFSET) // T.SITE) * T.SITE
    mno = devices.mos(canvas, "sg13_hv_nmos", x_column - R["Cnt.c"] - HALF, N_BOTTOM, WN_OUT, L_N, flipped=True)
    left = mno.right + N_SPACE
    md2 = devices.mos(canvas, "sg13_hv_nmos", left, N_BOTTOM, WN_DIODE, L_N)
    md1 = devices.mos(canvas, "sg13_hv_nmos", left + N_SHARED, N_BOTTOM, WN_DIODE, L_N)
    if md1.right + R["TGO.a"] + R["TGO.b"] + T.RING > WIDTH:
        raise ValueError(f"avr_lsup_x1: the devices need {md1.right + R['TGO.a'] + R['TGO.b'] + T.RING} nm, the cell is {WIDTH}")

    # ------------------------------------------------------------------------------
    # Gate contacts
    # ------------------------------------------------------------------------------

    # pads centred on the gates, with Metal1 end caps along y
    def gate(device, y):
        x = device.left + devices.SD + device.length // 2
        devices.gate_contact(canvas, device, x, y)
        canvas.rect("Metal1", x - HALF, y - HALF - R["M1.c1"], x + HALF, y + HALF + R["M1.c1"])
        return x

    def n_gate(device):
        return gate(device, N_GATE_Y)

    def p_gate(device):
        return gate(device, P_GATE_Y)

    # ------------------------------------------------------------------------------
    # Sources to VSS
    # ------------------------------------------------------------------------------

    for device in (mnc, mn1, mnd, mno):
        x = device.source_x
        canvas.rect("Metal1", x - HALF, 0, x + HALF, device.metal[1])

    # ------------------------------------------------------------------------------
    # Signal nets to their tracks
    # ------------------------------------------------------------------------------

    # NMOS drains
    join("Q", mnc.drain_x, mnc.metal[0], mnc.metal)
    join("Q", mn1.drain_x, mn1.metal[0], mn1.metal)
    join("QB", mn2.drain_x, mn2.metal[0], mn2.metal)
    join("CLR", mnd.drain_x, mnd.metal[0], mnd.metal)

    # NMOS gates
    join("CLR", n_gate(mnc), N_GATE_Y)
    join("INB", n_gate(mn1), N_GATE_Y)
    join("A", n_gate(mn2), N_GATE_Y)
    join("A", n_gate(mnd), N_GATE_Y)
    join("QB", n_gate(mno), N_GATE_Y)

    # island source and drain columns; the own drawing needs its contacts
    def p_column(device, x, net=None):
        low, high = devices.terminal(canvas, device, x, device.bottom, device.top)
        stub(canvas, x, low, high)
        if net is None:
            # VDDH down to the ring's lower run
            stub(canvas, x, ISLAND_RING[0] + T.RING // 2, high)
        else:
            join(net, x, high, (low, high))

    p_column(mp1, mp1.source_x, "Q")
    p_column(mp3, mp3.drain_x)
    p_column(mp2, mp2.drain_x, "QB")
    p_column(mpo, mpo.source_x)
    p_column(mpo, mpo.drain_x, "X")
    p_column(mpd, mpd.source_x, "CLR")
    p_column(mpd, mpd.drain_x, "VLIM")

    # island gates
    join("INB", p_gate(mp1), P_GATE_Y)
    join("QB", p_gate(mp3), P_GATE_Y)
    join("Q", p_gate(mp4), P_GATE_Y)
    join("A", p_gate(mp2), P_GATE_Y)
    join("QB", p_gate(mpo), P_GATE_Y)
    join("A", p_gate(mpd), P_GATE_Y)

    # output: MNO's drain column is the pin strip, down to M1.b from the VSS rail
    x_left, x_right = stack.strip(x_column)
    canvas.pin("Metal1", "X", x_left, T.RAIL // 2 + R["M1.b"], x_right, TRACKS["X"] + VIA + R["V1.c1"])
    via1(canvas, x_column, TRACKS["X"])
    terminals["X"].append(x_column)

    # VLIM from the lower diode's source
    join("VLIM", md2.source_x, md2.metal[0], md2.metal)

    # diode gates: MD2's to VMID, MD1's to VDDH
    md2_gate, md1_gate = n_gate(md2), n_gate(md1)
    gate_top = N_GATE_Y + HALF + R["M1.c1"]
    stub(canvas, md2.drain_x, md2.metal[1], gate_top)
    canvas.rect("Metal1", md2_gate - HALF, N_GATE_Y - HALF - R["M1.c1"], md2.drain_x + HALF, gate_top)
    stub(canvas, md1.drain_x, md1.metal[1], gate_top)
    canvas.rect("Metal1", md1_gate - HALF, N_GATE_Y - HALF - R["M1.c1"], md1.drain_x + HALF, gate_top)

    # tracks
    for net, xs in terminals.items():
        track(canvas, TRACKS[net], xs)

    # ------------------------------------------------------------------------------
    # VDDH: Metal3 track, island ring, diode
    # ------------------------------------------------------------------------------

    canvas.pin("Metal3", "VDDH", 0, T.VDDH_Y - T.VDDH_TRACK // 2, WIDTH, T.VDDH_Y + T.VDDH_TRACK // 2)
    canvas.rect("NWell", island_left, ISLAND_BOTTOM, island_right, ISLAND_TOP)
    ring_left, ring_right = island_left + R["NW.e"], island_right - R["NW.e"]
    rings.ring(canvas, "ntap", ring_right - ring_left, ISLAND_RING[0], ISLAND_RING[1], {}, set(), origin=ring_left)
    vddh_stack(canvas, ring_right - T.RING_FIRST, ISLAND_RING[1] - T.RING // 2)
    vddh_stack(canvas, md1.drain_x, md1.bottom + WN_DIODE // 2)

    # ------------------------------------------------------------------------------
    # Rails, rings, P band
    # ------------------------------------------------------------------------------

    rings.frame(canvas, WIDTH, [(a_left, a_right), (inb_left, inb_right)])
    return canvas.finish()
