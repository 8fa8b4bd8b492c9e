# ==============================================================================
# test_makefile.py  Makefile targets that CI calls write only build/
# ==============================================================================

import hashlib
import os
import pathlib
import posixpath
import re
import shlex
import shutil
import subprocess

import pytest

ROOT      = pathlib.Path(__file__).resolve().parents[1]
COMMITTED = ("lef/", "lib/", "verilog/", "doc/cells/")

# variables of a calling make or test run that would mask the Makefile's own
INHERITED = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "PYTHONPYCACHEPREFIX", "PYTHONDONTWRITEBYTECODE"}

# commands whose last operand is written, and commands that write every operand
DESTINATION_LAST = {"cp", "mv", "install", "ln", "rsync"}
EVERY_OPERAND    = {"touch", "mkdir", "rm", "tee", "truncate"}


class MakeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def make(folder, *arguments, settings=None):
    """Completed `make ARGUMENTS` in folder with extra environment settings, or MakeError when it fails."""
    environment = {key: value for key, value in os.environ.items() if key not in INHERITED}
    environment.update(settings or {})
    run = subprocess.run(["make", *arguments], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    if run.returncode:
        raise MakeError(f"make {' '.join(arguments)} exited {run.returncode}: {run.stderr.strip()[-2000:]}")
    return run


def project_copy(folder):
    """Copy of the tracked and unignored project files, with the project's venv linked in."""
    venv = ROOT / ".venv"
    if not (venv / "bin" / "python").exists():
        pytest.fail(f"{venv} holds no venv; run make setup first")
    listing = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                             capture_output=True, check=True).stdout.decode()
    for name in filter(None, listing.split("\0")):
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    (folder / ".venv").symlink_to(venv)
    return folder


def snapshot(folder):
    """{relative path: state} of every file, folder and link, without entering links."""
    state = {}
    for top, folders, files in os.walk(folder):
        for name in folders + files:
            path = pathlib.Path(top, name)
            key = path.relative_to(folder).as_posix()
            if path.is_symlink():
                state[key] = ("link", os.readlink(path))
            elif path.is_dir():
                state[key] = ("folder",)
            else:
                state[key] = (hashlib.sha256(path.read_bytes()).hexdigest(), path.stat().st_mtime_ns)
    return state


def writes_outside_build(folder, *targets, settings=None):
    """Paths outside build/ that `make TARGETS` adds, changes or removes in folder."""
    before = snapshot(folder)
    make(folder, *targets, settings=settings)
    after = snapshot(folder)
    changed = {key for key in before.keys() | after.keys() if before.get(key) != after.get(key)}
    return sorted(key for key in changed if key != "build" and not key.startswith("build/"))


def add_to_recipe(folder, target, line):
    """Appends one recipe line to a target of the folder's Makefile."""
    makefile = folder / "Makefile"
    text = makefile.read_text()
    rule = re.search(rf"^{re.escape(target)}:.*\n(?:\t.*\n)*", text, re.M)
    assert rule, f"the Makefile has no rule {target}"
    makefile.write_text(text[:rule.end()] + f"\t{line}\n" + text[rule.end():])


def recipe_lines(*arguments):
    """Recipe lines that `make -n ARGUMENTS` prints in the project, continuations joined."""
    text = make(ROOT, "-n", *arguments).stdout
    return [line for line in text.replace("\\\n", " ").splitlines() if line.strip()]


def committed_writes(lines, root=ROOT):
    """Recipe lines that write into a committed view folder."""
    found = []
    for line in lines:
        written = re.findall(r">>?\s*([^\s&;|]\S*)", line)
        for command in re.split(r"&&|\|\||[;|]", line):
            try:
                words = shlex.split(command)
            except ValueError:
                words = command.split()
            while words and re.match(r"^\w+=", words[0]):
                words.pop(0)
            if not words:
                continue
            program, operands = posixpath.basename(words[0]), [word for word in words[1:] if not word.startswith("-")]
            if "-t" in words[1:-1]:
                written.append(words[words.index("-t") + 1])
            elif program in DESTINATION_LAST and operands:
                written.append(operands[-1])
            elif program in EVERY_OPERAND or (program == "sed" and "-i" in words):
                written.extend(operands)
        for target in written:
            path = pathlib.PurePosixPath(target)
            if path.is_absolute():
                try:
                    path = path.relative_to(root)
                except ValueError:
                    continue
            folder = posixpath.normpath(str(path)) + "/"
            if folder.startswith(COMMITTED):
                found.append(line)
                break
    return found


