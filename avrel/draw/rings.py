# ==============================================================================
# rings.py  Guard rings and taps at 0.30 um of Activ
# ==============================================================================

import klayout.db as db

from avrel import template as T
from avrel.draw import contacts
from avrel.tech import RULES as R

CUT = R["Cnt.a"]


def grid(width):
    """Contact centres of a ring run in a cell of this width."""
    return list(range(T.RING_FIRST, width - T.RING_FIRST + 1, T.RING_PITCH))


def free_runs(width, crossings):
    """Metal1 intervals of a crossed run: inside the cell by half a spacing, clear of each crossing wire."""
    edge = R["M1.b"] // 2
    runs = [(edge, width - edge)]
    for left, right in sorted(crossings):
        cut = (left - R["M1.b"], right + R["M1.b"])
        runs = [piece for low, high in runs for piece in ((low, min(high, cut[0])), (max(low, cut[1]), high)) if piece[1] > piece[0]]
    return runs


def run_contacts(canvas, width, y, crossings, under_rail, origin=0):
    """Contacts along one run centred on y; under a rail every grid site holds one."""
    half = CUT // 2
    if under_rail:
        # The run under a rail is shared with the mirrored row, whose cells sit at
        # other offsets: contacts on site centres coincide there, a 0.34 um grid would not.
        for x in T.m2_tracks(width):
            contacts.one(canvas, origin + x, y)
        return
    for low, high in free_runs(width, crossings):
        held = [x for x in grid(width) if x - half - R["M1.c1"] >= low and x + half + R["M1.c1"] <= high]
        if held:
            canvas.rect("Metal1", origin + low, y - T.RING // 2, origin + high, y + T.RING // 2)
            for x in held:
                contacts.one(canvas, origin + x, y)


def ring(canvas, tap, width, bottom, top, crossings, rail_runs, legs=True, origin=0):
    """A ring of tap Activ over width from bottom to top, its left side at origin; tap is 'ptap' or 'ntap'.

    crossings maps a run ('bottom' or 'top') to the x extents of the Metal1 wires that cross it.
    """
    outer = db.Region(db.Box(0, bottom, width, top))

    # Side legs carry no contacts: the abutted neighbour's leg would put its
    # contact 0.14 um away, under Cnt.b.
    if legs:
        inner = db.Region(db.Box(T.RING, bottom + T.RING, width - T.RING, top - T.RING))
        activ = outer - inner
    else:
        activ = db.Region(db.Box(0, bottom, width, bottom + T.RING)) + db.Region(db.Box(0, top - T.RING, width, top))
    shift = db.Trans(origin, 0)
    canvas.region("Activ", activ.transformed(shift))
    if tap == "ptap":
        canvas.region("pSD", activ.sized(R["pSD.c1"]).transformed(shift))
    for y, run in ((bottom + T.RING // 2, "bottom"), (top - T.RING // 2, "top")):
        local = [(left - origin, right - origin) for left, right in crossings.get(run, ())]
        run_contacts(canvas, width, y, local, run in rail_runs, origin)


def frame(canvas, width, crossings=(), legs=True):
    """Rails, both rings, the P-band NWell and the boundary of a row cell."""
    canvas.rect("prBoundary", 0, 0, width, T.HEIGHT)

    # rails
    half = T.RAIL // 2
    canvas.pin("Metal1", "VSS", 0, -half, width, half)
    canvas.pin("Metal1", "VDD", 0, T.HEIGHT - half, width, T.HEIGHT + half)

    # VSS ring around the N region, VDD ring around the P band
    ring(canvas, "ptap", width, T.VSS_RING_BOTTOM, T.VSS_RING_TOP, {"top": crossings}, {"bottom"}, legs)
    ring(canvas, "ntap", width, T.VDD_RING_BOTTOM, T.VDD_RING_TOP, {"bottom": crossings}, {"top"}, legs)

    # P-band NWell, past both sides to enclose the side runs
    canvas.rect("NWell", -R["NW.e"], T.NWELL_Y, width + R["NW.e"], T.NWELL_TOP)
