# ==============================================================================
# test_budget.py  Template test layouts through the kit's DRC deck
# ==============================================================================

import concurrent.futures
import os
import sys

import pytest

from avrel import budget, kitdrc
from avrel.draw import devices, view, write
from avrel.tech import RULES as R

# each band 5 nm short of its budget breaks the rule that set it
SHRINK = 5
BROKEN = {"budget_pband": "pSD.d1", "budget_nregion": "TGO.b", "budget_island": "NW.b1"}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    jobs = {}
    for name, builder in budget.BUILDERS.items():
        for shrink in (0, SHRINK):
            key = (name, shrink)
            jobs[key] = write(builder(shrink), folder / f"{name}_{shrink}.gds")
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(kitdrc.run, path, folder / f"run_{key[0]}_{key[1]}") for key, path in jobs.items()}
    return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("name", budget.LAYOUTS)
def test_budget_is_clean(results, name):
    assert results[name, 0] == {}


@pytest.mark.parametrize("name", budget.LAYOUTS)
def test_budget_short_by_5nm_breaks_its_rule(results, name):
    assert BROKEN[name] in results[name, SHRINK]


# The sg13_hv_pmos PCell in place of the own drawing: its ThickGateOx reaches the
# VDDH ring, whose tap then needs NW.e1 of NWell.
def test_hv_pmos_pcell_breaks_the_island(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "OWN", set())
    island = budget.budget_island.__wrapped__(0)
    oxide = view(island).shapes("ThickGateOx").bbox()
    assert oxide.width() == 2 * devices.SD + R["Gat.a4"] + 2 * R["NW.c1"]
    found = kitdrc.run(write(island, tmp_path / "island_pcell.gds"), tmp_path / "run")
    assert "NW.e1" in found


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