# ------------------------------------------------------------------------------
# Targets that CI calls
# ------------------------------------------------------------------------------

# Each build imports gdsfactory, which takes most of its seconds, so the tests
# of one group share one build and run on one pytest-xdist worker.
@pytest.fixture(scope="module")
def gds_and_lef(tmp_path_factory):
    """(project copy, paths written outside build/, HOME, TMPDIR) of `make gds lef` with an empty HOME and TMPDIR."""
    top = tmp_path_factory.mktemp("gds_and_lef")
    folder = project_copy(top / "project")
    home, scratch = top / "home", top / "tmp"
    home.mkdir()
    scratch.mkdir()
    written = writes_outside_build(folder, "gds", "lef", settings={"HOME": str(home), "TMPDIR": str(scratch)})
    return folder, written, home, scratch


@pytest.mark.xdist_group("gds_and_lef")
def test_gds_and_lef_write_only_build(gds_and_lef):
    folder, written, _, _ = gds_and_lef
    assert written == []
    for schematic in (folder / "cells").glob("*.cdl"):
        assert (folder / "build" / "gds" / f"{schematic.stem}.gds").is_file()
        assert (folder / "build" / "lef" / f"{schematic.stem}.lef").is_file()
    assert (folder / ".venv").is_symlink()


@pytest.mark.xdist_group("gds_and_lef")
def test_gds_and_lef_write_nothing_into_home_or_tmpdir(gds_and_lef):
    folder, _, home, scratch = gds_and_lef
    assert sorted(home.iterdir()) == [] and sorted(scratch.iterdir()) == []
    assert (folder / "build" / "gds" / "avr_inv_x1.gds").is_file()


@pytest.mark.parametrize("goal, last", [("all", "signoff run signoff/avrel.toml"), ("test", "-m pytest")])
def test_dry_run_writes_no_committed_folder(goal, last):
    lines = recipe_lines(goal)
    assert last in lines[-1]
    assert committed_writes(lines) == []


@pytest.mark.parametrize("goal, last", [("all", "signoff"), ("test", "test")])
def test_views_is_no_prerequisite(goal, last):
    trace = make(ROOT, "-n", "--trace", goal).stdout
    assert f"update target '{last}'" in trace
    assert "target 'views'" not in trace


STUDIES = [("lsup-compare", "benches/lsup_compare.py"), ("c2-study", "benches/c2_study.py"),
           ("hardening-study", "benches/hardening_study.py")]


@pytest.mark.parametrize("goal, last", [("all", "signoff"), ("test", "test")])
@pytest.mark.parametrize("target, script", STUDIES)
def test_study_is_no_prerequisite(goal, last, target, script):
    trace = make(ROOT, "-n", "--trace", goal).stdout
    assert f"update target '{last}'" in trace
    assert f"target '{target}'" not in trace
    assert pathlib.Path(script).name not in trace


@pytest.mark.parametrize("target, script", STUDIES)
def test_study_runs_its_driver(target, script):
    assert script in make(ROOT, "-n", target).stdout


def updated(folder, goal):
    """Targets in the order that `make -n GOAL` would update them in folder."""
    return re.findall(r"update target '([^']+)'", make(folder, "-n", "--trace", goal).stdout)


def test_test_runs_after_extraction():
    order = updated(ROOT, "test")
    assert order[-1] == "test" and "extract" in order[:-1]


def test_test_without_extraction_is_caught(tmp_path):
    text = (ROOT / "Makefile").read_text()
    assert text.count("\ntest: extract\n") == 1
    (tmp_path / "Makefile").write_text(text.replace("\ntest: extract\n", "\ntest: setup\n"))
    assert "extract" not in updated(tmp_path, "test")


# ------------------------------------------------------------------------------
# Developer target, which must be told apart
# ------------------------------------------------------------------------------

