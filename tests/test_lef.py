# ==============================================================================
# test_lef.py  LEF writer on faulty inputs and built cells
# ==============================================================================

import pathlib
import random
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from avrel import build, lef
from avrel.cells import CELLS

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------------------
# Probe cell
# ------------------------------------------------------------------------------

BOUNDARY = (189, 0)
METAL1   = (8, 0)
PIN1     = (8, 2)
TEXT1    = (8, 25)

# pin boxes of the probe cell in nm, in the order of its labels
PIN_BOXES = [
    db.Box(0, -220, 960, 220),
    db.Box(0, 9020, 960, 9460),
    db.Box(90, 4000, 390, 5000),
    db.Box(570, 4000, 870, 5000),
]
GOOD = [["VSS"], ["VDD"], ["A"], ["Y"]]


def probe_gds(path, labels, cell="probe"):
    """A cell with a boundary and four Metal1 pins, each holding the labels given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, 960, 9240))
    for box, names in zip(PIN_BOXES, labels):
        top.shapes(layout.layer(*METAL1)).insert(box)
        top.shapes(layout.layer(*PIN1)).insert(box)
        for step, name in enumerate(names):
            top.shapes(layout.layer(*TEXT1)).insert(db.Text(name, db.Trans(box.center().x, box.center().y + 20 * step)))
    layout.write(str(path))

# ------------------------------------------------------------------------------
# Faulty inputs
# ------------------------------------------------------------------------------

# case: (cell, GDS, CDL from tests/cases, message)
FAULTS = {
    "missing GDS":          ("probe", None,                                  "lef_probe.cdl", r"no such file"),
    "garbled GDS":          ("x",     "random",                              "lef_probe.cdl", r"not readable as GDS"),
    "truncated GDS":        ("probe", "truncated",                           "lef_probe.cdl", r"not readable as GDS"),
    "GDS without the cell": ("probe", "other",                               "lef_probe.cdl", r"holds no cell probe"),
    "unlabelled pin":       ("probe", [["VSS"], ["VDD"], [], ["Y"]],         "lef_probe.cdl", r"has no label"),
    "pin with two labels":  ("probe", [["VSS"], ["VDD"], ["A", "Y"], ["Y"]], "lef_probe.cdl", r"holds the labels A, Y"),
    "label of no port":     ("probe", [["VSS"], ["VDD"], ["B"], ["Y"]],      "lef_probe.cdl", r"pin B is no port of probe"),
    "CDL without PININFO":  ("probe", GOOD, "lef_probe_nopininfo.cdl",  r"no \.SUBCKT probe line followed by \*\.PININFO"),
    "PININFO without a direction": ("probe", GOOD, "lef_probe_badpininfo.cdl", r"\*\.PININFO of probe"),
    "missing CDL":          ("probe", GOOD,                                  None,            r"No such file"),
}


def prepare(tmp_path, cell, gds, cdl):
    """Write the case's GDS and CDL into tmp_path; returns the GDS, CDL and LEF paths."""
    gds_path, cdl_path = tmp_path / f"{cell}.gds", tmp_path / "cdl" / f"{cell}.cdl"
    cdl_path.parent.mkdir()
    if cdl:
        shutil.copy(CASES / cdl, cdl_path)

    if gds == "random":
        gds_path.write_bytes(random.Random(1).randbytes(4096))
    elif gds == "truncated":
        probe_gds(gds_path, GOOD)
        gds_path.write_bytes(gds_path.read_bytes()[:300])
    elif gds == "other":
        probe_gds(gds_path, GOOD, cell="other")
    elif gds is not None:
        probe_gds(gds_path, gds)
    return gds_path, cdl_path, tmp_path / "out" / f"{cell}.lef"


