# ==============================================================================
# tracks.py  Metal2 signal tracks reached through Metal1 and Via1
# ==============================================================================

from avrel import template as T
from avrel.tech import GRID, RULES as R

HALF  = R["Cnt.a"] // 2
VIA   = R["V1.a"] // 2
PITCH = R["M2.a"] + R["M2.b"]

# A Metal1 stub one contact wide keeps M1.d only from this length on, so a
# shorter one runs on past its via.
REACH = -(-R["M1.d"] // (R["Cnt.a"] * GRID)) * GRID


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


def table(low, nets):
    """Track y of each net, from low upwards at the Metal2 pitch."""
    return {net: low + index * PITCH for index, net in enumerate(nets)}


class Router:
    """One Metal2 track per net at the y of its table, drawn by finish over every terminal that reached it.

    Nets may share a y when their tracks do not meet along x.
    """

    def __init__(self, canvas, tracks):
        self.canvas = canvas
        self.tracks = dict(tracks)
        self.reached = {}

    def y(self, net):
        if net not in self.tracks:
            raise ValueError(f"{self.canvas.name}: no track for net {net}")
        return self.tracks[net]

    def reach(self, net, x):
        """Extends the net's track to x, where the cell meets it in its own way."""
        self.y(net)
        self.reached.setdefault(net, []).append(x)

    def via(self, net, x):
        """A Via1 on the net's track at x, for a terminal whose Metal1 the cell draws."""
        via1(self.canvas, x, self.y(net))
        self.reach(net, x)

    def join(self, net, x, y_from, span=None):
        """A terminal at (x, y_from), whose Metal1 spans span, wired along y to its net's track."""
        y = self.y(net)
        low, high = span or (y_from, y_from)
        low, high = min(low, y), max(high, y)

        # stub past the via, away from the terminal
        end = y
        if high - low < REACH:
            end = high - REACH if y < y_from else low + REACH
        stub(self.canvas, x, y_from, end)
        self.via(net, x)

    def finish(self):
        """Every net's track; fails where two nets at one y come closer than M2.b."""
        cap = VIA + R["M2.c1"]
        spans = sorted((self.tracks[net], min(xs) - cap, max(xs) + cap, net) for net, xs in self.reached.items())
        last = {}
        for y, left, right, net in spans:
            if y in last and left - last[y][0] < R["M2.b"]:
                raise ValueError(f"{self.canvas.name}: the tracks of {last[y][1]} and {net} at y {y} "
                                 f"are {left - last[y][0]} nm apart, under M2.b")
            if y not in last or right > last[y][0]:
                last[y] = (right, net)
        for net, xs in self.reached.items():
            track(self.canvas, self.tracks[net], xs)
