# ==============================================================================
# test_pinaccess.py  Pin-access count, its bench and OpenROAD's pin access
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from avrel import pinaccess
from avrel.template import M2_OFFSET, SITE, TRACK

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
BENCH  = ROOT / "benches" / "pinaccess.py"
CHECK  = ROOT / "block" / "pinaccess_check.tcl"
LEFS   = sorted((ROOT / "lef").glob("*.lef"))
CELLS  = sorted((ROOT / "lef").glob("avr_*.lef"))

MIN_LINE  = re.compile(r"min_points = (\d+)")
PIN_LINE  = re.compile(r"(\S+) (\S+) (\d+)")
# the detailed router stops adding off-track points once a standard-cell pin
# has this many, its default of -min_access_points
DRT_ENOUGH = 3


def python3():
    found = shutil.which("python3")
    if found is None:
        pytest.fail("python3 is not on PATH")
    return found


def run(command, cwd=ROOT, netlist=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    if netlist:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)


def count_command(*paths):
    """Exit code and stdout lines of python3 -m avrel.pinaccess, which must not crash."""
    done = run([python3(), "-m", "avrel.pinaccess", *map(str, paths)])
    assert "Traceback" not in done.stderr, done.stderr
    return done.returncode, done.stdout.splitlines(), done.stderr


def macro_points(path):
    """{(macro, pin): [(x, y)]} of a LEF file."""
    return {(macro.name, pin): points
            for macro in pinaccess.read_lef(path)
            for pin, points in pinaccess.access_points(macro).items()}


def parsed(lines):
    """(below-two lines as (macro, pin, count), min_points) of the count's output."""
    assert lines and MIN_LINE.fullmatch(lines[-1]), lines
    below = []
    for line in lines[:-1]:
        match = PIN_LINE.fullmatch(line)
        assert match, f"unparsed line: {line!r}"
        below.append((match[1], match[2], int(match[3])))
    return below, int(MIN_LINE.fullmatch(lines[-1])[1])

# ------------------------------------------------------------------------------
# Counts on authored cases
# ------------------------------------------------------------------------------

def test_one_and_two_points():
    code, lines, _ = count_command(CASES / "pinaccess_counts.lef")
    assert (code, lines) == (1, ["avr_t_counts ONE 1", "min_points = 1"])

    points = macro_points(CASES / "pinaccess_counts.lef")
    assert points[("avr_t_counts", "ONE")] == [(720, 4200)]
    assert points[("avr_t_counts", "TWO")] == [(1200, 4200), (1200, 4620)]


# every pin holds one track crossing at x = 0.72; H_ caps the via left and
# right, V_ at top and bottom; a miss is 5 nm short
ENCLOSURES = {
    "H_FIT":       1,
    "H_CAP_MISS":  0,
    "H_SIDE_MISS": 0,
    "V_FIT":       1,
    "V_CAP_MISS":  0,
    "V_SIDE_MISS": 0,
    "SPLIT_FIT":   1,
    "POLYGON_FIT": 1,
}


@pytest.mark.parametrize("pin, expected", ENCLOSURES.items())
def test_metal1_enclosure(pin, expected):
    points = macro_points(CASES / "pinaccess_enclosure.lef")
    assert len(points[("avr_t_enclosure", pin)]) == expected


# pin P holds one point at (0.72, 4.20), its Metal2 pad 0.62..0.82 x 4.055..4.345
BLOCKS = {
    "avr_t_pin_near":        0,   # another pin's Metal2 0.205 right of the pad
    "avr_t_pin_exact":       1,   # the same at 0.210, M2.b exactly
    "avr_t_pin_far":         1,   # the same at 0.215
    "avr_t_pin_exact_left":  1,   # another pin's Metal2 0.210 left
    "avr_t_obs_near":        0,   # OBS Metal2 0.205 above
    "avr_t_obs_exact":       1,   # the same at 0.210
    "avr_t_obs_far":         1,   # the same at 0.215
    "avr_t_obs_exact_below": 1,   # OBS Metal2 0.210 below
    "avr_t_obs_corner":      0,   # OBS Metal2 0.16 off in x and y, 0.226 diagonally
    "avr_t_obs_polygon":     0,   # OBS Metal2 polygon 0.205 below
    "avr_t_own_metal2":      1,   # Metal2 of the pin itself over the pad
    "avr_t_power_metal2":    0,   # VDD Metal2 0.205 above
}


@pytest.mark.parametrize("macro, expected", BLOCKS.items())
def test_metal2_blocked(macro, expected):
    points = macro_points(CASES / "pinaccess_blocked.lef")
    assert len(points[(macro, "P")]) == expected


