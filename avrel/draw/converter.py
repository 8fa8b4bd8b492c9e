# ==============================================================================
# converter.py  Up-converter layout around its island pull-up network
# ==============================================================================

from avrel import template as T
from avrel.draw import Canvas, devices, pair as stack, rings, tracks
from avrel.tech import RULES as R

# ------------------------------------------------------------------------------
# Sizes of the devices every converter holds
# ------------------------------------------------------------------------------

L_N           = R["Gat.a3"]
L_P           = R["Gat.a4"]
WN_IN, WP_IN  = 500, 1000       # MNI, MPI: 1.2 V input inverter
WN_LATCH      = 1500            # MN1, MN2
WN_OUT        = 1500            # MNO
WP_OUT        = 1000            # MPO

# ------------------------------------------------------------------------------
# VDD-loss detector
# ------------------------------------------------------------------------------

# The diode chain holds DIODES NMOS in series, each with its gate on its
# drain: MD1 at VDDH on the right down to the lowest at VLIM on the left.
DIODES        = 2
WN_DIODE      = 1500            # MD1, MD2
L_DIODE       = 600
WP_DETECT     = 300             # MPD
LP_DETECT     = 2000
WN_DETECT     = 300             # MND
LN_DETECT     = L_N
WN_CLEAR      = 600             # MNC
L_CLEAR       = L_N
# MCR is a MOS capacitor from VLIM to VSS. Its charge lets CLR rise at
# -40 C, where the diodes carry almost no current.
WN_RESERVOIR  = 1500            # MCR
L_RESERVOIR   = 2000

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

