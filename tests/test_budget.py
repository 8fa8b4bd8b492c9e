# ==============================================================================
# test_budget.py  Template test layouts through the kit's DRC deck
# ==============================================================================

import concurrent.futures
import os

import pytest

from avrel import budget, kitdrc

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
            jobs[key] = builder(shrink).write(folder / f"{name}_{shrink}.gds")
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
