# ==============================================================================
# test_qa_hardening.py  Hardening rules on drawn cases and built cells
# ==============================================================================

import os
import pathlib
import random
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from avrel.cells import CELLS
from avrel.qa import hardening, nodes
from avrel.tech import LAYERS

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
PROBES  = CASES / "hardening_probes.cdl"
LISTING = ROOT / "avrel" / "qa" / "storage.toml"
BUILT   = tomllib.loads((CASES / "hardening_cases.toml").read_text())

CUT    = 160
PAD    = 130      # half width of a contact's Metal1
RUN    = 300
FIRST  = 220      # first grid site from a run's left end
PITCH  = 340

# ------------------------------------------------------------------------------
# Cases drawn with klayout.db
# ------------------------------------------------------------------------------

class Case:
    """A flat one-cell layout in nm on the kit's layer numbers, with a prBoundary."""

    def __init__(self, name="probe", boundary=(0, -1000, 4000, 4000)):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        if boundary:
            self.box("prBoundary", *boundary)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.Box(x1, y1, x2, y2))

    def label(self, name, x, y):
        self.shapes("Metal1.text").insert(db.Text(name, db.Trans(x, y)))

    def contact(self, x, y, size=CUT):
        self.box("Cont", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        self.box("Metal1", x - PAD, y - PAD, x + PAD, y + PAD)

    def node(self, name, x, y, width=500, height=500):
        """A diffusion box with a contact, its Metal1 and a label on it."""
        self.box("Activ", x, y, x + width, y + height)
        self.contact(x + width // 2, y + height // 2)
        self.label(name, x + width // 2, y + height // 2)

    def tap(self, kind, activ):
        self.shapes("Activ").insert(activ)
        if kind == "ptap":
            self.shapes("pSD").insert(activ.sized(30))
        else:
            self.shapes("NWell").insert(activ.bbox().enlarged(240, 240))

    def run(self, kind, left, bottom, right, skip=()):
        """A ring run alone, with a contact on every grid site but those skipped."""
        self.tap(kind, db.Region(db.Box(left, bottom, right, bottom + RUN)))
        for x in range(left + FIRST, right - FIRST + 1, PITCH):
            if x not in skip:
                self.contact(x, bottom + RUN // 2)

    def ring(self, kind, left, bottom, right, top, gap=None):
        """A ring with legs and a contact on every grid site of both runs; gap is cut out of its Activ."""
        activ = db.Region(db.Box(left, bottom, right, top))
        activ -= db.Region(db.Box(left + RUN, bottom + RUN, right - RUN, top - RUN))
        if gap:
            activ -= db.Region(gap)
        self.tap(kind, activ)
        for y in (bottom + RUN // 2, top - RUN // 2):
            for x in range(left + FIRST, right - FIRST + 1, PITCH):
                self.contact(x, y)

    def mos(self, kind, x, y):
        """The device of the kind's ring (NMOS in ptap, PMOS in ntap), its gate centred on (x + 500, y + 250)."""
        self.box("Activ", x, y, x + 1000, y + 500)
        self.box("GatPoly", x + 435, y - 200, x + 565, y + 700)
        if kind == "ntap":
            self.box("pSD", x - 300, y - 300, x + 1300, y + 800)
            self.box("NWell", x - 600, y - 600, x + 1600, y + 1100)

    def write(self, path):
        self.layout.write(str(path))
        return path


def found(result):
    return sorted((violation.rule, violation.x, violation.y, violation.text) for violation in result.violations)


def check(case, folder, cdl=PROBES, listing=None):
    return hardening.check(case.name, case.write(folder / f"{case.name}.gds"), cdl, listing or {})


def line(name, order, gaps):
    """Node boxes along x in the given order, with the given gaps between neighbours."""
    case = Case(name, boundary=(0, -1000, 12000, 1500))
    x = 0
    for node, gap in zip(order, (0, *gaps)):
        x += gap
        case.node(node, x, 0)
        x += 500
    return case

# ------------------------------------------------------------------------------
# Built cells and their edited copies
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # imported here, because gdsfactory takes seconds to load and only these tests build cells
    from avrel.build import generator
    from avrel.draw import write

    folder = tmp_path_factory.mktemp("gds")
    for name in CELLS:
        write(generator(name)(), folder / f"{name}.gds")
    return folder


def edited(case, built, folder):
    """The built cell of a case with the case's edits, written into folder."""
    layout = db.Layout()
    layout.read(str(built / f"{case['cell']}.gds"))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)

    for layer, x, y in case.get("delete", []):
        shapes = top.shapes(layout.find_layer(*LAYERS[layer]))
        hits = [shape for shape in shapes.each() if shape.bbox().center() == db.Point(x, y)]
        assert len(hits) == 1, f"{len(hits)} {layer} shapes centred on {x}, {y}"
        shapes.erase(hits[0])

    for layer, *box in case.get("clear", []):
        shapes = top.shapes(layout.find_layer(*LAYERS[layer]))
        before = db.Region(shapes)
        after = before - db.Region(db.Box(*box))
        assert (before - after).area() > 0, f"nothing of {layer} in {box}"
        shapes.clear()
        shapes.insert(after)

    texts = top.shapes(layout.find_layer(*LAYERS["Metal1.text"]))
    for name in case.get("unlabel", []):
        hits = [shape for shape in texts.each() if shape.is_text() and shape.text_string == name]
        assert len(hits) == 1, f"{len(hits)} labels {name}"
        texts.erase(hits[0])

    path = folder / f"{case['cell']}.gds"
    layout.write(str(path))
    return path


def named(name, *values):
    return pytest.param(*(values or [name]), id=name)


@pytest.mark.parametrize("name", [named(name) for name in BUILT])
@pytest.mark.xdist_group("qa_hardening_built")
def test_edited_built_cell(built, tmp_path, name):
    case = BUILT[name]
    listing = hardening.read_list(LISTING)
    if case.get("unlist"):
        del listing[case["cell"]]
    path = edited(case, built, tmp_path)
    result = hardening.check(case["cell"], path, ROOT / "cells" / f"{case['cell']}.cdl", listing)
    assert found(result) == sorted((want["rule"], want.get("x"), want.get("y"), want["text"]) for want in case["expect"])

    # sites that hold no contact and pass only as cut
    if "cut" in case:
        held = {polygon.bbox().center() for polygon in nodes.read(path)[0]["Cont"].each()}
        assert [site for site in case["cut"] if db.Point(*site) in held] == []
        assert result.summary["HR.2"] == case["hr2"]


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.xdist_group("qa_hardening_built")
def test_clean_built_cell_passes(built, name):
    result = hardening.check(name, built / f"{name}.gds", ROOT / "cells" / f"{name}.cdl", hardening.read_list(LISTING))
    assert found(result) == []

# ------------------------------------------------------------------------------
# HR.2 ring contacts
# ------------------------------------------------------------------------------

# The wire's edges lie 180 nm from the contact Metal1 of the sites at 1.24 um
# and 2.26 um, or 5 nm nearer. The sites at 1.58 um and 1.92 um are cut always.
@pytest.mark.parametrize("nearer", [0, 5])
@pytest.mark.parametrize("missing", [(), (1240,), (2260,)])
def test_crossing_wire_cuts_its_metal1_space(tmp_path, missing, nearer):
    case = Case()
    case.run("ptap", 0, 0, 3840, skip={1580, 1920, *missing})
    case.box("Metal1", 1550 - nearer, -500, 1950 + nearer, 800)
    result = check(case, tmp_path)
    expected = [] if nearer else [("HR.2", x, RUN // 2, "no contact at a ptap ring site") for x in missing]
    assert found(result) == expected
    assert f"{4 if nearer else 2} sites cut by 1 crossing wires" in result.summary["HR.2"]


# contact centres on the run under the rail, in place of the one at 0.72 um
RAIL_CONTACTS = {
    "on the site":     [(720, 0, CUT)],
    "missing":         [],
    "5 nm right":      [(725, 0, CUT)],
    "5 nm up":         [(720, 5, CUT)],
    "150 nm wide":     [(720, 0, 150)],
}


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("change", [named(change) for change in RAIL_CONTACTS])
def test_rail_run_holds_site_centres(tmp_path, kind, change):
    case = Case(boundary=(0, 0, 1920, 2000))
    case.tap(kind, db.Region(db.Box(0, -RUN // 2, 1920, RUN // 2)))
    case.box("Metal1", 0, -220, 1920, 220)
    case.label("VSS" if kind == "ptap" else "VDD", 960, 0)
    for x, y, size in [(240, 0, CUT), (1200, 0, CUT), (1680, 0, CUT)] + RAIL_CONTACTS[change]:
        case.contact(x, y, size)
    result = check(case, tmp_path)
    expected = [] if change == "on the site" else [("HR.2", 720, 0, f"no contact at a {kind} ring site")]
    assert found(result) == expected
    assert result.summary["HR.2"].startswith("1 runs under rails and 0 inside, 4 sites")

# ------------------------------------------------------------------------------
# HR.3 closed rings
# ------------------------------------------------------------------------------

RING = (0, 0, 3000, 3000)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_closed_ring_passes(tmp_path, kind):
    case = Case()
    case.ring(kind, *RING)
    case.mos(kind, 1000, 1000)
    result = check(case, tmp_path)
    assert found(result) == [] and result.summary["HR.3"] == "1 closed rings, 1 gates, 0 violations"


@pytest.mark.parametrize("width", [5, 340])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_gap_opens_the_ring(tmp_path, kind, width):
    gap = db.Box(0, 1200, RUN, 1200 + width)
    case = Case()
    case.ring(kind, *RING, gap=gap)
    case.mos(kind, 1000, 1000)
    device = "NMOS" if kind == "ptap" else "PMOS"
    assert found(check(case, tmp_path)) == sorted([
        ("HR.3", gap.center().x, gap.center().y, f"{kind} ring open"),
        ("HR.3", 1500, 1250, f"{device} gate outside a closed {kind} ring"),
    ])


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_gate_outside_its_ring_fails(tmp_path, kind):
    case = Case(boundary=(0, -1000, 6000, 4000))
    case.ring(kind, *RING)
    case.mos(kind, 3500, 1000)
    device = "NMOS" if kind == "ptap" else "PMOS"
    assert found(check(case, tmp_path)) == [("HR.3", 4000, 1250, f"{device} gate outside a closed {kind} ring")]


def test_runs_alone_pass_without_devices(tmp_path):
    case = Case()
    case.run("ptap", 0, 0, 3000)
    case.run("ptap", 0, 2700, 3000)
    result = check(case, tmp_path)
    assert found(result) == [] and result.summary["HR.3"] == "no devices, rings not checked"


def test_runs_alone_fail_with_devices(tmp_path):
    case = Case()
    case.run("ptap", 0, 0, 3000)
    case.run("ptap", 0, 2700, 3000)
    case.mos("ptap", 1000, 1000)
    assert found(check(case, tmp_path)) == [
        ("HR.3", 1500, 150, "ptap ring open"),
        ("HR.3", 1500, 1250, "NMOS gate outside a closed ptap ring"),
        ("HR.3", 1500, 2850, "ptap ring open"),
    ]

# ------------------------------------------------------------------------------
# HR.1 node spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [1995, 2000])
def test_latch_nodes_just_below_and_at_the_limit(tmp_path, gap):
    line("hardening_latch", ["N1", "N2"], [gap]).write(tmp_path / "hardening_latch.gds")
    listing = tmp_path / "storage.toml"
    listing.write_text('[hardening_latch]\nnodes = ["N1", "N2"]\n')
    [result] = hardening.check_library(["hardening_latch"], tmp_path, CASES, listing)
    assert result.pairs == [("N1", "N2", gap, False)]
    assert [(violation.rule, violation.x, violation.text) for violation in result.violations] == (
        [("HR.1", 500 + gap // 2, "N1 and N2 lie 1.995 um apart")] if gap < 2000 else [])


@pytest.mark.parametrize("gaps", [(1995, 2300), (2300, 1995)])
def test_spacing_names_the_near_pair_in_both_orders(tmp_path, gaps):
    result = check(line("ring3", ["N1", "N2", "N3"], gaps), tmp_path, listing={"ring3": {"nodes": ["N1", "N2", "N3"]}})
    pair = "N1 and N2" if gaps[0] < gaps[1] else "N2 and N3"
    assert [(violation.rule, violation.text) for violation in result.violations] == [("HR.1", f"{pair} lie 1.995 um apart")]


# Along x the nodes lie N1 N2 N4 N3, so the same-value pair N2 N4 faces two
# opposite pairs that span it, N1 N4 and N2 N3, the farther of which it must beat.
@pytest.mark.parametrize("left, right", [(2100, 2300), (2300, 2100)])
def test_same_value_pair_meets_the_farthest_opposite_pair_in_both_orders(tmp_path, left, right):
    case = line("ring4", ["N1", "N2", "N4", "N3"], [left, 2000, right])
    result = check(case, tmp_path, listing={"ring4": {"nodes": ["N1", "N2", "N3", "N4"]}})
    far = "N1 N4" if left > right else "N2 N3"
    assert [(violation.rule, violation.text) for violation in result.violations] == [
        ("HR.1", f"same-value pair N2 N4 at 2.000 um lies nearer than {far} at 4.800 um")]


# N1 and N3 are tall, so N2 and N4, stacked between them, face N1 across the
# left gap and N3 across the right one. N2 N4 must span the greater gap.
@pytest.mark.parametrize("space", [2295, 2300])
@pytest.mark.parametrize("left, right", [(2100, 2300), (2300, 2100)])
def test_same_value_pair_just_below_and_at_the_farthest_opposite_pair(tmp_path, left, right, space):
    case = Case("ring4", boundary=(0, -1000, 6000, 4000))
    case.node("N1", 0, 0, height=1000 + space)
    case.node("N2", 500 + left, 0)
    case.node("N4", 500 + left, 500 + space)
    case.node("N3", 1000 + left + right, 0, height=1000 + space)
    result = check(case, tmp_path, listing={"ring4": {"nodes": ["N1", "N2", "N3", "N4"]}})
    texts = [violation.text for violation in result.violations]
    if space == 2300:
        assert texts == []
    else:
        far = "N1 N2|N1 N4" if left > right else "N2 N3|N3 N4"
        assert len(texts) == 1
        assert re.fullmatch(rf"same-value pair N2 N4 at 2\.295 um lies nearer than ({far}) at 2\.300 um", texts[0]), texts

# ------------------------------------------------------------------------------
# HR.4 storage cells
# ------------------------------------------------------------------------------

def latch(folder, entry, strap=False):
    case = line("hardening_latch", ["N1", "N2"], [2000])
    if strap:
        case.box("Metal1", 250, 120, 2750, 380)
    listing = {} if entry is None else {"hardening_latch": entry}
    return check(case, folder, CASES / "hardening_latch.cdl", listing)


@pytest.mark.parametrize("entry, text", [
    (None,                    "storage cell neither labelled nor listed"),
    ({"unhardened": ""},      "listed as unhardened without a reason"),
    ({"unhardened": "  "},    "listed as unhardened without a reason"),
    ({"nodes": ["N1", "X"]},  "listed node X lies on no loop of the schematic"),
])
def test_storage_cell_without_nodes_or_reason_fails(tmp_path, entry, text):
    assert found(latch(tmp_path, entry)) == [("HR.4", None, None, text)]


def test_storage_cell_with_reason_passes(tmp_path):
    result = latch(tmp_path, {"unhardened": "written in every state"})
    assert found(result) == [] and result.summary["HR.4"] == "loop through N1 N2; listed as unhardened"


def test_nodes_on_one_net_fail(tmp_path):
    assert found(latch(tmp_path, {"nodes": ["N1", "N2"]}, strap=True)) == [
        ("HR.4", None, None, "the net of N1 also carries the label N2")]


@pytest.mark.parametrize("path, cell, loops", [
    (ROOT / "cells" / "avr_inv_x1.cdl", "avr_inv_x1",      []),
    (ROOT / "cells" / "avr_tie.cdl",    "avr_tie",         ["HI", "LO"]),
    (ROOT / "cells" / "avr_buf_x2.cdl", "avr_buf_x2",      []),
    (PROBES,                            "mirror",          []),
    (CASES / "hardening_latch.cdl",     "hardening_latch", ["N1", "N2"]),
    (PROBES,                            "ring4",           ["N1", "N2", "N3", "N4"]),
    (ROOT / "cells" / "avr_c2_x1.cdl",  "avr_c2_x1",       ["GN", "GP", "N1", "N2", "N3", "N4",
                                                            "NS1", "NS3", "PS1", "PS3", "Y", "YB"]),
])
def test_loop_nets(path, cell, loops):
    assert hardening.loop_nets(hardening.read_cdl(path, cell)) == loops

# ------------------------------------------------------------------------------
# Inputs that leave the answer open
# ------------------------------------------------------------------------------

def inputs(folder):
    """A clean probe: probe.gds, probe.cdl and storage.toml in one folder."""
    case = Case()
    case.ring("ptap", *RING)
    case.mos("ptap", 1000, 1000)
    case.write(folder / "probe.gds")
    shutil.copy(PROBES, folder / "probe.cdl")
    (folder / "storage.toml").write_text('[avr_tie]\nunhardened = "reason"\n')
    return folder


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))


def truncated(path):
    path.write_bytes(path.read_bytes()[:300])


def two_tops(path):
    case = Case()
    case.layout.create_cell("other")
    case.write(path)


def unbounded(path):
    case = Case(boundary=None)
    case.run("ptap", 0, 0, 3000)
    case.write(path)


def renamed(path):
    Case("other").write(path)


NODE_ERROR = nodes.NodeError
ERROR      = hardening.HardeningError
NOT_TWO    = r"the nodes of probe are not two or more different names"
NOT_MOS    = r"line 2: not read as a subcircuit line or a MOS device: "

# case: (input, content or None where it is missing, error, message)
FAULTS = {
    "missing GDS":          ("gds",  None,       NODE_ERROR, r"probe\.gds: no such file"),
    "random GDS":           ("gds",  garbled,    NODE_ERROR, r"not readable as GDS"),
    "truncated GDS":        ("gds",  truncated,  NODE_ERROR, r"not readable as GDS"),
    "two top cells":        ("gds",  two_tops,   NODE_ERROR, r"2 top cells, not one"),
    "no prBoundary":        ("gds",  unbounded,  ERROR,      r"no prBoundary"),
    "other top cell":       ("gds",  renamed,    ERROR,      r"the top cell is other, not probe"),
    "missing list":         ("list", None,       ERROR,      r"storage\.toml: no such file"),
    "garbled list":         ("list", '[probe\nnodes = ["N1"', ERROR, r"not readable as TOML"),
    "list not UTF-8":       ("list", b'[probe]\nunhardened = "\xff"\n', ERROR, r"not readable as TOML"),
    "entry not a table":    ("list", 'probe = "N1 N2"\n', ERROR, r"probe is not a table"),
    "unknown key":          ("list", '[probe]\nnode = ["N1", "N2"]\n', ERROR, r"probe has the unknown key node"),
    "both keys":            ("list", '[probe]\nnodes = ["N1", "N2"]\nunhardened = "reason"\n', ERROR,
                             r"probe must give either nodes or unhardened"),
    "empty entry":          ("list", "[probe]\n", ERROR, r"probe must give either nodes or unhardened"),
    "one node":             ("list", '[probe]\nnodes = ["N1"]\n', ERROR, NOT_TWO),
    "one node twice":       ("list", '[probe]\nnodes = ["N1", "N1"]\n', ERROR, NOT_TWO),
    "nodes in one string":  ("list", '[probe]\nnodes = "N1 N2"\n', ERROR, NOT_TWO),
    "empty node name":      ("list", '[probe]\nnodes = ["N1", ""]\n', ERROR, NOT_TWO),
    "node not a name":      ("list", '[probe]\nnodes = ["N1", 2]\n', ERROR, NOT_TWO),
    "reason not a string":  ("list", "[probe]\nunhardened = 1\n", ERROR, r"the unhardened reason of probe is not a string"),
    "missing CDL":          ("cdl",  None,       ERROR,      r"probe\.cdl: no such file"),
    "CDL not UTF-8":        ("cdl",  b"\xff\xfe.SUBCKT probe VDD VSS\n.ENDS\n", ERROR, r"not readable"),
    "resistor in CDL":      ("cdl",  ".SUBCKT probe VDD VSS\nR1 VDD VSS 1k\n.ENDS\n", ERROR, NOT_MOS + "R1 VDD VSS 1k"),
    "short MOS line":       ("cdl",  ".SUBCKT probe VDD VSS\nM1 VDD VSS VSS VSS\n.ENDS\n", ERROR, NOT_MOS + "M1"),
    "instance in CDL":      ("cdl",  ".SUBCKT probe VDD VSS\nX1 VDD VSS inv\n.ENDS\n", ERROR, NOT_MOS + "X1"),
    "line after a continuation": ("cdl", ".SUBCKT probe VDD\n+ VSS\nR1 VDD VSS 1k\n.ENDS\n", ERROR,
                                  r"line 3: not read as a subcircuit line or a MOS device"),
    "no subcircuit":        ("cdl",  ".SUBCKT other VDD VSS\n.ENDS\n", ERROR, r"no subcircuit probe"),
    "line outside a subcircuit": ("cdl", ".SUBCKT probe VDD VSS\n.ENDS\nM1 VDD VSS VSS VSS nmos\n", ERROR,
                                  r"line 3: not read as a subcircuit line or a MOS device"),
    "line of another subcircuit": ("cdl", ".SUBCKT other A\nR1 A VSS 1k\n.ENDS\n.SUBCKT probe VDD VSS\n.ENDS\n",
                                   ERROR, NOT_MOS + "R1 A VSS 1k"),
}


def arguments(folder):
    return ["probe", "--gds", str(folder), "--cdl", str(folder), "--list", str(folder / "storage.toml")]


def test_clean_probe_passes(tmp_path, capsys):
    assert hardening.main(arguments(inputs(tmp_path))) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "violations = 0"


@pytest.mark.parametrize("target, content, error, message", [named(name, *fault) for name, fault in FAULTS.items()])
def test_broken_input_fails(tmp_path, capsys, target, content, error, message):
    folder = inputs(tmp_path)
    path = folder / {"gds": "probe.gds", "cdl": "probe.cdl", "list": "storage.toml"}[target]
    if content is None:
        path.unlink()
    elif callable(content):
        content(path)
    elif isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)

    with pytest.raises(error, match=message):
        hardening.check_library(["probe"], folder, folder, folder / "storage.toml")
    assert hardening.main(arguments(folder)) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("hardening: ")


def test_no_cells_fail(tmp_path):
    with pytest.raises(hardening.HardeningError, match="no cells to check"):
        hardening.check_library([], tmp_path, tmp_path, LISTING)

# ------------------------------------------------------------------------------
# Command line and bench
# ------------------------------------------------------------------------------

def command(*args):
    return subprocess.run([sys.executable, "-m", "avrel.qa.hardening", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.xdist_group("qa_hardening_built")
def test_command_passes_clean_cells(built, tmp_path):
    report = tmp_path / "report" / "hardening.txt"
    done = command("--gds", built, "--list", LISTING, "--report", report)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [text for text in lines if not text.startswith(" ")] == CELLS + ["violations = 0"]
    assert report.read_text().splitlines() == lines


@pytest.mark.xdist_group("qa_hardening_built")
def test_command_fails_on_violations(built, tmp_path):
    edited(BUILT["fill_rail_contact"], built, tmp_path)
    done = command("avr_fill", "--gds", tmp_path, "--list", LISTING)
    assert done.returncode == 1, done.stderr
    assert done.stdout.splitlines()[-2:] == [
        "  violation HR.2  avr_fill  x = 0.240 um, y = 0.000 um  no contact at a ptap ring site", "violations = 1"]


def test_command_error_exits_2(tmp_path):
    done = command("avr_fill", "--gds", tmp_path, "--list", LISTING)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr == f"hardening: {tmp_path / 'avr_fill.gds'}: no such file\n"


@pytest.mark.xdist_group("qa_hardening_built")
def test_bench_prints_no_violations(built, tmp_path):
    shutil.copytree(built, tmp_path / "build" / "gds")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "avrel" / "qa").mkdir(parents=True)
    shutil.copy(LISTING, tmp_path / "avrel" / "qa" / "storage.toml")
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_NETLIST")}
    done = subprocess.run(["python3", str(ROOT / "benches" / "hardening.py")],
                          capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "violations = 0"


def c2_extracted(path):
    """avr_c2_x1's schematic written as an extraction: X lines and nets in lower case."""
    lines = [".subckt avr_c2_x1 A B Y VDD VSS"]
    for line in (ROOT / "cells" / "avr_c2_x1.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("M"):
            nets = [net if net in ("VDD", "VSS") else net.lower() for net in words[1:5]]
            lines.append(" ".join(["X" + words[0][1:], *nets, *words[5:]]))
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def bench(built, folder, netlist):
    shutil.copytree(built, folder / "build" / "gds")
    shutil.copytree(ROOT / "cells", folder / "cells")
    (folder / "avrel" / "qa").mkdir(parents=True)
    shutil.copy(LISTING, folder / "avrel" / "qa" / "storage.toml")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return subprocess.run(["python3", str(ROOT / "benches" / "hardening.py")],
                          capture_output=True, text=True, cwd=folder, env=environment)


@pytest.mark.xdist_group("qa_hardening_built")
def test_bench_ties_the_nodes_to_the_extracted_cell(built, tmp_path):
    done = bench(built, tmp_path, c2_extracted(tmp_path / "cells.spice"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-2:] == ["extracted avr_c2_x1: N1 N2 N3 N4 on a loop", "violations = 0"]
    assert (tmp_path / "hardening.txt").read_text() == done.stdout


@pytest.mark.xdist_group("qa_hardening_built")
def test_bench_fails_on_a_netlist_without_a_listed_cell(built, tmp_path):
    done = bench(built, tmp_path, CASES / "hardening_extracted.spice")
    assert done.returncode == 1 and done.stdout == ""
    assert "no subcircuit of a cell with an interlocked group" in done.stderr

# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

LATCH = {"hardening_latch": {"nodes": ["N1", "N2"]}}


def test_extracted_latch_nodes_lie_on_its_loop():
    assert hardening.extracted_groups(CASES / "hardening_extracted.spice", LATCH) == {"hardening_latch": ["N1", "N2"]}


@pytest.mark.parametrize("change, listing, message", [
    (None, {"hardening_latch": {"nodes": ["N1", "N3"]}}, r"the extracted hardening_latch has no net N3 on a loop"),
    (("X2 n1 n2 VSS", "X2 n1 VDD VSS"), LATCH, r"has no net N1 N2 on a loop"),
    (None, {"avr_c2_x1": {"nodes": ["N1", "N2"]}}, r"no subcircuit of a cell with an interlocked group"),
])
def test_extracted_nodes_off_a_loop_fail(tmp_path, change, listing, message):
    text = (CASES / "hardening_extracted.spice").read_text()
    if change:
        text = text.replace(*change)
        text = text.replace("X3 n1 n2 VDD", "X3 n1 VSS VDD")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(hardening.HardeningError, match=message):
        hardening.extracted_groups(path, listing)


@pytest.mark.parametrize("content", [None, b"\xff\xfe.subckt"])
def test_missing_or_garbled_netlist_fails(tmp_path, content):
    path = tmp_path / "cells.spice"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(hardening.HardeningError, match=r"no such file|not readable"):
        hardening.extracted_groups(path, LATCH)

# ------------------------------------------------------------------------------
# Second counts and measurements
# ------------------------------------------------------------------------------

# Counted from the cell widths of the template. A rail run holds one site per
# 0.48 um site, an inner run the sites from 0.22 um to its width less 0.22 um
# on the 0.34 um grid. doc/c2.rst gives the five inner-run contacts of
# avr_c2_x1 (0.22, 6.00, 8.38, 9.74 and 10.08 um), and the four wires that
# cross the rings of avr_buf_x2 leave it two (0.22 and 2.94 um).
HAND_COUNTS = {
    # cell:       (width, inner contacts per run)
    "avr_fill":   (480, 1),
    "avr_inv_x1": (1920, 1),
    "avr_c2_x1":  (10560, 5),
    "avr_buf_x2": (3360, 2),
}


@pytest.mark.parametrize("name", HAND_COUNTS)
@pytest.mark.xdist_group("qa_hardening_built")
def test_contact_counts_match_a_hand_count(built, name):
    width, inner = HAND_COUNTS[name]
    rail_sites = width // 480
    inner_sites = (width - 2 * 220) // 340 + 1
    sites, contacts = 2 * (rail_sites + inner_sites), 2 * (rail_sites + inner)
    result = hardening.check(name, built / f"{name}.gds", ROOT / "cells" / f"{name}.cdl", hardening.read_list(LISTING))
    assert f"{sites} sites, {contacts} contacts, {sites - contacts} sites cut" in result.summary["HR.2"]


@pytest.mark.xdist_group("qa_hardening_built")
def test_c2_spacing_agrees_with_klayout_separation_check(built):
    path = built / "avr_c2_x1.gds"
    diffusions = nodes.trace(path, ["N1", "N2", "N3", "N4"])
    result = hardening.check("avr_c2_x1", path, ROOT / "cells" / "avr_c2_x1.cdl", hardening.read_list(LISTING))
    for first, second, nm, _ in result.pairs:
        pairs = diffusions[first].separation_check(diffusions[second], round(nm) + 100, False, db.Metrics.Euclidian)
        assert min(pair.distance() for pair in pairs.each()) == round(nm), (first, second)