def run_lef(cell, gds, cdl, out):
    command = [sys.executable, "-m", "avrel.lef", cell,
               "--gds", str(gds.parent), "--cdl", str(cdl.parent), "--out", str(out.parent)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case", FAULTS)
def test_fault_raises_lef_error(tmp_path, case):
    cell, gds, cdl, message = FAULTS[case]
    gds, cdl, out = prepare(tmp_path, cell, gds, cdl)
    with pytest.raises(lef.LefError, match=message):
        lef.write(gds, cdl, cell, out)
    assert not out.exists()


@pytest.mark.parametrize("case", FAULTS)
def test_fault_exits_nonzero(tmp_path, case):
    cell, gds, cdl, message = FAULTS[case]
    gds, cdl, out = prepare(tmp_path, cell, gds, cdl)
    result = run_lef(cell, gds, cdl, out)
    assert result.returncode != 0
    assert result.stderr.startswith("lef: ") and re.search(message, result.stderr), result.stderr
    assert not out.exists()


def test_probe_writes(tmp_path):
    gds, cdl, out = prepare(tmp_path, "probe", GOOD, "lef_probe.cdl")
    result = run_lef("probe", gds, cdl, out)
    assert result.returncode == 0, result.stderr
    assert [name for name, _, _ in read_macro(out.read_text())[2]] == ["A", "Y", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES       = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}


def read_macro(text):
    """Name, SIZE in um text and [(pin, direction, use)] of the one MACRO."""
    macros = re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M)
    assert len(macros) == 1, "no single MACRO ... END block"
    name, body = macros[0]
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", body, re.M)
    pins = []
    for pin, block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
        direction = re.search(r"^    DIRECTION (\S+) ;$", block, re.M)
        use = re.search(r"^    USE (\S+) ;$", block, re.M)
        pins.append((pin, direction and direction[1], use and use[1]))
    return name, size and (size[1], size[2]), pins


def read_ports(cdl, cell):
    """[(port, direction)] from the .SUBCKT and *.PININFO lines."""
    text = cdl.read_text()
    ports = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M)[1].split()
    info = dict(entry.split(":") for entry in re.search(r"^\*\.PININFO (.*)$", text, re.M)[1].split())
    return [(port, DIRECTIONS[info[port]]) for port in ports]


def boundary_um(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    box = db.Region(layout.cell(cell).begin_shapes_rec(layout.find_layer(*BOUNDARY))).bbox()
    assert box.left == 0 and box.bottom == 0
    return tuple(f"{value * layout.dbu:.3f}".rstrip("0").rstrip(".") for value in (box.width(), box.height()))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds, out = tmp_path_factory.mktemp("gds"), tmp_path_factory.mktemp("lef")
    build.main(["--out", str(gds)])
    for cell in CELLS:
        lef.write(gds / f"{cell}.gds", ROOT / "cells" / f"{cell}.cdl", cell, out / f"{cell}.lef")
    return gds, out


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.xdist_group("lef_built")
def test_size_is_boundary(built, cell):
    gds, out = built
    name, size, _ = read_macro((out / f"{cell}.lef").read_text())
    assert name == cell
    assert size == boundary_um(gds / f"{cell}.gds", cell)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.xdist_group("lef_built")
def test_pins_follow_schematic(built, cell):
    _, out = built
    _, _, pins = read_macro((out / f"{cell}.lef").read_text())
    ports = read_ports(ROOT / "cells" / f"{cell}.cdl", cell)
    assert [(pin, direction) for pin, direction, _ in pins] == ports
    assert {"VDD", "VSS"} <= {pin for pin, _, _ in pins}
    for pin, _, use in pins:
        assert use == USES.get(pin, "SIGNAL"), pin


@pytest.mark.xdist_group("lef_built")
def test_committed_lef_equals_fresh_write(built):
    _, out = built
    for committed in sorted((ROOT / "lef").glob("avr_*.lef")):
        assert committed.stem in CELLS, f"{committed.name} is no built cell"
        assert committed.read_bytes() == (out / committed.name).read_bytes(), f"{committed.name} is stale"
