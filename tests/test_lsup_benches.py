# ==============================================================================
# test_lsup_benches.py  Up-converter benches on stand-ins and kit models
# ==============================================================================

import os
import pathlib
import re

import numpy as np
import pytest

from avrel import ngspice as runner

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
LSUP      = ROOT / "benches" / "lsup.sp"
POWERUP   = ROOT / "benches" / "powerup.sp"
CHECK     = CASES / "lsup_check.sp"
EXTRACTED = ROOT / "build" / "extracted"
PSLC      = "avr_lsup_x1"
DCVS      = "avr_lsup_dcvs_x1"

KIT     = "ihp-sg13g2"
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# lines of a log that void the run, as signoff reads them
VOIDING = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid|undefined parameter|"
                     r"unable to open|could not find|^warning")

# kit model sections at tt, in the order signoff writes them
TT_SECTIONS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio_tt"),
]


class SpiceError(Exception):
    pass

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = pathlib.Path(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice")
    if not folder.is_dir():
        raise SpiceError(f"{folder} does not exist")
    return folder


def signoff_init():
    """The start-up lines that signoff writes for this kit, threads and OSDI models."""
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no OSDI model in {kit_folder() / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return lines + [f"osdi {path}" for path in osdi]


def ngspice(text, folder, init=("set num_threads=1",)):
    """Run a deck in batch mode in its own folder and return the log. Anything that voids a run raises."""
    try:
        log = runner.run(folder, text, folder.name, init=init)
    except runner.RunError as error:
        raise SpiceError(str(error)) from None
    if voiding := VOIDING.search(log):
        raise SpiceError(f"ngspice printed '{voiding.group(0).strip()}' in {folder}")
    if "No. of Data Rows" not in log:
        raise SpiceError(f"ngspice ran no analysis in {folder}")
    return log


def bench_deck(deck, vdd, vddh, cells, header=()):
    """The deck as signoff runs it: its title replaced, parameters and cells in front (one path or several)."""
    lines = deck.read_text().split("\n")
    paths = cells if isinstance(cells, (list, tuple)) else [cells]
    front = ["* bench at the test's conditions", *header, f".param vdd={vdd}", f".param vddh={vddh}"]
    return "\n".join(front + [f".include {path}" for path in paths] + lines[1:])


def twin(stand_in, folder, cell=DCVS):
    """A copy of an avr_lsup_x1 stand-in that stands in for another converter."""
    path = folder / f"{cell}_{stand_in.name}"
    path.write_text(stand_in.read_text().replace("avr_lsup_x1", cell))
    return path


def both(stand_in, folder):
    """The stand-in for avr_lsup_x1 and its twin for the DCVS converter."""
    return [stand_in, twin(stand_in, folder)]


def tt_header(temp):
    models = kit_folder() / "models"
    lines = [f".lib {models / name} {section}" for name, section in TT_SECTIONS]
    return lines + [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {temp}"]

# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------

def printed(log, name):
    """The word that the log prints after 'name =', which must appear exactly once."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise SpiceError(f"{name} is printed {len(found)} times")
    return found[0]


def figure(log, name):
    word = printed(log, name)
    if not re.fullmatch(NUMBER, word):
        raise SpiceError(f"{name} = {word} is not a number")
    return float(word)


def verdict(log, name):
    value = figure(log, name)
    if value not in (0, 1):
        raise SpiceError(f"{name} = {value:g} is neither 0 nor 1")
    return int(value)


def columns(path, names):
    """The named wrdata columns of a file with one scale and vector names."""
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    lines = path.read_text().strip().split("\n")
    if lines[0].split() != names:
        raise SpiceError(f"{path} opens with '{lines[0].strip()}', not the names {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SpiceError(f"{path} line {number} is not {len(names)} numbers: '{line.strip()}'")
        rows.append([float(word) for word in words])
    data = np.array(rows).reshape(-1, len(names))
    if len(data) < 100:
        raise SpiceError(f"{path} holds {len(data)} points")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"the time in {path} goes back")
    return data.T


def waveform(path):
    """time, v(a) and v(x) from wrdata."""
    return columns(path, ["time", "v(a)", "v(x)"])


def crossing(time, volts, level, rising, after):
    """The first time after 'after' at which volts crosses level, linearly interpolated."""
    below = volts < level if rising else volts > level
    found = np.nonzero((time[1:] > after) & below[:-1] & ~below[1:])[0] + 1
    if not len(found):
        raise SpiceError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    k = found[0]
    return time[k - 1] + (level - volts[k - 1]) * (time[k] - time[k - 1]) / (volts[k] - volts[k - 1])


def edge_times(time, a, x, vdd, vddh):
    """Rise and fall in ns, from A's 50 % point to X within 10 % of the rail."""
    a_rise = crossing(time, a, 0.5 * vdd, True, 0)
    a_fall = crossing(time, a, 0.5 * vdd, False, a_rise)
    x_rise = crossing(time, x, 0.9 * vddh, True, a_rise)
    x_fall = crossing(time, x, 0.1 * vddh, False, a_fall)
    if x_rise > a_fall:
        raise SpiceError("X rises only after A has fallen")
    return (x_rise - a_rise) * 1e9, (x_fall - a_fall) * 1e9


def agrees(printed_ns, computed_ns, tolerance=0.10):
    return abs(printed_ns - computed_ns) <= tolerance * computed_ns


def test_printed_figure_reads():
    log = "a_rise = 1e-08\nlsup_x1_converts = 1\nlsup_x1_rise_ns = 1.935\n"
    assert verdict(log, "lsup_x1_converts") == 1
    assert figure(log, "lsup_x1_rise_ns") == 1.935


@pytest.mark.parametrize("log", [
    "",
    "lsup_x1_rise_ns = 1.9\n",
    "lsup_x1_converts =\n",
    "lsup_x1_converts = yes\n",
    "lsup_x1_converts = 1.0.0\n",
    "lsup_x1_converts = 1\nlsup_x1_converts = 1\n",
    "lsup_x1_converts = 0.5\n",
    "lsup_x1_converts = failed\n",
])
def test_missing_or_garbled_verdict_raises(log):
    with pytest.raises(SpiceError):
        verdict(log, "lsup_x1_converts")


@pytest.mark.parametrize("log", ["", "x_share = 0.1\n", "iddh_na = nan\n", "iddh_na = 5 nA\n", "iddh_na = failed\n"])
def test_missing_or_garbled_figure_raises(log):
    with pytest.raises(SpiceError):
        figure(log, "iddh_na")


@pytest.mark.parametrize("text", [
    None,
    "",
    "time v(x)\n0 0\n",
    " time v(a) v(x)\n" + "0 0 0\n" * 99,
    " time v(a) v(x)\n" + "0 0 0\n" * 200 + "1e-9 0.6\n",
    " time v(a) v(x)\n" + "0 0 0\n" * 200 + "1e-9 0.6 abc\n",
    " time v(a) v(x)\n" + "1e-9 0 0\n" * 200 + "0 0 0\n",
])
def test_missing_or_garbled_waveform_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError):
        waveform(path)


def test_crossing_interpolates_and_raises_without_one():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, volts, 0.25, True, 0) == pytest.approx(1.25)
    with pytest.raises(SpiceError):
        crossing(time, volts, 0.25, False, 0)
    with pytest.raises(SpiceError):
        crossing(time, volts, 1.5, True, 0)


def test_comparison_catches_double_and_swapped_times():
    rise, fall = 1.925, 1.512
    assert agrees(1.935, rise) and agrees(1.515, fall)
    assert not agrees(2 * rise, rise) and not agrees(rise / 2, rise)
    assert not agrees(fall, rise) and not agrees(rise, fall)


def test_voided_run_raises(tmp_path):
    deck = "* no such cell\nVa a 0 1\nX1 a 0 no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        ngspice(deck, tmp_path)

# ------------------------------------------------------------------------------
# lsup.sp on stand-ins
# ------------------------------------------------------------------------------

# stand-in: (converts, X at 20 ns after the rise and after the fall, as a share of VDDH)
STAND_INS = {
    "lsup_stub_rise91.sp":     (1, 0.91, 0.09),
    "lsup_stub_rise89.sp":     (0, 0.89, 0.09),
    "lsup_stub_fall11.sp":     (0, 0.91, 0.11),
    "lsup_stub_stuck_low.sp":  (0, 0.00, 0.00),
    "lsup_stub_stuck_high.sp": (0, 1.00, 1.00),
}

# 5 V lies outside the supply range, so a level fixed at 3.3 V would fail there
SUPPLIES = [(1.2, 3.3), (1.08, 3.6), (1.2, 5.0)]


CONVERTERS = ("lsup_x1", "lsup_dcvs_x1")


@pytest.mark.parametrize("vdd, vddh", SUPPLIES)
@pytest.mark.parametrize("stand_in", STAND_INS)
def test_lsup_decides_at_its_limits(tmp_path, stand_in, vdd, vddh):
    converts, high, low = STAND_INS[stand_in]
    log = ngspice(bench_deck(LSUP, vdd, vddh, both(CASES / stand_in, tmp_path)), tmp_path)

    # the stand-in puts X where it is meant to, within 0.1 % of the rail, for each converter
    for name in CONVERTERS:
        assert figure(log, f"{name}_x_high") / vddh == pytest.approx(high, abs=1e-3)
        assert figure(log, f"{name}_x_low") / vddh == pytest.approx(low, abs=1e-3)
        assert verdict(log, f"{name}_converts") == converts


@pytest.mark.parametrize("first, second", [("lsup_stub_rise91.sp", "lsup_stub_rise89.sp"),
                                           ("lsup_stub_rise89.sp", "lsup_stub_rise91.sp")])
def test_lsup_judges_each_converter_on_its_own(tmp_path, first, second):
    log = ngspice(bench_deck(LSUP, 1.2, 3.3, [CASES / first, twin(CASES / second, tmp_path)]), tmp_path)
    assert verdict(log, "lsup_x1_converts") == STAND_INS[first][0]
    assert verdict(log, "lsup_dcvs_x1_converts") == STAND_INS[second][0]


def test_lsup_times_of_a_ramp(tmp_path):
    # X ramps over 20 ns / 0.91, so it is within 10 % of either rail 0.9 of that after the edge
    log = ngspice(bench_deck(LSUP, 1.2, 3.3, both(CASES / "lsup_stub_rise91.sp", tmp_path)), tmp_path)
    for name in CONVERTERS:
        assert figure(log, f"{name}_rise_ns") == pytest.approx(0.9 * 20 / 0.91, abs=0.03)
        assert figure(log, f"{name}_fall_ns") == pytest.approx(0.9 * 20 / 0.91, abs=0.03)


@pytest.mark.parametrize("stand_in, never", [("lsup_stub_stuck_low.sp", "rise_ns"),
                                             ("lsup_stub_stuck_high.sp", "fall_ns")])
def test_lsup_stuck_output_is_a_valid_zero(tmp_path, stand_in, never):
    log = ngspice(bench_deck(LSUP, 1.2, 3.3, both(CASES / stand_in, tmp_path)), tmp_path)
    for name in CONVERTERS:
        assert verdict(log, f"{name}_converts") == 0
        assert printed(log, f"{name}_{never}") == "failed"

# ------------------------------------------------------------------------------
# powerup.sp on stand-ins
# ------------------------------------------------------------------------------

# The deck takes the worst over its converters, so each run holds a stand-in
# for avr_lsup_x1 and one for the DCVS converter, each worse in turn.

# stand-in of avr_lsup_x1, of the DCVS converter, VDDH, x_share, iddh_na
POWERUP_CASES = [
    ("powerup_stub_leaky.sp", "powerup_stub_leaky.sp", 3.3, 0.0437, 52.5),
    ("powerup_stub_high.sp",  "powerup_stub_leaky.sp", 3.3, 1.0,    330.0),
    ("powerup_stub_leaky.sp", "powerup_stub_high.sp",  3.3, 1.0,    330.0),
    ("powerup_stub_high.sp",  "powerup_stub_high.sp",  3.0, 1.0,    300.0),
]


@pytest.mark.parametrize("first, second, vddh, share, current", POWERUP_CASES)
def test_powerup_figures(tmp_path, first, second, vddh, share, current):
    log = ngspice(bench_deck(POWERUP, 1.2, vddh, [CASES / first, twin(CASES / second, tmp_path)]), tmp_path)
    assert figure(log, "x_share") == pytest.approx(share, rel=1e-6)
    assert figure(log, "iddh_na") == pytest.approx(current, rel=1e-6)

# ------------------------------------------------------------------------------
# Second simulation at typ
# ------------------------------------------------------------------------------

def for_ngspice(cdl):
    """The kit's MOS devices are subcircuits, so each M card becomes an X card."""
    return re.sub(r"(?im)^(m\S*)", r"X\1", cdl)


def extracted_netlist(cell=PSLC, folder=EXTRACTED):
    """The text of the netlist that signoff extract writes for a cell, which every reported figure comes from.

    A missing netlist fails, and the schematic never stands in for it.
    """
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SpiceError(f"the extracted netlist {path} does not exist; make extract writes it")
    return path.read_text()


def test_missing_extracted_netlist_fails_without_the_schematic(tmp_path):
    schematic = tmp_path / f"{PSLC}.cdl"
    schematic.write_text(f".SUBCKT {PSLC} A X VDD VDDH VSS\nMN1 Q A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n")
    with pytest.raises(SpiceError, match=rf"{re.escape(str(tmp_path / PSLC))}\.spice does not exist; make extract"):
        extracted_netlist(PSLC, tmp_path)

    extracted = tmp_path / f"{PSLC}.spice"
    extracted.write_text(f".subckt {PSLC} A X VDD VDDH VSS\nX0 Q A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    assert extracted_netlist(PSLC, tmp_path) == extracted.read_text()
    with pytest.raises(SpiceError, match=rf"{DCVS}\.spice does not exist"):
        extracted_netlist(DCVS, tmp_path)


def test_second_simulation_agrees(tmp_path):
    text = extracted_netlist()
    vdd, vddh = 1.2, 3.3

    # lsup.sp as signoff runs it at tt, 1.2 V, 3.3 V, 25 C
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "cells.spice").write_text(text + extracted_netlist(DCVS))
    log = ngspice(bench_deck(LSUP, vdd, vddh, bench / "cells.spice", tt_header(25)), bench, signoff_init())
    printed_rise, printed_fall = figure(log, "lsup_x1_rise_ns"), figure(log, "lsup_x1_fall_ns")

    # hand-written deck, own stimulus, waveform read back
    check = tmp_path / "check"
    check.mkdir()
    (check / "avr_lsup_x1.spice").write_text(text)
    ngspice(CHECK.read_text(), check)
    rise, fall = edge_times(*waveform(check / "lsup_check.txt"), vdd, vddh)

    print(f"extracted netlist: lsup.sp rise {printed_rise:.3f} ns fall {printed_fall:.3f} ns, "
          f"second simulation rise {rise:.3f} ns fall {fall:.3f} ns")
    assert agrees(printed_rise, rise), (printed_rise, rise)
    assert agrees(printed_fall, fall), (printed_fall, fall)
