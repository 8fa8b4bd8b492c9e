# ==============================================================================
# devices.py  One-finger MOS devices drawn on the kit's layers
# ==============================================================================

import dataclasses

from avrel.draw import contacts
from avrel.tech import RULES as R

# Activ enclosure of a contact, contact, contact to gate
SD = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"]

KINDS = {
    "sg13_lv_nmos": {"p": False, "hv": False},
    "sg13_lv_pmos": {"p": True,  "hv": False},
    "sg13_hv_nmos": {"p": False, "hv": True},
    "sg13_hv_pmos": {"p": True,  "hv": True},
}


@dataclasses.dataclass
class Mos:
    """A drawn device: its Activ box and the x centres of its terminals."""
    kind: str
    left: int
    bottom: int
    width: int       # W, along y
    length: int      # L, along x
    flipped: bool    # drain on the left

    @property
    def right(self):
        return self.left + 2 * SD + self.length

    @property
    def top(self):
        return self.bottom + self.width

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


def mos(canvas, kind, left, bottom, width, length, flipped=False):
    """Activ, gate, implant and oxide of one finger; contacts are drawn by the caller."""
    spec, device = KINDS[kind], Mos(kind, left, bottom, width, length, flipped)
    canvas.rect("Activ", device.left, device.bottom, device.right, device.top)

    # gate with its end caps
    gate_left = device.left + SD
    canvas.rect("GatPoly", gate_left, device.bottom - R["Gat.c"], gate_left + length, device.top + R["Gat.c"])

    # pSD around a PMOS: Activ enclosure and gate enclosure
    if spec["p"]:
        over = R["pSD.i1"] if spec["hv"] else R["pSD.i"]
        side = max(R["pSD.c"], over - SD)
        canvas.rect("pSD", device.left - side, device.bottom - over, device.right + side, device.top + over)

    # thick oxide over a 3.3 V device
    if spec["hv"]:
        canvas.rect("ThickGateOx", device.left - R["TGO.a"], device.bottom - R["TGO.c"],
                    device.right + R["TGO.a"], device.top + R["TGO.c"])
    return device


def terminal(canvas, device, x, low, high):
    """A contact column on a source or drain, with its Metal1 end caps."""
    low, high = max(low, device.bottom + R["Cnt.c"]), min(high, device.top - R["Cnt.c"])
    centres = contacts.column(canvas, x, low, high)
    half = R["Cnt.a"] // 2
    return centres[0] - half - R["M1.c1"], centres[-1] + half + R["M1.c1"]


def gate_contact(canvas, device, x, y):
    """A poly pad with one contact at (x, y), joined to the device's gate by a poly bar."""
    pad = R["Cnt.a"] // 2 + R["Cnt.d"]
    gate_left = device.left + SD
    canvas.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
    low, high = min(x - pad, gate_left), max(x + pad, gate_left + device.length)
    canvas.rect("GatPoly", low, y - pad, high, y + pad)
    if y > device.top:
        canvas.rect("GatPoly", gate_left, device.top, gate_left + device.length, y + pad)
    else:
        canvas.rect("GatPoly", gate_left, y - pad, gate_left + device.length, device.bottom)
    contacts.one(canvas, x, y)
