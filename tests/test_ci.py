# ==============================================================================
# test_ci.py  The CI gate on the sign-off verdict
# ==============================================================================

import pathlib
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
VERDICT = ROOT / ".ci" / "verdict"
LAST    = "SIGNOFF {} avrel (not signed off): 9 passed"


def gate(log):
    return subprocess.run(["bash", str(VERDICT), str(log)], capture_output=True, text=True).returncode


@pytest.mark.parametrize("word, passes", [("PASS", True), ("OPEN", True), ("FAIL", False), ("ERROR", False), ("PARTIAL", False)])
def test_last_verdict_decides(tmp_path, word, passes):
    log = tmp_path / "make.log"
    log.write_text(f"PASS  drc          3 of 3 items passed\n{LAST.format(word)}\n")
    assert (gate(log) == 0) is passes


def test_an_earlier_pass_does_not_hide_a_later_fail(tmp_path):
    log = tmp_path / "make.log"
    log.write_text(f"{LAST.format('PASS')}\n{LAST.format('FAIL')}\n")
    assert gate(log) != 0


def test_an_earlier_fail_is_replaced_by_the_last_open(tmp_path):
    log = tmp_path / "make.log"
    log.write_text(f"{LAST.format('FAIL')}\n{LAST.format('OPEN')}\n")
    assert gate(log) == 0


def test_no_verdict_fails(tmp_path):
    log = tmp_path / "make.log"
    log.write_text("signoff 1.6c: avrel (cells, ihp-sg13g2)\nTraceback (most recent call last):\n")
    assert gate(log) != 0


def test_missing_log_fails(tmp_path):
    assert gate(tmp_path / "none.log") != 0
