# ==============================================================================
# test_lsup_study.py  Parser, limits and one delay of the lsup study
# ==============================================================================

import importlib.util
import os
import pathlib
import re
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "lsup_study_standin.sp"
CHECK   = CASES / "lsup_study_check.sp"

spec = importlib.util.spec_from_file_location("lsup_study", ROOT / "benches" / "lsup_study.py")
L = importlib.util.module_from_spec(spec)
spec.loader.exec_module(L)

GOOD = """
Circuit: * lsup_sizing at ss
point w_um = 1.5 x_rise = 3.6 x_fall = 2.1E-10 x_again = 3.6 tphl_ns = 1.21 tplh_ns = 1.34
point w_um = 0.4 x_rise = 0.002 x_fall = 3.3E-10 x_again = 0.002 tphl_ns = -1 tplh_ns = -1
end of run
"""

# ------------------------------------------------------------------------------
# Log parser
# ------------------------------------------------------------------------------

def test_points_reads_every_point():
    found = L.points(GOOD, L.SIZING_KEYS)
    assert [values["w_um"] for values in found] == [1.5, 0.4]
    assert found[0]["x_fall"] == pytest.approx(2.1e-10)


@pytest.mark.parametrize("text", ["", GOOD.replace("end of run", ""), GOOD.replace("point", "pt")])
def test_missing_output_fails(text):
    with pytest.raises(L.StudyError):
        L.points(text, L.SIZING_KEYS)


@pytest.mark.parametrize("old, new", [("x_rise = 3.6 ", "x_rise = 3.6e "), ("x_rise = 3.6 ", "x_rise =  "),
                                      ("x_rise = 3.6 ", "x_rise = nan "), ("x_rise = 3.6 ", "x_rise = 3.6 volts "),
                                      ("tplh_ns = 1.34", "tplh_ns = 1.3E-")])
def test_garbled_value_fails(old, new):
    with pytest.raises(L.StudyError):
        L.points(GOOD.replace(old, new, 1), L.SIZING_KEYS)


def test_missing_key_fails():
    text = GOOD.replace(" tplh_ns = 1.34", "").replace(" tplh_ns = -1", "")
    with pytest.raises(L.StudyError, match="tplh_ns"):
        L.points(text, L.SIZING_KEYS)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 5e-3",
                                  "Error: measure  x_rise  find(AT) : out of interval",
                                  " meas tran x_fall find v(x) at=47.05n failed!",
                                  "Error on line 12 : unknown subckt: xdut a x vdd vddh vss avr_lsup_x1",
                                  "Error: no such vector v(x)"])
def test_error_line_fails(line):
    with pytest.raises(L.StudyError):
        L.points(GOOD + line + "\n", L.SIZING_KEYS)


def test_failed_delay_measure_passes():
    text = GOOD + " meas tran tplh trig v(a) val=0.54 rise=2 targ v(x) val=1.8 rise=1 td=52n failed!\n"
    assert len(L.points(text, L.SIZING_KEYS)) == 2


# ------------------------------------------------------------------------------
# Least and greatest
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ascending", [True, False])
def test_smallest_converting_width(ascending):
    results = {0.35: False, 0.40: False, 0.45: True, 0.50: True, 1.50: True}
    order = sorted(results, reverse=not ascending)
    found = L.smallest({width: results[width] for width in order})
    assert (found.width, found.bottom, found.stray) == (0.45, False, ())


@pytest.mark.parametrize("ascending", [True, False])
def test_smallest_reports_stray_and_bottom(ascending):
    stray = {0.30: True, 0.35: False, 0.40: True, 1.50: True}
    bottom = {0.30: True, 0.35: True, 1.50: True}
    none = {0.30: True, 1.50: False}
    cases = ((stray, (0.40, False, (0.30,))), (bottom, (0.30, True, ())), (none, (None, False, (0.30,))))
    for results, expected in cases:
        order = sorted(results, reverse=not ascending)
        found = L.smallest({width: results[width] for width in order})
        assert (found.width, found.bottom, found.stray) == expected


@pytest.mark.parametrize("ascending", [True, False])
def test_least_margin(ascending):
    rows = [{"name": "ss", "margin": 3.57}, {"name": "sf", "margin": 3.66}]
    assert L.least(rows if ascending else rows[::-1], "margin")["name"] == "ss"
    rows.append({"name": "none", "margin": None})
    assert L.least(rows if ascending else rows[::-1], "margin")["name"] == "none"


