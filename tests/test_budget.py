# ==============================================================================
# test_budget.py  Template test layouts through the kit's DRC deck
# ==============================================================================

import collections
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

from avrel import budget, kitdrc
from avrel.draw import devices, view, write
from avrel.tech import RULES as R

# each band 5 nm short of its budget breaks the rule that set it
SHRINK = 5
BROKEN = {"budget_pband": "pSD.d1", "budget_nregion": "TGO.b", "budget_island": "NW.b1"}

# A run of the deck takes about 10 s even on a small layout, so every layout
# goes through one run. Each is flattened into one top cell PITCH right of
# the one before, far beyond the 20 um of LU.b, the longest distance of the
# deck's rules on the layers drawn here, and each violation goes to the
# layout whose box, widened by MARGIN, holds all its points.
TOP    = "budget_runs"
PITCH  = 200.0   # um
MARGIN = 10.0    # um
POINT  = re.compile(r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?),(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)", re.I)
PCELL  = "island_pcell"

pytestmark = pytest.mark.xdist_group("budget")

# ------------------------------------------------------------------------------
# One run of every layout
# ------------------------------------------------------------------------------

def placed(paths, out):
    """One GDS of {name: GDS} with each top cell flattened into TOP, PITCH right of the one before; {name: DBox}."""
    layout, top, boxes = db.Layout(), None, {}
    for index, (name, path) in enumerate(paths.items()):
        source = db.Layout()
        source.read(str(path))
        cells = source.top_cells()
        if len(cells) != 1:
            raise kitdrc.DrcError(f"{path} has {len(cells)} top cells")
        if top is None:
            layout.dbu = source.dbu
            top = layout.create_cell(TOP)
        elif source.dbu != layout.dbu:
            raise kitdrc.DrcError(f"{path} has a database unit of {source.dbu} um, not {layout.dbu} um")
        copy = layout.create_cell(name)
        copy.copy_tree(cells[0])
        shift = db.DTrans(index * PITCH, 0.0)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        boxes[name] = cells[0].dbbox().transformed(shift)
    top.flatten(-1, True)
    layout.write(str(out))
    return boxes


def attributed(report, boxes):
    """{name: {rule: count}} of a report on a placed GDS, each item given to the one widened box holding it."""
    kitdrc.violations(report)
    found = {name: {} for name in boxes}
    for item in ET.parse(report).getroot().find("items"):
        rule = item.findtext("category", "").strip("'")
        cell = item.findtext("cell")
        if cell != TOP:
            raise kitdrc.DrcError(f"{report}: a {rule} item lies in cell {cell}, not in {TOP}")
        points = [db.DPoint(float(x), float(y)) for value in item.iter("value") for x, y in POINT.findall(value.text or "")]
        if not points:
            raise kitdrc.DrcError(f"{report}: a {rule} item gives no position")
        holders = [name for name, box in boxes.items() if all(box.enlarged(MARGIN, MARGIN).contains(p) for p in points)]
        if len(holders) != 1:
            raise kitdrc.DrcError(f"{report}: a {rule} item at {points[0]} lies in {len(holders)} layouts")
        found[holders[0]][rule] = found[holders[0]].get(rule, 0) + 1
    return found


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """{(layout, shrink) or PCELL: {rule: count}} of the budget layouts, whole and short, and of the island drawn
    with the sg13_hv_pmos PCell."""
    folder = tmp_path_factory.mktemp("budget")
    paths = {(name, shrink): write(builder(shrink), folder / f"{name}_{shrink}.gds")
             for name, builder in budget.BUILDERS.items() for shrink in (0, SHRINK)}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(devices, "OWN", set())
        paths[PCELL] = write(budget.budget_island.__wrapped__(0), folder / f"{PCELL}.gds")

    boxes = placed({path.stem: path for path in paths.values()}, folder / f"{TOP}.gds")
    total = kitdrc.run(folder / f"{TOP}.gds", folder / "run")
    [report] = (folder / "run").glob("*_full.lyrdb")
    found = attributed(report, boxes)
    assert sum((collections.Counter(rules) for rules in found.values()), collections.Counter()) == total
    return {key: found[path.stem] for key, path in paths.items()}


@pytest.mark.parametrize("name", budget.LAYOUTS)
def test_budget_is_clean(results, name):
    assert results[name, 0] == {}


@pytest.mark.parametrize("name", budget.LAYOUTS)
def test_budget_short_by_5nm_breaks_its_rule(results, name):
    assert BROKEN[name] in results[name, SHRINK]


# The sg13_hv_pmos PCell in place of the own drawing: its ThickGateOx reaches the
# VDDH ring, whose tap then needs NW.e1 of NWell.
def test_hv_pmos_pcell_breaks_the_island(results, monkeypatch):
    monkeypatch.setattr(devices, "OWN", set())
    island = budget.budget_island.__wrapped__(0)
    oxide = view(island).shapes("ThickGateOx").bbox()
    assert oxide.width() == 2 * devices.SD + R["Gat.a4"] + 2 * R["NW.c1"]
    assert "NW.e1" in results[PCELL]


# placing and attributing

def square_gds(path, cell, left):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(1, 0)).insert(db.DBox(left, 0, left + 1, 1))
    layout.write(str(path))
    return path


