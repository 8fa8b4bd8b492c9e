# ==============================================================================
# devices.py  One-finger MOS devices from ihp-gdsfactory's PCells
# ==============================================================================

import dataclasses

import ihp.cells
import klayout.db as db

from avrel.draw import contacts
from avrel.tech import LAYERS, RULES as R

# Activ enclosure of a contact, contact, contact to gate
SD = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"]

# A device narrower than one contact's Activ is drawn by the PCell as a
# dogbone: a square contact pad at each end, joined by a channel W wide,
# with the gate Gat.d from each pad.
PAD      = R["Cnt.a"] + 2 * R["Cnt.c"]
PAD_GATE = PAD + R["Gat.d"]

KINDS = {
    "sg13_lv_nmos": {"p": False, "hv": False},
    "sg13_lv_pmos": {"p": True,  "hv": False},
    "sg13_hv_nmos": {"p": False, "hv": True},
    "sg13_hv_pmos": {"p": True,  "hv": True},
}

PCELLS = {
    "sg13_lv_nmos": ihp.cells.nmos,
    "sg13_lv_pmos": ihp.cells.pmos,
    "sg13_hv_nmos": ihp.cells.nmos_hv,
    "sg13_hv_pmos": ihp.cells.pmos_hv,
}

# The sg13_hv_pmos PCell draws ThickGateOx 0.62 um around its Activ, which
# reaches the island's VDDH ring. The ring's tap then lies in thick oxide and
# needs NW.e1 (0.62 um) of NWell where the island gives NW.e (0.24 um), so this
# device is drawn here.
OWN = {"sg13_hv_pmos"}

# the PCell's port markers, which would read as unlabelled pins
PIN_DATATYPE = 2


@dataclasses.dataclass
class Mos:
    """A placed device: its Activ extent, the x centres of its terminals and their Metal1."""
    kind: str
    left: int
    bottom: int
    width: int       # W, along y
    length: int      # L, along x
    flipped: bool    # drain on the left
    metal: tuple | None = None  # y extent of the source and drain Metal1 that the PCell draws

    @property
    def dogbone(self):
        return self.width < PAD

    @property
    def reach(self):
        """Activ from its left end to the gate."""
        return PAD_GATE if self.dogbone else SD

    @property
    def gate_left(self):
        return self.left + self.reach

    @property
    def right(self):
        return self.left + 2 * self.reach + self.length

    @property
    def top(self):
        return self.bottom + (PAD if self.dogbone else self.width)

    @property
    def channel(self):
        """y extent of the Activ under the gate, centred on a dogbone's pads."""
        low = self.bottom + (PAD - self.width) // 2 if self.dogbone else self.bottom
        return low, low + self.width

    @property
    def source_x(self):
        near = self.left + R["Cnt.c"] + R["Cnt.a"] // 2
        far = self.right - R["Cnt.c"] - R["Cnt.a"] // 2
        return far if self.flipped else near

    @property
    def drain_x(self):
        near = self.left + R["Cnt.c"] + R["Cnt.a"] // 2
        far = self.right - R["Cnt.c"] - R["Cnt.a"] // 2
        return near if self.flipped else far


def span(width, length):
    """Activ length of a one-finger PCell, from one end to the other."""
    return 2 * (PAD_GATE if width < PAD else SD) + length


def shared(device):
    """Left end of a PCell whose near contact column is the far column of device."""
    return device.right - PAD


def ending(x, width, length):
    """Left end of a PCell whose far contact column lies at x."""
    return x + PAD // 2 - span(width, length)


def mos(canvas, kind, left, bottom, width, length, flipped=False):
    """One finger with its Activ's lower left corner at (left, bottom)."""
    if kind not in KINDS:
        raise ValueError(f"{canvas.name}: no device kind {kind}")
    if kind in OWN:
        return own(canvas, kind, left, bottom, width, length, flipped)
    return pcell(canvas, kind, left, bottom, width, length, flipped)