@pytest.mark.parametrize("files, below, least", [
    (["pinaccess_order_a.lef"], {("avr_t_order_one", "W", 0), ("avr_t_order_two", "L", 1)}, 0),
    (["pinaccess_order_b.lef"], {("avr_t_order_one", "W", 0), ("avr_t_order_two", "L", 1)}, 0),
    (["pinaccess_counts.lef", "pinaccess_power.lef"], {("avr_t_counts", "ONE", 1)}, 1),
    (["pinaccess_power.lef", "pinaccess_counts.lef"], {("avr_t_counts", "ONE", 1)}, 1),
])
def test_worst_pin_in_any_order(files, below, least):
    code, lines, _ = count_command(*(CASES / name for name in files))
    found, min_points = parsed(lines)
    assert code == 1
    assert set(found) == below and len(found) == len(below)
    assert min_points == least


def test_power_pins_not_counted():
    code, lines, _ = count_command(CASES / "pinaccess_power.lef")
    assert (code, lines) == (0, ["min_points = 2"])
    assert set(macro_points(CASES / "pinaccess_power.lef")) == {("avr_t_power", "A"), ("avr_t_power", "B")}


def test_origin_shifts_shapes():
    assert macro_points(CASES / "pinaccess_origin.lef") == {("avr_t_origin", "P"): [(720, 4200)]}

# ------------------------------------------------------------------------------
# Inputs that can't be counted
# ------------------------------------------------------------------------------

# case: message, with file and line
FAULTS = {
    "pinaccess_absent.lef":       r"pinaccess_absent\.lef: no such file",
    "pinaccess_macro_no_end.lef": r"pinaccess_macro_no_end\.lef:31: MACRO avr_t_counts of line 9 has no END",
    "pinaccess_rect_word.lef":    r"pinaccess_rect_word\.lef:27: RECT holds 'abc', not a number",
    "pinaccess_rect_three.lef":   r"pinaccess_rect_three\.lef:27: RECT holds 3 numbers, not 4",
    "pinaccess_pin_no_end.lef":   r"pinaccess_pin_no_end\.lef:21: PIN ONE of line 14 has no END ONE",
    "pinaccess_power_only.lef":   r"pinaccess_power_only\.lef: no signal pin",
}


@pytest.mark.parametrize("case, message", FAULTS.items())
def test_fault_fails(case, message):
    if case == "pinaccess_absent.lef":
        assert not (CASES / case).exists()
    code, lines, error = count_command(CASES / case)
    assert code not in (0, 1)
    assert lines == []
    assert len(error.splitlines()) == 1 and re.search(message, error), error


def test_no_signal_pin_in_site_lef():
    code, lines, error = count_command(ROOT / "lef" / "avrel_site.lef")
    assert code not in (0, 1) and lines == [] and "no signal pin" in error

# ------------------------------------------------------------------------------
# Committed cells
# ------------------------------------------------------------------------------

def test_committed_lefs(capsys):
    assert CELLS, "no lef/avr_*.lef"
    counts = pinaccess.count(LEFS)
    with capsys.disabled():
        print()
        for macro, pin, points in counts:
            print(f"{macro} {pin} {points}")

    code, lines, error = count_command(*LEFS)
    below, min_points = parsed(lines)
    assert min_points == min(points for _, _, points in counts), error
    assert below == [entry for entry in counts if entry[2] < pinaccess.LOW_POINTS]
    assert code == (1 if below else 0)

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_on_committed_lefs():
    done = run([python3(), str(BENCH)])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len([line for line in lines if line.startswith("min_points")]) == 1
    assert lines == pinaccess.report(pinaccess.count(CELLS))


