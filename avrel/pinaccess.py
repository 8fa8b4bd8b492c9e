# ==============================================================================
# pinaccess.py  On-track Via1 access points of LEF signal pins
# ==============================================================================

import decimal
import pathlib
import sys

from avrel.tech import RULES as R
from avrel.template import M2_OFFSET, SITE, TRACK

# ------------------------------------------------------------------------------
# Via1 and its Metal2, in nm from the via centre
# ------------------------------------------------------------------------------

HALF_VIA  = R["V1.a"] // 2
SIDE      = HALF_VIA + R["V1.c"]      # Metal1 enclosure on every side
END_CAP   = HALF_VIA + R["V1.c1"]     # Metal1 end cap on two opposite sides
M2_HALF_X = HALF_VIA + R["M2.c"]      # vertical Metal2 pad, 0.20 x 0.29 um
M2_HALF_Y = HALF_VIA + R["M2.c1"]
M2_SPACE  = R["M2.b"]

assert R["V1.a"] % 2 == 0

NANOMETRES = decimal.Decimal(1000)
LOW_POINTS = 2
POWER_USES = ("POWER", "GROUND")

# blocks skipped outside macros, each closed by END and the word given
NAMED_BLOCKS   = ("SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE")
KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")
# words that start a block, so a statement that reaches one has lost its ';'
STRUCTURE = ("END", "MACRO", "PIN", "OBS", "PORT")


class LefError(Exception):
    pass

# ------------------------------------------------------------------------------
# Tokens
# ------------------------------------------------------------------------------

def tokens(path):
    """(word, line) pairs of a LEF file, with comments dropped and quoted strings kept whole."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: not readable ({error})") from None

    found = []
    for number, line in enumerate(text.split("\n"), 1):
        position = 0
        while position < len(line):
            character = line[position]
            if character.isspace():
                position += 1
            elif character == "#":
                break
            elif character == '"':
                end = line.find('"', position + 1)
                if end < 0:
                    raise LefError(f"{path}:{number}: unclosed quote")
                found.append((line[position:end + 1], number))
                position = end + 1
            else:
                end = position
                while end < len(line) and not line[end].isspace():
                    end += 1
                found.append((line[position:end], number))
                position = end
    return found


class Reader:
    def __init__(self, path):
        self.path = path
        self.words = tokens(path)
        self.index = 0

    def fail(self, line, message):
        raise LefError(f"{self.path}:{line}: {message}")

    def done(self):
        return self.index >= len(self.words)

    def next(self, what):
        if self.done():
            last = self.words[-1][1] if self.words else 1
            self.fail(last, f"file ends where {what} is expected")
        word = self.words[self.index]
        self.index += 1
        return word

    def statement(self, head, line):
        """The words after HEAD up to its ';'."""
        words = []
        while True:
            word, at = self.next(f"the ';' of {head} (line {line})")
            if word == ";":
                return words
            if word.upper() in STRUCTURE:
                self.fail(at, f"{head} of line {line} has no ';' before {word}")
            words.append(word)

    def closes(self, kind, name, line, at):
        """Reads the name after the END at line at, which must close KIND NAME of line."""
        end, end_line = self.next(f"the name after END (line {at})")
        if end != name:
            self.fail(end_line, f"{kind} {name} of line {line} has no END {name}; END {end} found")

    def skip_block(self, head, name, line, keyword=False):
        """Skip to END NAME, NAME in any case where it is a keyword."""
        while True:
            word, _ = self.next(f"END {name} of {head} (line {line})")
            if word.upper() == "END" and not self.done():
                after = self.words[self.index][0]
                if after == name or keyword and after.upper() == name:
                    self.index += 1
                    return

    def nanometres(self, word, line, head):
        try:
            value = decimal.Decimal(word) * NANOMETRES
        except decimal.InvalidOperation:
            self.fail(line, f"{head} holds '{word}', not a number")
        if not value.is_finite() or value != value.to_integral_value():
            self.fail(line, f"{head} holds {word}, not a whole number of nanometres")
        return int(value)

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def polygon_rects(points):
    """Rectangles whose union is a rectilinear polygon, slab by slab in y; None if not rectilinear."""
    closed = points + points[:1]
    if any(a[0] != b[0] and a[1] != b[1] for a, b in zip(closed, closed[1:])):
        return None
    edges = [(a[0], min(a[1], b[1]), max(a[1], b[1]))
             for a, b in zip(closed, closed[1:]) if a[0] == b[0] and a[1] != b[1]]
    ys = sorted({y for _, y in points})
    rects = []
    for low, high in zip(ys, ys[1:]):
        crossings = sorted(x for x, bottom, top in edges if bottom <= low and top >= high)
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if left < right:
                rects.append((left, low, right, high))
    return rects


def overlaps(a, b):
    """True if the interiors of two boxes meet; boxes that only touch do not."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(box, rects):
    """True if the box lies within the union of the rectangles."""
    parts = [(max(box[0], r[0]), max(box[1], r[1]), min(box[2], r[2]), min(box[3], r[3]))
             for r in rects if overlaps(box, r)]
    xs = sorted({box[0], box[2]} | {x for p in parts for x in (p[0], p[2])})
    ys = sorted({box[1], box[3]} | {y for p in parts for y in (p[1], p[3])})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            x, y = left + right, bottom + top
            if not any(2 * p[0] <= x <= 2 * p[2] and 2 * p[1] <= y <= 2 * p[3] for p in parts):
                return False
    return True

