# ==============================================================================
# test_template.py  Template numbers against the site LEF and datasheet
# ==============================================================================

import dataclasses
import decimal
import pathlib
import re

import klayout.db as db
import pytest

from avrel import template as T
from avrel.build import generator
from avrel.cells import CELLS
from avrel.draw import Canvas, pair as stack, rings, view
from avrel.tech import GRID, RULES as R

ROOT     = pathlib.Path(__file__).resolve().parents[1]
DOC      = ROOT / "doc" / "template.rst"
SITE_LEF = ROOT / "lef" / "avrel_site.lef"
HEADER   = ["Item", "Value (um)", "Set by"]

# ------------------------------------------------------------------------------
# Table rows and the numbers they state
# ------------------------------------------------------------------------------

# item: attribute of avrel/template.py
TEMPLATE_ROWS = {
    "Track pitch":                                 "TRACK",
    "Site width":                                  "SITE",
    "Metal2 track offset":                         "M2_OFFSET",
    "Row height":                                  "HEIGHT",
    "P band minimum":                              "PBAND_MIN",
    "P band ring enclosure":                       "PBAND_RING_IN",
    "P band gate contact gap":                     "PBAND_GATE_GAP",
    "PMOS width in the P band minimum":            "PMOS_ONE_FINGER",
    "P band top gap":                              "PBAND_TOP_GAP",
    "N region minimum":                            "NREGION_MIN",
    "1.2 V NWell edge":                            "NWELL_Y",
    "NWell top":                                   "NWELL_TOP",
    "VSS and VDD rail width":                      "RAIL",
    "Ring Activ width":                            "RING",
    "Ring contact pitch":                          "RING_PITCH",
    "First ring contact from the left cell side":  "RING_FIRST",
    "VSS ring bottom":                             "VSS_RING_BOTTOM",
    "VSS ring top":                                "VSS_RING_TOP",
    "VDD ring bottom":                             "VDD_RING_BOTTOM",
    "VDD ring top":                                "VDD_RING_TOP",
    "Island bottom":                               "ISLAND_BOTTOM",
    "Island ring and oxide gap":                   "ISLAND_GAP",
    "3.3 V PMOS width in the island":              "HV_PMOS_ONE_FINGER",
    "3.3 V NMOS width in the N region":            "HV_NMOS_ONE_FINGER",
    "Island minimum height":                       "ISLAND_MIN",
    "Island top to 1.2 V NWell":                   "ISLAND_TO_PBAND",
    "Island top maximum":                          "ISLAND_TOP_MAX",
    "Island side to P+ tap Activ":                 "ISLAND_SIDE",
    "Island side to P+ tap Activ in ThickGateOx":  "ISLAND_SIDE_TGO",
    "VDDH Metal3 width":                           "VDDH_TRACK",
    "VDDH Metal3 centre":                          "VDDH_Y",
}

# item: attribute of avrel/template.py that gives the track count in the value
TRACK_COUNTS = {
    "Row height": "TRACKS",
}

# item: number measured on the drawn cells
LAYOUT_ROWS = {
    "Widest PMOS in one finger (layout)":                 "pmos_max",
    "NWell past each cell side (layout)":                 "nwell_side",
    "pSD past the VSS ring Activ (layout)":               "psd_ring",
    "pSD past the PMOS Activ at its sides (layout)":      "psd_pmos_side",
    "pSD past the PMOS Activ at the gate ends (layout)":  "psd_pmos_end",
    "Signal pin strip width (layout)":                    "strip",
}

# ------------------------------------------------------------------------------
# Datasheet table reader
# ------------------------------------------------------------------------------

class TableError(Exception):
    pass


@dataclasses.dataclass
class Row:
    item: str
    value: int          # nm
    tracks: int | None
    basis: str


VALUE = re.compile(r"(-?\d+(?:\.\d+)?)(?: \((\d+) tracks\))?")