def test_bench_with_matching_netlist():
    done = run([python3(), str(BENCH)], netlist=CASES / "pinaccess_inv.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == pinaccess.report(pinaccess.count(CELLS))


# netlist: message
NETLIST_FAULTS = {
    "pinaccess_inv_renamed.spice": r"avr_inv_x1 has the ports IN VDD VSS Y, its LEF the pins A VDD VSS Y",
    "pinaccess_absent.spice":      r"pinaccess_absent\.spice: not readable",
    "pinaccess_counts.lef":        r"no \.subckt of a cell",
}


@pytest.mark.parametrize("netlist, message", NETLIST_FAULTS.items())
def test_bench_fails_on_other_netlist(netlist, message):
    done = run([python3(), str(BENCH)], netlist=CASES / netlist)
    assert done.returncode != 0
    assert "min_points" not in done.stdout
    assert re.search(message, done.stderr), done.stderr


def test_bench_pin_below_two_is_no_error(tmp_path):
    (tmp_path / "lef").mkdir()
    shutil.copy(CASES / "pinaccess_counts.lef", tmp_path / "lef" / "avr_t_counts.lef")
    done = run([python3(), str(BENCH)], cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["avr_t_counts ONE 1", "min_points = 1"]


def test_bench_fails_without_lef_folder(tmp_path):
    done = run([python3(), str(BENCH)], cwd=tmp_path)
    assert done.returncode != 0
    assert "min_points" not in done.stdout
    assert "no such folder" in done.stderr


def test_bench_fails_on_garbled_lef(tmp_path):
    (tmp_path / "lef").mkdir()
    shutil.copy(CASES / "pinaccess_rect_word.lef", tmp_path / "lef" / "avr_t_bad.lef")
    done = run([python3(), str(BENCH)], cwd=tmp_path)
    assert done.returncode != 0
    assert "min_points" not in done.stdout
    assert "avr_t_bad.lef:27:" in done.stderr

# ------------------------------------------------------------------------------
# OpenROAD cross-check
# ------------------------------------------------------------------------------

# pinaccess_check.tcl runs the detailed router's pin access (drt pin_access)
# on one placed instance and prints every access point it keeps. drt judges
# vias by the kit's tech LEF, and looks first where the Metal1 and Metal2
# tracks cross, then, only while a pin has fewer than DRT_ENOUGH points, at
# half tracks, shape centres and enclosure-fitting offsets, so its total may
# exceed our count (avr_lsup_x1: A and X have two on-track points each, and
# drt adds half-track ones). Compared are drt's up-via points on the track
# crossings (DRT_ON_TRACK) with ours:
# - every point we count, drt finds too;
# - drt also takes a crossing that lies inside the pin when the via's Metal1
#   pad sticks out of the pin and clears other Metal1 (avr_tie LO at 4.62 um,
#   pin edge at 4.61), which our rule refuses; every other crossing drt finds
#   is ours;
# - both agree on which pins have at least two points;
# - a pin with DRT_ENOUGH or more on-track points gets no others from drt.
ACCESS_LINE = re.compile(r"access_point (\S+) (\S+) (-?\d+) (-?\d+) (\S+) up=([01]) planar=(\S+)")
COUNT_LINE  = re.compile(r"pin_access (\S+) (\S+) (\S+) (\d+)")
DRT_FIGURE  = r"(?m)^#stdCellValid{}Ap\s*=\s*(\d+)\s*$"


def drt_access(tmp_path, cell):
    """({pin: [(x, y, layer, up)]}, {pin: (type, count)}) that pinaccess_check.tcl prints."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's tech LEF can't be found")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CHECK)],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=os.environ | {"PINACCESS_CELL": cell})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]

    points, counts = {}, {}
    for line in done.stdout.splitlines():
        if line.startswith("access_point"):
            match = ACCESS_LINE.fullmatch(line)
            assert match and match[1] == cell, f"unparsed line: {line!r}"
            points.setdefault(match[2], []).append((int(match[3]), int(match[4]), match[5], match[6] == "1"))
        elif line.startswith("pin_access"):
            match = COUNT_LINE.fullmatch(line)
            assert match and match[1] == cell, f"unparsed line: {line!r}"
            counts[match[2]] = (match[3], int(match[4]))
    assert counts, "pinaccess_check.tcl printed no pin_access line"
    assert {pin: len(found) for pin, found in points.items()} == {pin: n for pin, (_, n) in counts.items() if n}

    # every access point printed, against the router's own tally
    valid = [re.findall(DRT_FIGURE.format(kind), log) for kind in ("Via", "Planar")]
    assert all(len(found) == 1 for found in valid), "drt printed no single stdCellValid*Ap figures"
    assert sum(len(found) for found in points.values()) == sum(int(found[0]) for found in valid)
    return points, counts


@pytest.mark.parametrize("cell", ["avr_inv_x1", "avr_tie", "avr_lsup_x1", "avr_lsup_dcvs_x1", "avr_c2_x1", "avr_buf_x2"])
def test_openroad_pin_access(tmp_path, capsys, cell):
    macro = next(m for m in pinaccess.read_lef(ROOT / "lef" / f"{cell}.lef") if m.name == cell)
    ours = pinaccess.access_points(macro)
    drt, counts = drt_access(tmp_path, cell)

    signal = {pin for pin, (kind, _) in counts.items() if kind not in pinaccess.POWER_USES}
    assert signal == set(ours)
    on_track = {pin: {(x, y) for x, y, layer, up in drt.get(pin, [])
                      if layer == "Metal1" and up and (x - M2_OFFSET) % SITE == 0
                      and 0 <= x <= macro.size[0] and y % TRACK == 0}
                for pin in signal}
    with capsys.disabled():
        print()
        for pin in sorted(signal):
            print(f"{cell} {pin}: ours {len(ours[pin])}, drt on-track {len(on_track[pin])}, "
                  f"drt all {len(drt.get(pin, []))}")

    for pin in sorted(signal):
        metal1 = pinaccess.shifted(next(p for p in macro.pins if p.name == pin).shapes.get("Metal1", []),
                                   macro.origin)
        found = drt.get(pin, [])
        assert set(ours[pin]) <= on_track[pin]
        for x, y in on_track[pin] - set(ours[pin]):
            assert not pinaccess.fits(x, y, metal1), f"drt's point ({x}, {y}) on {pin} fits our Metal1 rule"
        assert (len(found) >= 2) == (len(ours[pin]) >= 2)
        if len(on_track[pin]) >= DRT_ENOUGH:
            assert len(found) == len(on_track[pin])