def test_placed_layouts_lie_flat_and_apart(tmp_path):
    paths = {name: square_gds(tmp_path / f"{name}.gds", name, left) for name, left in (("one", 0), ("two", 5))}
    boxes = placed(paths, tmp_path / "both.gds")
    assert boxes == {"one": db.DBox(0, 0, 1, 1), "two": db.DBox(PITCH + 5, 0, PITCH + 6, 1)}
    layout = db.Layout()
    layout.read(str(tmp_path / "both.gds"))
    assert [cell.name for cell in layout.each_cell()] == [TOP]
    squares = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0)))
    assert sorted(str(square.bbox().to_dtype(layout.dbu)) for square in squares.each()) == \
        sorted(str(box) for box in boxes.values())


def report(tmp_path, *items):
    """A report of (rule, cell, value) items."""
    item = "<item><category>'{}'</category><cell>{}</cell><values><value>{}</value></values></item>"
    path = tmp_path / "placed.lyrdb"
    path.write_text("<report-database><items>" + "".join(item.format(*one) for one in items) + "</items></report-database>")
    return path


BOXES = {"one": db.DBox(0, 0, 1, 1), "two": db.DBox(PITCH, 0, PITCH + 1, 1)}


def test_each_item_goes_to_its_layout(tmp_path):
    path = report(tmp_path, ("M1.b", TOP, "edge-pair: (0.1,0.2;0.1,0.8)/(0.3,0.8;0.3,0.2)"),
                  ("M1.b", TOP, f"box: ({PITCH + 0.5},0.5;{PITCH + 1 + MARGIN - 0.01},1)"),
                  ("Act.b", TOP, f"polygon: ({PITCH},0;{PITCH},1;{PITCH + 1},1)"))
    assert attributed(path, BOXES) == {"one": {"M1.b": 1}, "two": {"M1.b": 1, "Act.b": 1}}


@pytest.mark.parametrize("value, cell, message", [
    (f"box: (0.5,0.5;{1 + MARGIN + 0.01},1)",             TOP,   "lies in 0 layouts"),
    (f"edge-pair: (0.5,0.5;0.5,1)/({PITCH},0;{PITCH},1)", TOP,   "lies in 0 layouts"),
    ("box: (0.5,0.5;0.6,0.6)",                            "one", "lies in cell one"),
    ("text: 'no position'",                               TOP,   "gives no position"),
])
def test_item_outside_one_layout_fails(tmp_path, value, cell, message):
    with pytest.raises(kitdrc.DrcError, match=message):
        attributed(report(tmp_path, ("M1.b", cell, value)), BOXES)


# report reader

def test_missing_report_fails(tmp_path):
    with pytest.raises(kitdrc.DrcError, match="no DRC report"):
        kitdrc.violations(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><items><item>")
    with pytest.raises(kitdrc.DrcError, match="not a KLayout report"):
        kitdrc.violations(report)


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(kitdrc.DrcError, match="not a KLayout report database"):
        kitdrc.violations(report)


def test_report_counts_each_rule(tmp_path):
    report = tmp_path / "two.lyrdb"
    item = "<item><category>'{}'</category><values><value>box: (0,0;1,1)</value></values></item>"
    report.write_text("<report-database><items>" + item.format("M1.b") * 2 + item.format("Act.b") + "</items></report-database>")
    assert kitdrc.violations(report) == {"M1.b": 2, "Act.b": 1}


def test_missing_kit_python_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(kitdrc.DrcError, match="PYTHON_EXE"):
        kitdrc.run(tmp_path / "x.gds", tmp_path / "run")


def test_missing_runner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitdrc.DrcError, match="runner is missing"):
        kitdrc.run(tmp_path / "x.gds", tmp_path / "run")


# runner outcomes, with a stand-in for the kit's runner

def fake_kit(tmp_path, monkeypatch, finished, items, code):
    """A PDK_ROOT whose run_drc.py writes a report of items rules and exits with code."""
    runner = tmp_path / "kit" / kitdrc.RUNNER
    runner.parent.mkdir(parents=True)
    item = "<item><category>'{}'</category></item>"
    report = "<report-database><items>" + "".join(item.format(rule) for rule in items) + "</items></report-database>"
    runner.write_text(
        "import pathlib, sys\n"
        "folder = pathlib.Path(next(a for a in sys.argv if a.startswith('--run_dir='))[10:])\n"
        f"(folder / 'x_full.lyrdb').write_text({report!r})\n"
        f"print({'maximum ruleSet completed' if finished else 'stopped'!r})\n"
        f"sys.exit({code})\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)


def test_runner_that_stops_early_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, finished=False, items=[], code=0)
    with pytest.raises(kitdrc.DrcError, match="did not run its extra rules"):
        kitdrc.run(tmp_path / "x.gds", tmp_path / "run")


def test_exit_zero_with_violations_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, finished=True, items=["M1.b"], code=0)
    with pytest.raises(kitdrc.DrcError, match="disagrees"):
        kitdrc.run(tmp_path / "x.gds", tmp_path / "run")


def test_exit_one_without_violations_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, finished=True, items=[], code=1)
    with pytest.raises(kitdrc.DrcError, match="disagrees"):
        kitdrc.run(tmp_path / "x.gds", tmp_path / "run")


def test_agreeing_runner_gives_its_rules(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, finished=True, items=["Act.b", "Act.b"], code=1)
    assert kitdrc.run(tmp_path / "x.gds", tmp_path / "run") == {"Act.b": 2}
