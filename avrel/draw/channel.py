# ==============================================================================
# channel.py  Metal1 lanes across the rings to a Metal2 channel
# ==============================================================================

from avrel import template as T
from avrel.draw import pair as stack, tracks
from avrel.tech import RULES as R

HALF      = R["Cnt.a"] // 2
LANDING   = tracks.VIA + R["V1.c"]                   # half a Via1 landing across a lane
LANE      = LANDING + R["M1.b"] + HALF               # lane pitch where either lane lands a via
STRIP_GAP = stack.STRIP // 2 + R["M1.b"] + LANDING   # pin strip to the next lane
GATE_PAD  = HALF + R["Cnt.d"]                        # half a gate contact's poly pad

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# P row on the template, its gate contacts between it and the VDD ring
P_BOTTOM   = T.VDD_RING_BOTTOM + T.RING + stack.GATE_GAP
P_GATE_Y   = P_BOTTOM - stack.GATE_IN
P_GATE_TOP = P_GATE_Y + HALF + R["M1.c1"]

# N row on the VSS ring's lower run: the ring's pSD keeps pSD.j from the gates
N_BOTTOM = T.RING // 2 + R["pSD.c1"] + R["pSD.j"]

# gate contact levels over the N row, one pad and Gat.b apart, so that a poly
# bar on one level passes over the pads of the level below
LEVEL_PITCH = 2 * GATE_PAD + R["Gat.b"]

# the highest Metal2 track: its via's landing keeps M1.b from the VSS ring's upper run
TRACK_TOP = T.VSS_RING_TOP - T.RING - R["M1.b"] - tracks.VIA - R["V1.c1"]


def levels(top, count):
    """Gate contact heights over an N row whose Metal1 ends at top, the lowest M1.b above it."""
    first = top + R["M1.b"] + R["M1.c1"] + HALF
    return [first + k * LEVEL_PITCH for k in range(count)]


def heights(count):
    """Track heights from the lowest up to TRACK_TOP, one Metal2 pitch apart."""
    return [TRACK_TOP - k * tracks.PITCH for k in reversed(range(count))]

# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------

RUNS = ((T.VSS_RING_TOP - T.RING, T.VSS_RING_TOP), (T.VDD_RING_BOTTOM, T.VDD_RING_BOTTOM + T.RING))


class Channel:
    """Metal1 lanes along y, each through its net's track with a Via1 there, and the inner ring runs they cross.

    A lane that crosses one inner run crosses both, because rings.frame cuts
    the contact rows of both runs at the same crossings.
    """

    def __init__(self, canvas, router):
        self.canvas = canvas
        self.router = router
        self.crossings = []

    def lane(self, net, x, low, high, width=R["Cnt.a"]):
        """A lane from low to high, stretched to its net's track."""
        y = self.router.y(net)
        low, high = min(low, y), max(high, y)
        self.canvas.rect("Metal1", x - width // 2, low, x + width // 2, high)
        self.router.via(net, x)
        self.cross(x - width // 2, x + width // 2, low, high)

    def pin(self, net, x, low, high):
        """A pin strip on the Metal2 track at x, as a lane from low to high."""
        y = self.router.y(net)
        low, high = min(low, y - tracks.VIA - R["V1.c1"]), max(high, y + tracks.VIA + R["V1.c1"])
        left, right = stack.strip(x)
        self.canvas.pin("Metal1", net, left, low, right, high)
        self.router.via(net, x)
        self.cross(left, right, low, high)

    def cross(self, left, right, low, high):
        hits = [low < top and high > bottom for bottom, top in RUNS]
        if any(hits) and not all(hits):
            raise ValueError(f"{self.canvas.name}: the lane at {left}..{right} crosses one inner ring run, not both")
        if all(hits):
            self.crossings.append((left, right))
