# ==============================================================================
# contacts.py  Contact columns and rows on the kit's Cont rules
# ==============================================================================

from avrel.tech import RULES as R

CUT   = R["Cnt.a"]
PITCH = R["Cnt.a"] + R["Cnt.b"]


def fit(low, high):
    """Centres of as many contacts as fit between low and high, centred."""
    count = (high - low - CUT) // PITCH + 1
    if count < 1:
        raise ValueError(f"no contact fits between {low} and {high}")
    slack = high - low - CUT - (count - 1) * PITCH
    start = low + CUT // 2 + slack // 2 // 5 * 5
    return [start + n * PITCH for n in range(count)]


def column(canvas, x, low, high):
    """A column of contacts centred on x, inside low..high; returns the centres."""
    centres = fit(low, high)
    for y in centres:
        canvas.rect("Cont", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
    return centres


def one(canvas, x, y):
    canvas.rect("Cont", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