def test_views_writes_lef_liberty_verilog_and_the_kit_study(tmp_path):
    folder = project_copy(tmp_path)

    # The copy characterises the two cells that the kit study reads, which
    # still writes both Liberty files and takes seconds. The characterise
    # stage of CI runs every cell.
    makefile = folder / "Makefile"
    text = makefile.read_text()
    assert text.count("\t$(PY) -m avrel.characterise\n") == 1
    makefile.write_text(text.replace("\t$(PY) -m avrel.characterise\n",
                                     "\t$(PY) -m avrel.characterise --cells avr_inv_x1 avr_buf_x2\n"))

    cells = sorted(schematic.stem for schematic in (folder / "cells").glob("*.cdl"))
    corners = ("slow_1p08V_3p0V_125C", "typ_1p2V_3p3V_25C")
    wanted = [f"lef/{cell}.lef" for cell in cells] + [f"lib/avrel_{corner}.lib" for corner in corners]
    study = ["doc/kit_compare.png", "doc/kit_compare.rst"]
    assert writes_outside_build(folder, "views") == study + wanted + [f"verilog/{cell}.v" for cell in cells]


def test_dry_run_of_views_is_caught():
    assert "target 'views'" in make(ROOT, "-n", "--trace", "views").stdout
    assert committed_writes(recipe_lines("views")) != []


# ------------------------------------------------------------------------------
# Detection on modified Makefiles
# ------------------------------------------------------------------------------

# fault: recipe line added to gds, and the paths outside build/ that it writes
FAULTS = {
    "lef":       ("cp lef/avrel_site.lef lef/avr_stray.lef",                            ["lef/avr_stray.lef"]),
    "committed": ("echo >> verilog/avr_inv_x1.v",                                       ["verilog/avr_inv_x1.v"]),
    "past":      ("mkdir -p build/stray buildx && touch build/stray/kept buildx/stray", ["buildx", "buildx/stray"]),
}


@pytest.fixture(scope="module")
def faulty_gds(tmp_path_factory):
    """Paths outside build/ that `make gds` writes in a copy whose gds recipe holds every line of FAULTS."""
    folder = project_copy(tmp_path_factory.mktemp("faulty_gds"))
    for line, _ in FAULTS.values():
        add_to_recipe(folder, "gds", line)
    return writes_outside_build(folder, "gds")


@pytest.mark.xdist_group("faulty_gds")
def test_every_fault_and_nothing_else_is_caught(faulty_gds):
    assert faulty_gds == sorted(path for _, paths in FAULTS.values() for path in paths)


@pytest.mark.xdist_group("faulty_gds")
def test_gds_copying_into_lef_is_caught(faulty_gds):
    assert [path for path in faulty_gds if path.startswith("lef/")] == FAULTS["lef"][1]


@pytest.mark.xdist_group("faulty_gds")
def test_gds_changing_a_committed_file_is_caught(faulty_gds):
    assert [path for path in faulty_gds if path.startswith("verilog/")] == FAULTS["committed"][1]


@pytest.mark.xdist_group("faulty_gds")
def test_folder_just_past_build_is_caught(faulty_gds):
    assert [path for path in faulty_gds if path.startswith("build")] == FAULTS["past"][1]


def test_garbled_makefile_fails(tmp_path):
    folder = project_copy(tmp_path)
    makefile = folder / "Makefile"
    makefile.write_text(makefile.read_text().replace("\t$(IN_SCRATCH) $(PY) -m avrel.build", "    $(IN_SCRATCH) $(PY) -m avrel.build"))
    with pytest.raises(MakeError, match="missing separator"):
        writes_outside_build(folder, "gds")


def test_missing_makefile_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "Makefile").unlink()
    with pytest.raises(MakeError, match="No rule to make target"):
        writes_outside_build(folder, "gds")


@pytest.mark.parametrize("line, caught", [
    ("cp build/lef/avr_inv_x1.lef lef/",                   True),
    ("cat build/verilog/avr_inv_x1.v > verilog/avr_inv_x1.v", True),
    ("install -m 644 -t doc/cells build/doc/avr_tie.rst",   True),
    (f"cp build/lib/avrel_typ.lib {ROOT}/lib",              True),
    ("cp 'build/lef/avr_tie.lef lef/",                      True),
    ("cp lef/avrel_site.lef build/lef/",                    False),
    ("cp build/lef/avr_tie.lef lefx/",                      False),
    ("cp build/doc/avr_tie.rst doc/",                       False),
    ("echo setup failed >&2; exit 1",                       False),
])
def test_committed_writes(line, caught):
    assert (committed_writes([line]) == [line]) is caught