def list_tables(path, lines):
    """Every list-table of an RST file as rows of cell texts."""
    tables, table = [], None
    for number, line in enumerate(lines, 1):
        if line.startswith(".. list-table::"):
            table = []
            tables.append(table)
            continue
        if table is None or not line.strip():
            continue
        if not line.startswith("   "):
            table = None
        elif re.match(r"   :[\w-]+:", line):
            continue
        elif match := re.fullmatch(r"   \* - (.*)", line):
            table.append([match[1]])
        elif (match := re.fullmatch(r"     - (.*)", line)) and table:
            table[-1].append(match[1])
        elif (match := re.fullmatch(r"       (\S.*)", line)) and table:
            table[-1][-1] += " " + match[1]
        else:
            raise TableError(f"{path}:{number}: unreadable table line {line!r}")
    return [[[" ".join(cell.split()) for cell in row] for row in rows] for rows in tables]


def parse_row(path, cells):
    if len(cells) != len(HEADER):
        raise TableError(f"{path}: row {cells!r} has {len(cells)} cells, not {len(HEADER)}")
    item, value, basis = cells
    match = VALUE.fullmatch(value)
    if not item or not basis or not match:
        raise TableError(f"{path}: row {cells!r} does not read as item, value in um, rules")
    nm = decimal.Decimal(match[1]) * 1000
    if nm != nm.to_integral_value():
        raise TableError(f"{path}: row {item!r} gives {value} um, finer than 1 nm")
    return Row(item, int(nm), int(match[2]) if match[2] else None, basis)


def read_table(path):
    """Rows of the one table headed Item, Value (um), Set by."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    tables = [rows for rows in list_tables(path, lines) if rows and rows[0] == HEADER]
    if len(tables) != 1:
        raise TableError(f"{path}: {len(tables)} tables headed {', '.join(HEADER)}, not one")
    rows = [parse_row(path, cells) for cells in tables[0][1:]]
    items = [row.item for row in rows]
    if doubled := sorted({item for item in items if items.count(item) > 1}):
        raise TableError(f"{path}: rows given twice: {', '.join(doubled)}")
    return rows


def mismatches(rows, expected):
    """Differences between table rows and {item: (nm, tracks)}."""
    found = []
    for row in rows:
        if row.item not in expected:
            found.append(f"row {row.item!r} maps to no template number")
            continue
        nm, tracks = expected[row.item]
        if row.value != nm:
            found.append(f"row {row.item!r} gives {row.value} nm, the template {nm} nm")
        if row.tracks != tracks:
            found.append(f"row {row.item!r} gives {row.tracks} tracks, the template {tracks}")
    stated = {row.item for row in rows}
    found += [f"no row {item!r}" for item in expected if item not in stated]
    return found

# ------------------------------------------------------------------------------
# Site LEF reader
# ------------------------------------------------------------------------------

class SiteError(Exception):
    pass


def read_site(path):
    """Name, class, symmetry and size in nm of the one SITE in a LEF file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SiteError(f"{path}: {error.strerror}") from None
    text = re.sub(r"#[^\n]*", "", text)
    sites = re.findall(r"\bSITE\s+(\S+)(.*?)\bEND\s+(\S+)", text, re.S)
    if len(sites) != 1 or sites[0][0] != sites[0][2]:
        raise SiteError(f"{path}: no single SITE ... END block")
    name, body, _ = sites[0]
    fields = {words[0]: words[1:] for words in (part.split() for part in body.split(";")) if words}
    size = fields.get("SIZE", [])
    if len(size) != 3 or size[1] != "BY":
        raise SiteError(f"{path}: SITE {name} has no SIZE w BY h")
    width, height = (int(decimal.Decimal(number) * 1000) for number in (size[0], size[2]))
    return {"name": name, "class": fields.get("CLASS"), "symmetry": fields.get("SYMMETRY"),
            "width": width, "height": height}