def test_margin_is_chosen_over_smallest():
    assert L.margin(L.Smallest(0.42, False, ())) == pytest.approx(1.50 / 0.42)
    assert L.margin(L.Smallest(None, False, ())) is None


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_calls_the_kit_models():
    text = L.netlist((ROOT / "cells" / "avr_lsup_x1.cdl").read_text())
    devices = [line for line in text.splitlines() if line and line[0] in "MX"]
    assert len(devices) == 15 and all(line.startswith("XM") for line in devices)
    assert "XMN1 Q INB VSS VSS sg13_hv_nmos w={wn*1e-6} l=0.45u ng=1 m=1" in devices
    assert "XMNO X QB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1" in devices


def test_netlist_swaps_the_series_pairs():
    text = L.netlist((ROOT / "cells" / "avr_lsup_x1.cdl").read_text(), "swapped", clear=False)
    assert "XMP1 N1 INB VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1" in text
    assert "XMP3 Q QB N1 VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1" in text
    assert "XMP2 N2 A VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1" in text
    assert "XMP4 QB Q N2 VDDH sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1" in text
    assert "XMNC Q VSS VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1" in text


@pytest.mark.parametrize("old, new", [("MNC Q CLR", "QNC Q CLR"), ("MN1 Q INB VSS VSS", "MN1 Q INB VSS"),
                                      ("MP4 N2 Q VDDH", "MP5 N2 Q VDDH")])
def test_netlist_refuses_an_odd_schematic(old, new):
    cdl = (ROOT / "cells" / "avr_lsup_x1.cdl").read_text()
    with pytest.raises(L.StudyError):
        L.netlist(cdl.replace(old, new))


# ------------------------------------------------------------------------------
# Conversion limits, on an ideal stand-in through ngspice
# ------------------------------------------------------------------------------

# case: stand-in parameters and whether X converts
LIMITS = {
    "rise91":  ({"hi": 0.91, "lo": 0.00, "td": "1n"},    True),
    "rise89":  ({"hi": 0.89, "lo": 0.00, "td": "1n"},    False),
    "fall09":  ({"hi": 1.00, "lo": 0.09, "td": "1n"},    True),
    "fall11":  ({"hi": 1.00, "lo": 0.11, "td": "1n"},    False),
    "late199": ({"hi": 1.00, "lo": 0.00, "td": "19.9n"}, True),
    "late201": ({"hi": 1.00, "lo": 0.00, "td": "20.1n"}, False),
}


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    point = L.Point("tt", 25, 3.3)
    cell = STANDIN.read_text()
    jobs = {case: (folder / case, L.deck(L.SIZING, point, [L.CHOSEN_WIDTH], params), cell)
            for case, (params, _) in LIMITS.items()}
    return {case: L.points(text, L.SIZING_KEYS) for case, text in L.run_all(jobs).items()}


@pytest.mark.parametrize("case", LIMITS)
def test_limit(standin, case):
    [values] = standin[case]
    assert L.converts(values, 3.3) == LIMITS[case][1]


def test_standin_delay(standin):
    [values] = standin["late199"]
    assert values["tphl_ns"] == pytest.approx(19.9, abs=0.05)
    assert values["tplh_ns"] == pytest.approx(19.9, abs=0.05)


# ------------------------------------------------------------------------------
# One delay against a hand-written deck
# ------------------------------------------------------------------------------

def test_delay_matches_hand_deck(tmp_path):
    point = L.Point("ss", 125, 3.0)
    cell = lambda p: L.netlist((ROOT / "cells" / "avr_lsup_x1.cdl").read_text(), p.order, p.clear)
    row = L.sweep([point], cell, tmp_path / "driver", widths=[L.CHOSEN_WIDTH])[point]

    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", str(CHECK)], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    hand = {name: float(value) for name, value in re.findall(r"(?m)^(tp\w+_ns) = (\S+)$", done.stdout)}
    assert set(hand) == {"tphl_ns", "tplh_ns"}, done.stdout[-2000:]

    assert row["tphl"] == pytest.approx(hand["tphl_ns"], rel=0.1)
    assert row["tplh"] == pytest.approx(hand["tplh_ns"], rel=0.1)
