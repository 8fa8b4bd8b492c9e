# ==============================================================================
# budget.py  Template test layouts of the three band budgets
# ==============================================================================

import argparse
import pathlib

import gdsfactory as gf

from avrel import template as T
from avrel.draw import Canvas, contacts, devices, rings, write
from avrel.draw.pair import GATE_GAP, GATE_IN, LEFT, STRIP
from avrel.tech import RULES as R

WIDTH    = 4 * T.SITE
HV_WIDTH = 6 * T.SITE
HV_LEFT  = T.RING + R["TGO.b"] + R["TGO.a"]     # ring outside the thick oxide
ISLAND_WIDTH = 7 * T.SITE
HALF     = R["Cnt.a"] // 2
# the PCell's ThickGateOx past the Activ at the gate ends: end cap, then TGO.c
HV_NMOS_OXIDE = R["Gat.c"] + R["TGO.c"]
LAYOUTS = ["budget_pband", "budget_nregion", "budget_island"]


def tap_ring(canvas, tap, width, bottom, top, crossing, rail_run):
    """A closed tap ring over the test cell, its inner run crossed by one Metal1 wire."""
    inner = "top" if rail_run == "bottom" else "bottom"
    rings.ring(canvas, tap, width, bottom, top, {inner: [crossing]}, {rail_run})