def site_mismatches(site):
    expected = {"name": "avrel_site", "class": ["CORE"], "symmetry": ["X"],
                "width": T.SITE, "height": T.HEIGHT}
    return [f"{key}: LEF {site[key]}, template {value}" for key, value in expected.items() if site[key] != value]

# ------------------------------------------------------------------------------
# Numbers measured on the drawn cells
# ------------------------------------------------------------------------------

def single(values, what):
    assert len(set(values)) == 1, f"{what} differs between cells: {sorted(set(values))}"
    return values[0]


def enclosures(outer, inner):
    """Left, bottom, right and top margins of box outer around box inner."""
    return (inner.left - outer.left, inner.bottom - outer.bottom,
            outer.right - inner.right, outer.top - inner.top)


def fits_pband(width):
    # the narrowest NMOS that the PCell draws as one Activ box holds one contact
    try:
        stack.pair(Canvas("probe"), R["Cnt.a"] + 2 * R["Cnt.c"], width)
    except ValueError:
        return False
    return True


def widest_pmos():
    low, high = T.PMOS_ONE_FINGER, T.HEIGHT
    assert fits_pband(low) and not fits_pband(high)
    while high - low > GRID:
        middle = (low + high) // 2 // GRID * GRID
        low, high = (middle, high) if fits_pband(middle) else (low, middle)
    return low


@pytest.fixture(scope="module")
def drawn():
    return {name: view(generator(name)()) for name in CELLS}


@pytest.fixture(scope="module")
def measured(drawn):
    sides, ring, pmos_side, pmos_end, strips = [], [], [], [], []
    for canvas in drawn.values():
        width = canvas.shapes("prBoundary").bbox().width()
        activ = canvas.shapes("Activ")

        # NWell past the cell sides
        nwell = canvas.shapes("NWell").bbox()
        sides += [-nwell.left, nwell.right - width]

        # pSD around the VSS ring and around each 1.2 V PMOS; the 3.3 V
        # PMOS of an island take the 3.3 V rules
        islands = canvas.shapes("NWell") & db.Region(db.Box(-T.HEIGHT, 0, width + T.HEIGHT, T.NWELL_Y))
        for polygon in canvas.shapes("pSD").each():
            outer = polygon.bbox()
            if (db.Region(polygon) - islands).is_empty():
                continue
            margins = enclosures(outer, (activ & db.Region(polygon)).bbox())
            if outer.top < T.NWELL_Y:
                ring += margins
            else:
                pmos_side += [margins[0], margins[2]]
                pmos_end += [margins[1], margins[3]]

        # signal pin strips, clear of both rails
        for polygon in canvas.shapes("Metal1.pin").each():
            box = polygon.bbox()
            if box.bottom > T.RAIL // 2 and box.top < T.HEIGHT - T.RAIL // 2:
                strips.append(box.width())

    return {
        "pmos_max":      widest_pmos(),
        "nwell_side":    single(sides, "NWell past the cell sides"),
        "psd_ring":      single(ring, "pSD around the VSS ring"),
        "psd_pmos_side": single(pmos_side, "pSD beside the PMOS"),
        "psd_pmos_end":  single(pmos_end, "pSD past the PMOS gate ends"),
        "strip":         single(strips, "signal pin strip width"),
    }


@pytest.fixture(scope="module")
def expected(measured):
    numbers = {item: (getattr(T, name), None) for item, name in TEMPLATE_ROWS.items()}
    for item, name in TRACK_COUNTS.items():
        numbers[item] = (numbers[item][0], getattr(T, name))
    numbers.update({item: (measured[key], None) for item, key in LAYOUT_ROWS.items()})
    return numbers

# ------------------------------------------------------------------------------
# Template against the site LEF and the datasheet
# ------------------------------------------------------------------------------

def test_site_lef_matches_template():
    assert site_mismatches(read_site(SITE_LEF)) == []


@pytest.mark.xdist_group("template_drawn")
def test_datasheet_table_matches_template(expected):
    assert mismatches(read_table(DOC), expected) == []