# ------------------------------------------------------------------------------
# LEF structure
# ------------------------------------------------------------------------------

class Pin:
    def __init__(self, name):
        self.name = name
        self.use = None
        self.shapes = {}


class Macro:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.size = None
        self.origin = (0, 0)
        self.pins = []
        self.obstructions = {}

    def signal_pins(self):
        return [pin for pin in self.pins if pin.use not in POWER_USES]


def read_geometry(reader, head, line, shapes):
    """LAYER, RECT and POLYGON statements up to END, added to shapes {layer: [rect]}."""
    layer = None
    while True:
        word, at = reader.next(f"END of {head} (line {line})")
        word = word.upper()
        if word == "END":
            return
        if word in ("MACRO", "PIN", "OBS", "PORT"):
            reader.fail(at, f"{head} of line {line} has no END before {word}")
        if word == "LAYER":
            words = reader.statement("LAYER", at)
            if not words:
                reader.fail(at, "LAYER without a name")
            layer = words[0]
        elif word in ("RECT", "POLYGON"):
            words = reader.statement(word, at)
            if layer is None:
                reader.fail(at, f"{word} before any LAYER in {head}")
            if words and words[0].upper() == "MASK":
                words = words[2:]
            if words and words[0].upper() == "ITERATE":
                reader.fail(at, f"{word} ITERATE is not read")
            numbers = [reader.nanometres(w, at, word) for w in words]
            if word == "RECT":
                if len(numbers) != 4:
                    reader.fail(at, f"RECT holds {len(numbers)} numbers, not 4")
                x1, y1, x2, y2 = numbers
                rects = [(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
            else:
                if len(numbers) % 2 or len(numbers) < 8:
                    reader.fail(at, f"POLYGON holds {len(numbers)} numbers, not four or more points")
                rects = polygon_rects(list(zip(numbers[0::2], numbers[1::2])))
                if rects is None:
                    reader.fail(at, "POLYGON is not rectilinear")
            shapes.setdefault(layer, []).extend(rects)
        elif word in ("PATH", "VIA"):
            reader.fail(at, f"{word} in {head} is not read")
        else:
            reader.statement(word, at)


def read_pin(reader, name, line):
    pin = Pin(name)
    while True:
        word, at = reader.next(f"END {name} of PIN {name} (line {line})")
        word = word.upper()
        if word == "END":
            reader.closes("PIN", name, line, at)
            return pin
        if word in ("MACRO", "PIN", "OBS"):
            reader.fail(at, f"PIN {name} of line {line} has no END {name} before {word}")
        if word == "PORT":
            read_geometry(reader, f"PORT of PIN {name}", at, pin.shapes)
        elif word == "USE":
            words = reader.statement("USE", at)
            if len(words) != 1:
                reader.fail(at, f"USE of PIN {name} holds {len(words)} words, not 1")
            pin.use = words[0].upper()
        else:
            reader.statement(word, at)


def read_macro(reader, name, line):
    macro = Macro(name, line)
    while True:
        word, at = reader.next(f"END {name} of MACRO {name} (line {line})")
        word = word.upper()
        if word == "END":
            reader.closes("MACRO", name, line, at)
            break
        if word == "MACRO":
            reader.fail(at, f"MACRO {name} of line {line} has no END {name} before MACRO")
        if word == "PIN":
            pin_name, _ = reader.next(f"the name of PIN (line {at})")
            if any(pin.name == pin_name for pin in macro.pins):
                reader.fail(at, f"PIN {pin_name} appears twice in MACRO {name}")
            macro.pins.append(read_pin(reader, pin_name, at))
        elif word == "OBS":
            read_geometry(reader, f"OBS of MACRO {name}", at, macro.obstructions)
        elif word == "DENSITY":
            read_geometry(reader, f"DENSITY of MACRO {name}", at, {})
        elif word == "SIZE":
            words = reader.statement("SIZE", at)
            if len(words) != 3 or words[1].upper() != "BY":
                reader.fail(at, "SIZE is not 'SIZE width BY height'")
            macro.size = (reader.nanometres(words[0], at, "SIZE"), reader.nanometres(words[2], at, "SIZE"))
        elif word == "ORIGIN":
            words = reader.statement("ORIGIN", at)
            if len(words) != 2:
                reader.fail(at, f"ORIGIN holds {len(words)} numbers, not 2")
            macro.origin = tuple(reader.nanometres(w, at, "ORIGIN") for w in words)
        else:
            reader.statement(word, at)

    if macro.size is None:
        reader.fail(line, f"MACRO {name} has no SIZE")
    return macro


def read_lef(path):
    """The macros of a LEF file; LefError, naming file and line, where it can't be read."""
    reader = Reader(path)
    macros = []
    while not reader.done():
        word, at = reader.next("a statement")
        word = word.upper()
        if word == "MACRO":
            name, _ = reader.next(f"the name of MACRO (line {at})")
            macros.append(read_macro(reader, name, at))
        elif word == "END":
            end, end_line = reader.next(f"the word after END (line {at})")
            if end.upper() != "LIBRARY":
                reader.fail(end_line, f"END {end} outside any block")
            break
        elif word in NAMED_BLOCKS:
            name, _ = reader.next(f"the name of {word} (line {at})")
            reader.skip_block(word, name, at)
        elif word in KEYWORD_BLOCKS:
            reader.skip_block(word, word, at, keyword=True)
        else:
            reader.statement(word, at)
    return macros

# ------------------------------------------------------------------------------
# Access points
# ------------------------------------------------------------------------------

def fits(x, y, metal1):
    """Via1 at (x, y) inside the Metal1 union with V1.c on all sides and V1.c1 on two opposite ones."""
    caps_left_right = (x - END_CAP, y - SIDE, x + END_CAP, y + SIDE)
    caps_top_bottom = (x - SIDE, y - END_CAP, x + SIDE, y + END_CAP)
    return inside(caps_left_right, metal1) or inside(caps_top_bottom, metal1)


def blocked(x, y, others):
    """True if the via's Metal2 pad comes nearer than M2.b to another net's Metal2.

    The pad is grown by M2.b into a box with square corners, so that a shape
    diagonally off a corner must clear M2.b in x or in y; this is stricter than
    the Euclidean corner distance, so no point counts that a Euclidean check
    would reject."""
    grown = (x - M2_HALF_X - M2_SPACE, y - M2_HALF_Y - M2_SPACE,
             x + M2_HALF_X + M2_SPACE, y + M2_HALF_Y + M2_SPACE)
    return any(overlaps(grown, shape) for shape in others)


def shifted(rects, origin):
    """Rectangles moved by the LEF ORIGIN, which puts the cell's lower-left corner at 0, 0."""
    return [(r[0] + origin[0], r[1] + origin[1], r[2] + origin[0], r[3] + origin[1]) for r in rects]


def access_points(macro):
    """{pin: [(x, y) in nm]} of every signal pin, in the cell's own coordinates."""
    width = macro.size[0]
    found = {}
    for pin in macro.signal_pins():
        metal1 = shifted(pin.shapes.get("Metal1", []), macro.origin)
        others = shifted(macro.obstructions.get("Metal2", []), macro.origin)
        for other in macro.pins:
            if other is not pin:
                others += shifted(other.shapes.get("Metal2", []), macro.origin)

        points = []
        if metal1:
            left, right = min(r[0] for r in metal1), max(r[2] for r in metal1)
            bottom, top = min(r[1] for r in metal1), max(r[3] for r in metal1)
            first_x = max(0, -(-(left - M2_OFFSET) // SITE))
            for k in range(first_x, (min(right, width) - M2_OFFSET) // SITE + 1):
                x = M2_OFFSET + k * SITE
                for j in range(-(-bottom // TRACK), top // TRACK + 1):
                    y = j * TRACK
                    if fits(x, y, metal1) and not blocked(x, y, others):
                        points.append((x, y))
        found[pin.name] = points
    return found


def count(paths):
    """[(macro, pin, points)] over the signal pins of the LEF files, in file order."""
    counts = []
    seen = {}
    for path in paths:
        for macro in read_lef(path):
            if macro.name in seen:
                raise LefError(f"{path}:{macro.line}: MACRO {macro.name} is also in {seen[macro.name]}")
            seen[macro.name] = path
            for pin, points in access_points(macro).items():
                counts.append((macro.name, pin, len(points)))
    if not counts:
        raise LefError(f"{', '.join(str(p) for p in paths)}: no signal pin in any MACRO")
    return counts


def report(counts):
    """The pins below LOW_POINTS, one line each, then min_points."""
    lines = [f"{macro} {pin} {points}" for macro, pin, points in counts if points < LOW_POINTS]
    lines.append(f"min_points = {min(points for _, _, points in counts)}")
    return lines

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths or any(p.startswith("-") for p in paths):
        print("usage: python3 -m avrel.pinaccess LEF [LEF ...]", file=sys.stderr)
        return 2
    try:
        counts = count(paths)
    except LefError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(counts)))
    return 1 if min(points for _, _, points in counts) < LOW_POINTS else 0


if __name__ == "__main__":
    sys.exit(main())