def gate_wire(canvas, device, y, far):
    """Gate contact at y and a Metal1 wire from it out to far, across the ring."""
    x = device.source_x
    devices.gate_contact(canvas, device, x, y)
    low, high = sorted((y, far))
    canvas.rect("Metal1", x - STRIP // 2, low - HALF - R["M1.c1"], x + STRIP // 2, high + HALF + R["M1.c1"])
    return x - STRIP // 2, x + STRIP // 2


@gf.cell
def budget_pband(shrink: int = 0):
    """A 1.12 um sg13_lv_pmos between the P-band ring runs, the band at its minimum height."""
    canvas = Canvas("budget_pband")
    top = T.PBAND_MIN - shrink
    canvas.rect("NWell", -R["NW.e"], 0, WIDTH + R["NW.e"], top + T.RING // 2 + R["NW.e"])
    canvas.rect("Metal1", 0, top - T.RAIL // 2, WIDTH, top + T.RAIL // 2)

    bottom = T.PBAND_RING_IN + T.RING + GATE_GAP
    pmos = devices.mos(canvas, "sg13_lv_pmos", LEFT, bottom, T.PMOS_ONE_FINGER, R["Gat.a"])
    crossing = gate_wire(canvas, pmos, bottom - GATE_IN, -T.TRACK)
    tap_ring(canvas, "ntap", WIDTH, T.PBAND_RING_IN, top + T.RING // 2, crossing, "top")

    # source to the rail
    canvas.rect("Metal1", pmos.source_x - HALF, pmos.metal[0], pmos.source_x + HALF, top)
    return canvas.finish()


@gf.cell
def budget_nregion(shrink: int = 0):
    """A 1.50 um sg13_hv_nmos in ThickGateOx inside the VSS ring."""
    canvas = Canvas("budget_nregion")
    gap = R["TGO.b"] + HV_NMOS_OXIDE - shrink
    bottom = T.RING // 2 + gap
    nmos = devices.mos(canvas, "sg13_hv_nmos", HV_LEFT, bottom, T.HV_NMOS_ONE_FINGER, R["Gat.a3"])
    top = nmos.top + HV_NMOS_OXIDE + R["TGO.b"] + T.RING
    canvas.rect("Metal1", 0, -T.RAIL // 2, HV_WIDTH, T.RAIL // 2)

    crossing = gate_wire(canvas, nmos, nmos.top + GATE_IN, top + T.TRACK)
    tap_ring(canvas, "ptap", HV_WIDTH, -T.RING // 2, top, crossing, "bottom")

    # source to the rail
    canvas.rect("Metal1", nmos.source_x - HALF, 0, nmos.source_x + HALF, nmos.metal[1])
    return canvas.finish()


@gf.cell
def budget_island(shrink: int = 0):
    """A 1.00 um sg13_hv_pmos in the 3.3 V island with its VDDH ring, between the VSS edge and the P band."""
    canvas = Canvas("budget_island")
    base = T.ISLAND_BOTTOM
    canvas.rect("NWell", 0, base, ISLAND_WIDTH, base + T.ISLAND_MIN)

    ring_bottom = base + R["NW.e"]
    bottom = ring_bottom + T.RING + T.ISLAND_GAP
    pmos = devices.mos(canvas, "sg13_hv_pmos", R["NW.e"] + HV_LEFT, bottom, T.HV_PMOS_ONE_FINGER, R["Gat.a4"])
    own = pmos.metal is None
    gate_y = bottom - (R["Cnt.e"] + HALF if own else GATE_IN)
    crossing = gate_wire(canvas, pmos, gate_y, base - R["NW.e"])
    island_ring = (R["NW.e"], ISLAND_WIDTH - R["NW.e"])
    ring_top = base + T.ISLAND_MIN - R["NW.e"]
    rings.ring(canvas, "ntap", island_ring[1] - island_ring[0], ring_bottom, ring_top, {"bottom": [crossing]}, set(),
               origin=island_ring[0])

    # VDDH from the Metal3 track at mid-height down to the ring's upper run
    vddh(canvas, T.M2_OFFSET + 3 * T.SITE, ring_top - T.RING // 2)

    # source and drain pads of the own drawing, the source clear of the gate wire
    if own:
        clear = gate_y + HALF + R["M1.c1"] + R["M1.b"] + R["M1.c1"]
        for x, low in ((pmos.source_x, clear), (pmos.drain_x, pmos.bottom)):
            low, high = devices.terminal(canvas, pmos, x, low, pmos.top)
            canvas.rect("Metal1", x - HALF, low, x + HALF, high)

    # VSS run below the island and the 1.2 V NWell with its VDD run above
    pwell_run = (-T.RING // 2, T.RING // 2)
    canvas.rect("Activ", 0, pwell_run[0], ISLAND_WIDTH, pwell_run[1])
    canvas.rect("pSD", -R["pSD.c1"], pwell_run[0] - R["pSD.c1"], ISLAND_WIDTH + R["pSD.c1"], pwell_run[1] + R["pSD.c1"])
    canvas.rect("Metal1", 0, -T.RAIL // 2, ISLAND_WIDTH, T.RAIL // 2)
    edge = base + T.ISLAND_MIN + T.ISLAND_TO_PBAND - shrink
    canvas.rect("NWell", -R["NW.e"], edge, ISLAND_WIDTH + R["NW.e"], edge + 2 * R["NW.e"] + T.RING)
    canvas.rect("Activ", 0, edge + R["NW.e"], ISLAND_WIDTH, edge + R["NW.e"] + T.RING)
    canvas.rect("Metal1", 0, edge + R["NW.e"], ISLAND_WIDTH, edge + R["NW.e"] + T.RING)
    for y in (0, edge + R["NW.e"] + T.RING // 2):
        for x in T.m2_tracks(ISLAND_WIDTH):
            contacts.one(canvas, x, y)
    return canvas.finish()


def vddh(canvas, x, y):
    """The VDDH Metal3 track over the test cell, joined to Metal1 at (x, y) through Via2, Metal2 and Via1."""
    canvas.rect("Metal3", 0, T.VDDH_Y - T.VDDH_TRACK // 2, ISLAND_WIDTH, T.VDDH_Y + T.VDDH_TRACK // 2)
    half, side = R["V1.a"] // 2, max(R["M2.c1"], R["V2.c1"])
    canvas.rect("Via1", x - half, y - half, x + half, y + half)
    canvas.rect("Via2", x - half, T.VDDH_Y - half, x + half, T.VDDH_Y + half)
    canvas.rect("Metal2", x - half - side, y - half - R["M2.c1"], x + half + side, T.VDDH_Y + half + R["V2.c1"])


BUILDERS = {"budget_pband": budget_pband, "budget_nregion": budget_nregion, "budget_island": budget_island}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the template test layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--shrink", type=int, default=0, help="nm taken from each budget")
    args = parser.parse_args(argv)
    for name, builder in BUILDERS.items():
        suffix = f"_shrink{args.shrink}" if args.shrink else ""
        path = write(builder(args.shrink), pathlib.Path(args.out) / f"{name}{suffix}.gds")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
