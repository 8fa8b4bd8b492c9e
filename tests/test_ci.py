# ==============================================================================
# test_ci.py  CI stage order and the gate on the verdict
# ==============================================================================

import os
import pathlib
import re
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
RUN     = ROOT / ".ci" / "run"
VERDICT = ROOT / ".ci" / "verdict"
LAST    = "SIGNOFF {} avrel (not signed off): 9 passed"

# variables of a calling make that would mask the Makefile's own
INHERITED = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"}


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

# ------------------------------------------------------------------------------
# Stage order
# ------------------------------------------------------------------------------

class StageError(Exception):
    pass


def make_calls(body):
    """make's arguments in each command of a shell function body, redirections left out."""
    calls = []
    for line in body.splitlines():
        for command in re.split(r"\|\||&&|[|;]", line):
            words = [word for word in command.split() if not re.fullmatch(r"\d*>&?\S*", word)]
            if words[:1] == ["make"]:
                calls.append(words[1:])
    return calls


def stage_calls(text):
    """[(stage, make's arguments or None)] of the stage lines of a CI script, in order."""
    bodies = dict(re.findall(r"(?ms)^(\w+)\(\) \{\n(.*?)^\}", text))
    found = []
    for name, command in re.findall(r"(?m)^stage\s+(\S+)\s+(.+?)\s*$", text):
        words = command.split()
        if words[0] == "make":
            found.append((name, words[1:]))
            continue
        if words[0] not in bodies:
            raise StageError(f"stage {name} runs {words[0]}, which is neither make nor a function of the script")
        calls = make_calls(bodies[words[0]])
        if len(calls) > 1:
            raise StageError(f"stage {name} calls make {len(calls)} times")
        found.append((name, calls[0] if calls else None))
    if not found:
        raise StageError("the script runs no stage")
    return found


def updated(arguments):
    """Targets that `make -n ARGUMENTS` would update in the project."""
    environment = {key: value for key, value in os.environ.items() if key not in INHERITED}
    run = subprocess.run(["make", "-n", "--trace", *arguments], cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    if run.returncode:
        raise StageError(f"make -n {' '.join(arguments)} exited {run.returncode}: {run.stderr.strip()[-500:]}")
    return re.findall(r"update target '([^']+)'", run.stdout)


def stage_of_each_target(text):
    """{target: stage} of every target that a stage updates. StageError when two stages update one target, or
    when a stage keeps make from a target (-o) that no stage before it updates."""
    found = {}
    for name, arguments in stage_calls(text):
        if arguments is None:
            continue
        for kept in re.findall(r"(?:^| )-o (\S+)", " ".join(arguments)):
            if kept not in found:
                raise StageError(f"stage {name} skips {kept}, which no stage before it updates")
        for target in updated(arguments):
            if target in found:
                raise StageError(f"{target} is updated by stage {found[target]} and again by stage {name}")
            found[target] = name
    return found


def ci_text(order=None, change=None):
    """.ci/run with its stage lines put into another order, or one string of it changed."""
    text = RUN.read_text()
    if change:
        assert text.count(change[0]) == 1
        text = text.replace(*change)
    if order:
        slots = list(re.finditer(r"(?m)^stage\s+(\S+)\s+.*$", text))
        lines = {slot[1]: slot[0] for slot in slots}
        for slot, name in reversed(list(zip(slots, order))):
            text = text[:slot.start()] + lines[name] + text[slot.end():]
    return text


def test_tests_run_after_extraction_and_before_characterisation():
    stages = [name for name, _ in stage_calls(RUN.read_text())]
    assert stages == ["packages", "tools", "setup", "views", "extract", "test", "characterise", "block", "signoff"]
    found = stage_of_each_target(RUN.read_text())
    assert (found["gds"], found["lef"], found["extract"], found["test"]) == ("views", "views", "extract", "test")
    assert (found["lib"], found["verilog"], found["block"], found["signoff"]) == ("characterise", "characterise",
                                                                                  "block", "signoff")


def test_test_stage_before_extraction_is_caught():
    text = ci_text(order=["packages", "tools", "setup", "test", "views", "extract", "characterise", "block",
                          "signoff"])
    with pytest.raises(StageError, match="stage test skips gds, which no stage before it updates"):
        stage_of_each_target(text)


def test_stage_without_its_o_flag_is_caught():
    text = ci_text(change=("make -o gds -o lef -o extract test", "make -o gds -o lef test"))
    with pytest.raises(StageError, match="extract is updated by stage extract and again by stage test"):
        stage_of_each_target(text)


@pytest.mark.parametrize("change, message", [
    (("stage test         run_tests", "stage test         run_nothing"), "neither make nor a function"),
    (("make -o gds -o lef extract 2>&1", "make -o gds -o lef extract && make lef 2>&1"), "calls make 2 times"),
    (("make -o gds -o lef -o extract test", "make -o gds -o lef -o extract tset"), "No rule to make target"),
])
def test_garbled_stage_fails(change, message):
    with pytest.raises(StageError, match=message):
        stage_of_each_target(ci_text(change=change))


def test_script_without_stages_fails():
    with pytest.raises(StageError, match="no stage"):
        stage_calls("#!/usr/bin/env bash\nmake test\n")
