# ==============================================================================
# test_ngspice.py  Count limit of the shared ngspice runner
# ==============================================================================

import importlib.util
import pathlib
import re

import pytest

from avrel import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("lsup_study", ROOT / "benches" / "lsup_study.py")
L = importlib.util.module_from_spec(spec)
spec.loader.exec_module(L)

# An RC low-pass with steps of at most 10 ps over 100 ns takes 10 001 points
# or more.
RC = """* rc low-pass
V1 in 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 100n 0 10p
let n = length(time)
echo "points = $&n"
.endc
.end
"""

# the same two runs in a loop that reloads the circuit before each
LOOP = """* rc low-pass in a loop
.param r=1k
V1 in 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 in out {r}
C1 out 0 1p
.control
foreach value 1k 2k
  alterparam r = $value
  reset
  tran 10p 100n 0 10p
  let n = length(time)
  echo "points = $&n"
end
.endc
.end
"""

# ------------------------------------------------------------------------------
# Limit in the deck
# ------------------------------------------------------------------------------

def test_limit_goes_before_every_analysis():
    text = ngspice.limited(LOOP, 500)
    lines = text.splitlines()
    where = lines.index("  tran 10p 100n 0 10p")
    assert lines[where - 1] == "  stop after 500"
    assert text.count("stop after") == 1
    assert ngspice.limited(RC + RC.replace("* rc", "* second"), 7).count("stop after 7") == 2


def test_operating_point_needs_no_limit():
    text = "* op\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert ngspice.limited(text) == text


@pytest.mark.parametrize("text", ["* no control\nR1 a 0 1k\n.tran 1n 10n\n.end\n",
                                  "* no analysis\nR1 a 0 1k\n.control\nprint v(a)\n.endc\n.end\n",
                                  "* op outside control\nR1 a 0 1k\nop\n.end\n",
                                  "* analysis outside control\nR1 a 0 1k\ntran 1n 10n\n.end\n"])
def test_deck_without_a_limited_analysis_fails(text):
    with pytest.raises(ngspice.RunError):
        ngspice.limited(text)


@pytest.mark.parametrize("limit", [0, -5, 2.5, "1000"])
def test_limit_must_be_a_count(limit):
    with pytest.raises(ngspice.RunError):
        ngspice.limited(RC, limit)


# ------------------------------------------------------------------------------
# Runs at and past the limit
# ------------------------------------------------------------------------------

def counts(log):
    return [int(float(word)) for word in re.findall(r"(?m)^points = (\S+)$", log)]


def test_run_within_the_limit_passes(tmp_path):
    log = ngspice.run(tmp_path, RC, "rc_within", limit=20000)
    [points] = counts(log)
    assert 10001 <= points < 20000
    assert (tmp_path / "run.log").read_text() == log


def test_run_past_the_limit_fails_with_its_name(tmp_path):
    with pytest.raises(ngspice.RunError, match=r"rc_past: .*limit of 10000 time points"):
        ngspice.run(tmp_path, RC, "rc_past", limit=10000)


def test_limit_holds_after_a_reset(tmp_path):
    log = ngspice.run(tmp_path / "within", LOOP, "loop_within", limit=20000)
    assert len(counts(log)) == 2
    with pytest.raises(ngspice.RunError, match="loop_past"):
        ngspice.run(tmp_path / "past", LOOP, "loop_past", limit=10000)


def test_error_is_no_limit(tmp_path):
    # ngspice reports "Simulation interrupted due to error!" here
    deck = "* no such cell\nVa a 0 1\nX1 a 0 no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    try:
        log = ngspice.run(tmp_path, deck, "broken_deck")
    except ngspice.RunError as error:
        assert "broken_deck: ngspice exit code" in str(error)
    else:
        assert "interrupted due to error" in log


def test_study_pool_fails_naming_the_run(tmp_path):
    jobs = {"first": (tmp_path / "first", RC, ""), "second": (tmp_path / "second", RC, "")}
    with pytest.raises(L.StudyError) as raised:
        L.run_all(jobs, limit=10000)
    assert "first: first: an analysis reached the limit" in str(raised.value)
    assert "second: second: an analysis reached the limit" in str(raised.value)
    assert len(L.run_all(jobs, limit=20000)) == 2