def expected(width, length):
    """Activ and Cont of the one-finger PCell that Mos assumes, or None where it assumes none.

    A box device holds its contacts in columns that the PCell spaces itself,
    so only its Activ is given. A dogbone holds one contact in each pad, and
    its channel is centred on the pads, which needs an even margin.
    """
    if width >= PAD:
        return db.Region(db.Box(0, 0, 2 * SD + length, width)), None
    margin = PAD - width
    if margin % 2:
        return None, None
    right = 2 * PAD_GATE + length
    pads = db.Region(db.Box(0, 0, PAD, PAD)) + db.Region(db.Box(right - PAD, 0, right, PAD))
    activ = (pads + db.Region(db.Box(0, margin // 2, right, margin // 2 + width))).merged()
    half, centre = R["Cnt.a"] // 2, PAD // 2
    cuts = db.Region()
    for x in (centre, right - centre):
        cuts.insert(db.Box(x - half, centre - half, x + half, centre + half))
    return activ, cuts


def pcell(canvas, kind, left, bottom, width, length, flipped=False):
    """The ihp-gdsfactory PCell, flattened into the canvas without its port markers."""
    device = PCELLS[kind](width=width / 1000, length=length / 1000)
    layout, cell = device.kcl.layout, device.kdb_cell
    if layout is not canvas.layout:
        raise ValueError(f"{canvas.name}: the {kind} PCell lies in another layout")

    # The terminal positions of Mos assume the PCell's one-finger geometry.
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Cont"]))).merged()
    want_activ, want_cuts = expected(width, length)
    if want_activ is None or not (activ ^ want_activ).is_empty():
        raise ValueError(f"{canvas.name}: the {kind} PCell of W {width} nm, L {length} nm has Activ {activ.bbox()}")
    if want_cuts is not None and not (cuts ^ want_cuts).is_empty():
        raise ValueError(f"{canvas.name}: the {kind} PCell of W {width} nm, L {length} nm has "
                         f"{cuts.count()} contacts, not one in each pad")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).bbox()

    shift = db.ICplxTrans(db.Trans(left, bottom))
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == PIN_DATATYPE:
            continue
        canvas.cell.shapes(index).insert(cell.begin_shapes_rec(index), shift)
    return Mos(kind, left, bottom, width, length, flipped, (bottom + metal.bottom, bottom + metal.top))


def own(canvas, kind, left, bottom, width, length, flipped=False):
    """Activ, gate, implant and oxide of one finger; contacts are drawn by the caller."""
    draw(canvas, kind, left, bottom, width, [left + SD], [length])
    return Mos(kind, left, bottom, width, length, flipped)


def chain(canvas, kind, left, bottom, width, lengths, contacted, flipped=None):
    """Own devices in series on one Activ; returns them left to right.

    contacted tells for each inner diffusion whether it carries contacts: a
    contacted one is wide enough for a column Cnt.f from both gates, an
    uncontacted one (a series node) only Gat.b, or Gat.b1 between 3.3 V gates.
    flipped tells for each device whether its drain is on the left; by default
    every source is on the left.
    """
    if kind not in OWN:
        raise ValueError(f"{canvas.name}: {kind} is drawn from its PCell, which draws one device")
    if len(contacted) != len(lengths) - 1:
        raise ValueError(f"{canvas.name}: {len(lengths)} gates need {len(lengths) - 1} inner diffusions")
    flipped = flipped or [False] * len(lengths)
    if len(flipped) != len(lengths):
        raise ValueError(f"{canvas.name}: {len(lengths)} gates need {len(lengths)} flips, not {len(flipped)}")
    shared = 2 * R["Cnt.f"] + R["Cnt.a"]
    series = R["Gat.b1"] if KINDS[kind]["hv"] else R["Gat.b"]

    # gate positions along the Activ
    gate_lefts = [left + SD]
    for length, has_contacts in zip(lengths, contacted):
        gate_lefts.append(gate_lefts[-1] + length + (shared if has_contacts else series))
    draw(canvas, kind, left, bottom, width, gate_lefts, lengths)

    # Each device is given an SD-wide box on both sides of its gate, so that
    # its source_x and drain_x fall on the columns of a shared diffusion.
    return [Mos(kind, gate_left - SD, bottom, width, length, flip)
            for gate_left, length, flip in zip(gate_lefts, lengths, flipped)]


def draw(canvas, kind, left, bottom, width, gate_lefts, lengths):
    """One Activ from left to SD past the last gate, its gates, and the implant and oxide of its kind."""
    spec = KINDS[kind]
    if width < PAD:
        raise ValueError(f"{canvas.name}: an own {kind} of W {width} nm is narrower than one contact's Activ")
    right = gate_lefts[-1] + lengths[-1] + SD
    top = bottom + width
    canvas.rect("Activ", left, bottom, right, top)

    # gates with their end caps
    for gate_left, length in zip(gate_lefts, lengths):
        canvas.rect("GatPoly", gate_left, bottom - R["Gat.c"], gate_left + length, top + R["Gat.c"])

    # pSD around a PMOS: Activ enclosure and gate enclosure
    if spec["p"]:
        over = R["pSD.i1"] if spec["hv"] else R["pSD.i"]
        side = max(R["pSD.c"], over - SD)
        canvas.rect("pSD", left - side, bottom - over, right + side, top + over)

    # thick oxide over a 3.3 V device
    if spec["hv"]:
        canvas.rect("ThickGateOx", left - R["TGO.a"], bottom - R["TGO.c"], right + R["TGO.a"], top + R["TGO.c"])


def terminal(canvas, device, x, low, high):
    """A contact column on a source or drain of an own device, with its Metal1 end caps."""
    if device.metal is not None:
        raise ValueError(f"{canvas.name}: the {device.kind} PCell draws its own source and drain contacts")
    low, high = max(low, device.bottom + R["Cnt.c"]), min(high, device.top - R["Cnt.c"])
    centres = contacts.column(canvas, x, low, high)
    half = R["Cnt.a"] // 2
    return centres[0] - half - R["M1.c1"], centres[-1] + half + R["M1.c1"]


def gate_contact(canvas, device, x, y):
    """A poly pad with one contact at (x, y), joined to the device's gate by a poly bar."""
    pad = R["Cnt.a"] // 2 + R["Cnt.d"]
    gate_left = device.gate_left
    canvas.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
    low, high = min(x - pad, gate_left), max(x + pad, gate_left + device.length)
    canvas.rect("GatPoly", low, y - pad, high, y + pad)
    if y > device.top:
        canvas.rect("GatPoly", gate_left, device.top, gate_left + device.length, y + pad)
    else:
        canvas.rect("GatPoly", gate_left, y - pad, gate_left + device.length, device.bottom)
    contacts.one(canvas, x, y)