def test_table_lists_every_template_number():
    numbers = {name for name, value in vars(T).items() if name.isupper() and isinstance(value, int)}
    listed = set(TEMPLATE_ROWS.values()) | set(TRACK_COUNTS.values())
    assert listed == numbers

# ------------------------------------------------------------------------------
# The checks themselves
# ------------------------------------------------------------------------------

def edited(tmp_path, old, new):
    text = DOC.read_text()
    assert text.count(old) == 1, f"the datasheet no longer holds {old!r}"
    copy = tmp_path / "template.rst"
    copy.write_text(text.replace(old, new))
    return copy


@pytest.mark.xdist_group("template_drawn")
def test_value_off_by_5nm_is_caught(tmp_path, expected):
    copy = edited(tmp_path, "   * - Site width\n     - 0.48\n", "   * - Site width\n     - 0.485\n")
    found = mismatches(read_table(copy), expected)
    assert len(found) == 1 and "'Site width'" in found[0]


@pytest.mark.xdist_group("template_drawn")
def test_track_count_off_by_one_is_caught(tmp_path, expected):
    copy = edited(tmp_path, "9.24 (22 tracks)", "9.24 (23 tracks)")
    assert len(mismatches(read_table(copy), expected)) == 1


@pytest.mark.xdist_group("template_drawn")
def test_missing_row_is_caught(tmp_path, expected):
    copy = edited(tmp_path, "   * - Ring contact pitch\n     - 0.34\n     - Cnt.a + Cnt.b\n", "")
    assert mismatches(read_table(copy), expected) == ["no row 'Ring contact pitch'"]


@pytest.mark.xdist_group("template_drawn")
def test_unknown_row_is_caught(tmp_path, expected):
    copy = edited(tmp_path, "   * - Ring contact pitch\n", "   * - Ring contact spacing\n")
    assert len(mismatches(read_table(copy), expected)) == 2


@pytest.mark.parametrize("old, new", [
    ("   * - Track pitch\n     - 0.42\n", "   * - Track pitch\n     - 0.4x2\n"),
    ("   * - Track pitch\n     - 0.42\n", "   * - Track pitch\n     - 0.42 um\n"),
    ("     - 0.42\n     - Metal1 and Metal3", "     - 0.42 Metal1 and Metal3"),
    ("   * - Track pitch\n", "   * Track pitch\n"),
])
def test_garbled_row_fails_to_parse(tmp_path, old, new):
    with pytest.raises(TableError):
        read_table(edited(tmp_path, old, new))


def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "template.rst")


def test_site_height_one_track_off_is_caught(tmp_path):
    copy = tmp_path / "avrel_site.lef"
    text = SITE_LEF.read_text()
    assert text.count("SIZE 0.48 BY 9.24 ;") == 1
    copy.write_text(text.replace("SIZE 0.48 BY 9.24 ;", "SIZE 0.48 BY 9.66 ;"))
    found = site_mismatches(read_site(copy))
    assert len(found) == 1 and found[0].startswith("height")


def test_missing_site_lef_fails(tmp_path):
    with pytest.raises(SiteError):
        read_site(tmp_path / "avrel_site.lef")

# ------------------------------------------------------------------------------
# Derivations
# ------------------------------------------------------------------------------