HALF      = R["Cnt.a"] // 2
VIA       = tracks.VIA
# Activ of a 3.3 V NMOS above the VSS ring run, with the PCell's oxide past
# the gate ends: that oxide keeps TGO.b from the tap and half of TGO.e from
# the VSS rail's centre, where the mirrored row's oxide meets it
N_OXIDE   = R["Gat.c"] + R["TGO.c"]
N_BOTTOM  = max(T.RING // 2 + R["TGO.b"], R["TGO.e"] // 2) + N_OXIDE
N_GATE_Y  = N_BOTTOM + max(WN_LATCH, WN_OUT, WN_DIODE, WN_DETECT, WN_CLEAR, WN_RESERVOIR) + stack.GATE_IN
N_SPACE   = R["Act.b"]
# the first 3.3 V NMOS's source column keeps M1.b from the input NMOS's source strap
N_LEFT    = stack.LEFT + R["Cnt.a"] + R["M1.b"]
# input pin strip A and the strip of INB
A_X, INB_X = 720, 1200

# 3.3 V island, between the two groups of 3.3 V NMOS
ISLAND_BOTTOM = T.ISLAND_BOTTOM
ISLAND_TOP    = T.ISLAND_TOP_MAX
ISLAND_RING   = (ISLAND_BOTTOM + R["NW.e"], ISLAND_TOP - R["NW.e"])
ISLAND_INSET  = R["NW.e"] + T.RING + R["TGO.b"] + R["TGO.a"]
P_TOP         = ISLAND_RING[1] - T.RING - T.ISLAND_GAP
P_GATE_Y      = P_TOP + R["Cnt.e"] + HALF

# Metal2 tracks inside the island's ring, which every terminal reaches
# without crossing a ring run. CLR takes the lowest track, beside QB alone,
# to keep the clear fast at -40 C. A or INB beside it would pull CLR below
# VSS as they fall with VDD, and Q, the drain of MNC, would feed its own
# fall back onto MNC's gate.
TRACK_LOW = ISLAND_RING[0] + T.RING + R["M1.b"] + R["V1.c1"] + VIA
TRACKS    = tracks.table(TRACK_LOW, ["CLR", "QB", "Q", "A", "INB"])
TRACKS.update({"X": TRACKS["Q"], "VLIM": TRACKS["INB"]})


def n_shared(length):
    """Pitch of two NMOS fingers that share a contacted diffusion."""
    return length + 2 * R["Cnt.f"] + R["Cnt.a"]


def gate(canvas, device, y):
    """A gate contact centred on the gate at y, its Metal1 with end caps along y; returns its x."""
    x = device.left + devices.SD + device.length // 2
    devices.gate_contact(canvas, device, x, y)
    canvas.rect("Metal1", x - HALF, y - HALF - R["M1.c1"], x + HALF, y + HALF + R["M1.c1"])
    return x


class Island:
    """3.3 V PMOS hung from P_TOP in the island, with their terminals on the converter's tracks."""

    def __init__(self, canvas, router):
        self.canvas = canvas
        self.router = router

    def mos(self, left, width, length, flipped=False):
        return devices.mos(self.canvas, "sg13_hv_pmos", left, P_TOP - width, width, length, flipped)

    def chain(self, left, width, lengths, contacted, flipped=None):
        return devices.chain(self.canvas, "sg13_hv_pmos", left, P_TOP - width, width, lengths, contacted, flipped)

    def column(self, device, x, net="VDDH"):
        """Contacts of a source or drain, wired to the net's track, or for VDDH down to the ring's lower run."""
        low, high = devices.terminal(self.canvas, device, x, device.bottom, device.top)
        tracks.stub(self.canvas, x, low, high)
        if net == "VDDH":
            tracks.stub(self.canvas, x, ISLAND_RING[0] + T.RING // 2, high)
        else:
            self.router.join(net, x, high, (low, high))

    def gate(self, device, net):
        self.router.join(net, gate(self.canvas, device, P_GATE_Y), P_GATE_Y)


def draw(name, pull_up):
    """The converter cell; pull_up(island, left) draws the pull-up of Q and QB from x = left and returns its right edge.

    The cell is the fewest whole sites that hold its devices.
    """
    canvas = Canvas(name)
    router = tracks.Router(canvas, TRACKS)

    def nmos(left, width, length, flipped=False):
        return devices.mos(canvas, "sg13_hv_nmos", left, N_BOTTOM, width, length, flipped)

    # ------------------------------------------------------------------------------
    # Input inverter, 1.2 V, as in avr_inv_x1
    # ------------------------------------------------------------------------------

    inverter = stack.pair(canvas, WN_IN, WP_IN)
    a_left, a_right = stack.strip(A_X)
    canvas.pin("Metal1", "A", a_left, inverter.low, a_right, inverter.high)
    inb_left, inb_right = stack.strip(INB_X)
    canvas.rect("Metal1", inb_left, TRACKS["INB"] - VIA - R["V1.c1"], inb_right, inverter.pmos.metal[1])
    router.via("INB", INB_X)
    stack.sources(canvas, inverter)

    # A reaches its track in Metal2 from the pin strip's lowest via
    a_via = inverter.low + R["V1.c1"] + VIA
    tracks.via1(canvas, A_X, a_via)
    canvas.rect("Metal2", A_X - R["M2.a"] // 2, TRACKS["A"], A_X + R["M2.a"] // 2, a_via + VIA + R["M2.c1"])
    router.reach("A", A_X)

    # ------------------------------------------------------------------------------
    # 3.3 V NMOS left of the island: MNC, MN1 with MN2, MND
    # ------------------------------------------------------------------------------

    mnc = nmos(N_LEFT, WN_CLEAR, L_CLEAR)
    left = mnc.right + N_SPACE
    mn1 = nmos(left, WN_LATCH, L_N, flipped=True)
    mn2 = nmos(left + n_shared(L_N), WN_LATCH, L_N)
    mnd = nmos(mn2.right + N_SPACE, WN_DETECT, LN_DETECT)

    # ------------------------------------------------------------------------------
    # 3.3 V island: the pull-up of Q and QB, MPO, MPD
    # ------------------------------------------------------------------------------

    island = Island(canvas, router)
    island_left = mnd.right + R["NW.d1"]
    right = pull_up(island, island_left + ISLAND_INSET)
    mpo = island.mos(right + R["Act.b"], WP_OUT, L_P)
    mpd = island.mos(mpo.right + R["Act.b"], WP_DETECT, LP_DETECT, flipped=True)
    island_right = mpd.right + ISLAND_INSET

    # ------------------------------------------------------------------------------
    # 3.3 V NMOS right of the island: MNO, MCR, the diode chain
    # ------------------------------------------------------------------------------

    # MNO's drain column is the pin X, on a Metal2 track
    x_column = T.M2_OFFSET + -(-(island_right + R["NW.d1"] + R["Cnt.c"] + HALF - T.M2_OFFSET) // T.SITE) * T.SITE
    mno = nmos(x_column - R["Cnt.c"] - HALF, WN_OUT, L_N, flipped=True)
    mcr = nmos(mno.left + n_shared(L_N), WN_RESERVOIR, L_RESERVOIR)
    left = mcr.right + N_SPACE
    diodes = [nmos(left + k * n_shared(L_DIODE), WN_DIODE, L_DIODE) for k in range(DIODES)]
    width = -(-(diodes[-1].right + R["TGO.a"] + R["TGO.b"] + T.RING) // T.SITE) * T.SITE

    # ------------------------------------------------------------------------------
    # Sources to VSS
    # ------------------------------------------------------------------------------

    # MCR shares its source with MNO, and its drain is VSS too
    for device, x in ((mnc, mnc.source_x), (mn1, mn1.source_x), (mnd, mnd.source_x), (mno, mno.source_x),
                      (mcr, mcr.drain_x)):
        canvas.rect("Metal1", x - HALF, 0, x + HALF, device.metal[1])

    # ------------------------------------------------------------------------------
    # Signal nets to their tracks
    # ------------------------------------------------------------------------------

    # NMOS drains
    router.join("Q", mnc.drain_x, mnc.metal[0], mnc.metal)
    router.join("Q", mn1.drain_x, mn1.metal[0], mn1.metal)
    router.join("QB", mn2.drain_x, mn2.metal[0], mn2.metal)
    router.join("CLR", mnd.drain_x, mnd.metal[0], mnd.metal)

    # NMOS gates
    for device, net in ((mnc, "CLR"), (mn1, "INB"), (mn2, "A"), (mnd, "A"), (mno, "QB")):
        router.join(net, gate(canvas, device, N_GATE_Y), N_GATE_Y)

    # island devices beside the pull-up
    island.column(mpo, mpo.source_x)
    island.column(mpo, mpo.drain_x, "X")
    island.column(mpd, mpd.drain_x, "CLR")
    island.column(mpd, mpd.source_x, "VLIM")
    island.gate(mpo, "QB")
    island.gate(mpd, "A")

    # output: MNO's drain column is the pin strip, down to M1.b from the VSS rail.
    # The strip ends M1.b below the QB via on MNO's gate, which lies closer
    # than M1.b to its side, and a stub one contact wide takes X on to its track.
    x_left, x_right = stack.strip(x_column)
    x_top = TRACKS["QB"] - VIA - R["V1.c1"] - R["M1.b"]
    canvas.pin("Metal1", "X", x_left, T.RAIL // 2 + R["M1.b"], x_right, x_top)
    router.join("X", x_column, x_top)

    # VLIM from the lowest diode's source, and the reservoir's gate
    router.join("VLIM", diodes[0].source_x, diodes[0].metal[0], diodes[0].metal)
    router.join("VLIM", gate(canvas, mcr, N_GATE_Y), N_GATE_Y)

    # each diode's gate to its drain above the gate contacts
    gate_top = N_GATE_Y + HALF + R["M1.c1"]
    for diode in diodes:
        x = gate(canvas, diode, N_GATE_Y)
        tracks.stub(canvas, diode.drain_x, diode.metal[1], gate_top)
        canvas.rect("Metal1", x - HALF, N_GATE_Y - HALF - R["M1.c1"], diode.drain_x + HALF, gate_top)

    router.finish()

    # ------------------------------------------------------------------------------
    # VDDH: Metal3 track, island ring, MD1's drain
    # ------------------------------------------------------------------------------

    canvas.pin("Metal3", "VDDH", 0, T.VDDH_Y - T.VDDH_TRACK // 2, width, T.VDDH_Y + T.VDDH_TRACK // 2)
    canvas.rect("NWell", island_left, ISLAND_BOTTOM, island_right, ISLAND_TOP)
    ring_left, ring_right = island_left + R["NW.e"], island_right - R["NW.e"]
    rings.ring(canvas, "ntap", ring_right - ring_left, ISLAND_RING[0], ISLAND_RING[1], {}, set(), origin=ring_left)
    tracks.vddh_stack(canvas, ring_right - T.RING_FIRST, ISLAND_RING[1] - T.RING // 2)
    tracks.vddh_stack(canvas, diodes[-1].drain_x, diodes[-1].bottom + WN_DIODE // 2)

    # ------------------------------------------------------------------------------
    # Rails, rings, P band
    # ------------------------------------------------------------------------------

    rings.frame(canvas, width, [(a_left, a_right), (inb_left, inb_right)])
    return canvas.finish()