def tracks_for(budget):
    """The smallest even number of tracks that holds budget nm."""
    count = -(-budget // T.TRACK)
    return count + count % 2


def test_track_count_rounds_up_to_even():
    assert tracks_for(9240) == 22
    assert tracks_for(9241) == 24
    assert tracks_for(8401) == 22
    assert tracks_for(8400) == 20


def test_height_is_smallest_even_track_count():
    budget = T.NREGION_MIN + T.PBAND_MIN
    assert T.TRACKS == tracks_for(budget) == 22
    assert T.TRACKS % 2 == 0 and (T.TRACKS - 2) * T.TRACK < budget
    assert T.HEIGHT == T.TRACKS * T.TRACK


def test_band_minimums_from_rules():
    ring, half_ring = T.RING, T.RING // 2
    assert T.PBAND_MIN == (R["NW.e"] + ring + R["Cnt.e"] + R["Cnt.a"] + R["M1.c1"] + R["M1.b"] + 1120
                           + R["pSD.i"] + R["pSD.d1"] + half_ring)
    assert T.ISLAND_MIN == 2 * (R["NW.e"] + ring + R["TGO.b"] + R["TGO.c"]) + 1000
    assert T.NREGION_MIN == R["NW.b1"] // 2 + T.ISLAND_MIN + R["NW.b1"]


def test_nwell_edge_leaves_both_bands_their_minimum():
    assert T.NWELL_Y - T.NREGION_MIN >= 0
    assert T.HEIGHT - T.NWELL_Y - T.PBAND_MIN >= 0


def test_ring_numbers_from_rules():
    assert T.RING == R["Cnt.a"] + 2 * R["Cnt.c"]
    assert T.RING_PITCH == R["Cnt.a"] + R["Cnt.b"]
    assert T.RING_FIRST == R["M1.b"] // 2 + R["M1.c1"] + R["Cnt.a"] // 2
    assert T.VSS_RING_TOP == T.NWELL_Y - R["NW.f"]
    assert T.VDD_RING_BOTTOM == T.NWELL_Y + R["NW.e"]
    assert T.NWELL_TOP == T.HEIGHT + T.RING // 2 + R["NW.e"]


def test_island_limits_from_rules():
    assert 2 * T.ISLAND_BOTTOM == R["NW.b1"]
    assert T.ISLAND_TOP_MAX == T.NWELL_Y - R["NW.b1"]
    assert T.ISLAND_TOP_MAX - T.ISLAND_BOTTOM >= T.ISLAND_MIN
    assert (T.ISLAND_SIDE, T.ISLAND_SIDE_TGO) == (R["NW.f"], R["NW.f1"])


def test_vddh_track_on_the_row_middle():
    assert 2 * T.VDDH_Y == T.HEIGHT
    assert T.VDDH_Y % T.TRACK == 0
    assert T.VDDH_TRACK == T.TRACK

# ------------------------------------------------------------------------------
# Drawn cells on the template
# ------------------------------------------------------------------------------

def contact_centres(canvas):
    centres = {}
    for polygon in canvas.shapes("Cont").each():
        centre = polygon.bbox().center()
        centres.setdefault(centre.y, []).append(centre.x)
    return {y: sorted(xs) for y, xs in centres.items()}


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.xdist_group("template_drawn")
def test_rail_runs_contact_on_site_centres(drawn, name):
    canvas = drawn[name]
    width = canvas.shapes("prBoundary").bbox().width()
    centres = contact_centres(canvas)
    assert centres[0] == T.m2_tracks(width)
    assert centres[T.HEIGHT] == T.m2_tracks(width)


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.xdist_group("template_drawn")
def test_inner_runs_on_ring_grid(drawn, name):
    canvas = drawn[name]
    width = canvas.shapes("prBoundary").bbox().width()
    centres = contact_centres(canvas)
    for y in (T.VSS_RING_TOP - T.RING // 2, T.VDD_RING_BOTTOM + T.RING // 2):
        assert centres[y] and set(centres[y]) <= set(rings.grid(width))
        assert rings.grid(width)[0] == T.RING_FIRST


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.xdist_group("template_drawn")
def test_signal_pins_on_metal2_tracks(drawn, name):
    canvas = drawn[name]
    width = canvas.shapes("prBoundary").bbox().width()
    for polygon in canvas.shapes("Metal1.pin").each():
        box = polygon.bbox()
        if box.bottom > T.RAIL // 2 and box.top < T.HEIGHT - T.RAIL // 2:
            assert box.center().x in T.m2_tracks(width)
