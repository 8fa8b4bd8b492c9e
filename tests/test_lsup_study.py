# ==============================================================================
# test_lsup_study.py  Parser, limits, choice and timings of the lsup study
# ==============================================================================

import importlib.util
import pathlib
import re

import pytest

from avrel import ngspice

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "lsup_study_standin.sp"
CHECK   = CASES / "lsup_study_check.sp"
LOSS    = CASES / "lsup_study_loss_check.sp"
SCHEMA  = ROOT / "cells" / "avr_lsup_x1.cdl"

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
    assert len(devices) == 16 and all(line.startswith("XM") for line in devices)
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
    return {case: L.points(text, L.SIZING_KEYS) for case, text in L.run_all(jobs, 3).items()}


@pytest.mark.parametrize("case", LIMITS)
@pytest.mark.xdist_group("lsup_study_standin")
def test_limit(standin, case):
    [values] = standin[case]
    assert L.converts(values, 3.3) == LIMITS[case][1]


@pytest.mark.xdist_group("lsup_study_standin")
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

    log = ngspice.run(tmp_path / "hand", CHECK.read_text(), CHECK.stem)
    hand = {name: float(value) for name, value in re.findall(r"(?m)^(tp\w+_ns) = (\S+)$", log)}
    assert set(hand) == {"tphl_ns", "tplh_ns"}, log[-2000:]

    assert row["tphl"] == pytest.approx(hand["tphl_ns"], rel=0.1)
    assert row["tplh"] == pytest.approx(hand["tplh_ns"], rel=0.1)


# ------------------------------------------------------------------------------
# Loss of VDD: parser
# ------------------------------------------------------------------------------

LOSS_GOOD = """
Circuit: * lsup_study_loss at ss
point x_before = 3 x_a0 = 2.56E-12 x_a1 = 3 na_a0 = 1.07E-05 na_a1 = 2.30E-05
Error: measure  t_x  when(WHEN) : out of interval
point cleared = 1 clear_ns = 454.961 slow = 0 x_end = -3.03E-07
end of run
"""


def loss_values(text=LOSS_GOOD, point=L.Point("ss", -40, 3.0)):
    values = {}
    for line in L.points(text, L.LOSS_KEYS):
        values.update(line)
    return L.figures(point, values)


def test_loss_reads_every_figure():
    values = loss_values()
    assert values["clear_ns"] == pytest.approx(454.961)
    assert values["static_na"] == pytest.approx(2.30e-5)
    assert values["holds"]


@pytest.mark.parametrize("old, new", [(" clear_ns = 454.961", ""), (" na_a1 = 2.30E-05", ""),
                                      ("clear_ns = 454.961", "clear_ns = 454.9x"), ("slow = 0", "slow = "),
                                      ("end of run", ""), ("point cleared", "pt cleared")])
def test_loss_missing_or_garbled_fails(old, new):
    with pytest.raises(L.StudyError):
        loss_values(LOSS_GOOD.replace(old, new))


@pytest.mark.parametrize("old, new", [("cleared = 1", "cleared = 2"), ("slow = 0", "slow = 0.5")])
def test_loss_odd_flag_fails(old, new):
    with pytest.raises(L.StudyError):
        loss_values(LOSS_GOOD.replace(old, new))


def test_loss_never_cleared_has_no_time():
    values = loss_values(LOSS_GOOD.replace("cleared = 1", "cleared = 0"))
    assert values["clear_ns"] is None
    assert not L.clear_meets(values["clear_ns"])


# X before the loss and with A = 1 within 10 % of VDDH (2.7 V at 3.0 V), and
# with A = 0 below 0.3 V
@pytest.mark.parametrize("old, new, holds", [("x_before = 3", "x_before = 2.71", True),
                                             ("x_before = 3", "x_before = 2.69", False),
                                             ("x_a1 = 3", "x_a1 = 2.71", True),
                                             ("x_a1 = 3", "x_a1 = 2.69", False),
                                             ("x_a0 = 2.56E-12", "x_a0 = 0.29", True),
                                             ("x_a0 = 2.56E-12", "x_a0 = 0.31", False)])
def test_loss_holds_its_state(old, new, holds):
    assert loss_values(LOSS_GOOD.replace(old, new))["holds"] == holds


# ------------------------------------------------------------------------------
# Loss of VDD: gates, worst points and choice
# ------------------------------------------------------------------------------

def test_gate_limits():
    assert L.clear_meets(10000) and L.clear_meets(-250.0)
    assert not L.clear_meets(10001) and not L.clear_meets(None)
    assert L.static_meets(100.0) and not L.static_meets(100.1)


def row(name, clear_ns, static_na, holds=True):
    return {"point": name, "clear_ns": clear_ns, "static_na": static_na, "holds": holds}


@pytest.mark.parametrize("ascending", [True, False])
def test_slowest_and_hungriest(ascending):
    rows = [row("a", -200.0, 114.3), row("b", 455.0, 0.04)]
    rows = rows if ascending else rows[::-1]
    assert L.slowest(rows)["point"] == "b"
    assert L.hungriest(rows)["point"] == "a"
    rows.append(row("never", None, 0.0))
    assert L.slowest(rows if ascending else rows[::-1])["point"] == "never"


def test_slowest_of_nothing_fails():
    with pytest.raises(L.StudyError):
        L.slowest([])
    with pytest.raises(L.StudyError):
        L.hungriest([])


TYPICAL = L.Point("tt", 25, 3.3)
COLD    = L.Point("ss", -40, 3.0)


def way_rows(clear_ns, typical_na, holds=True):
    return {TYPICAL: {"clear_ns": -100.0, "static_na": typical_na, "holds": True},
            COLD:    {"clear_ns": clear_ns, "static_na": 0.01, "holds": holds}}


@pytest.mark.parametrize("clear_ns, typical_na, holds, meets", [(9999.0, 99.9, True, True),
                                                                (10001.0, 99.9, True, False),
                                                                (9999.0, 100.1, True, False),
                                                                (None, 0.01, True, False),
                                                                (9999.0, 99.9, False, False)])
def test_verdict(clear_ns, typical_na, holds, meets):
    found = L.verdict(way_rows(clear_ns, typical_na, holds), TYPICAL)
    assert found["meets"] == meets
    assert found["typical_na"] == typical_na


def test_verdict_needs_the_typical_point():
    with pytest.raises(L.StudyError):
        L.verdict({COLD: way_rows(1.0, 1.0)[COLD]}, TYPICAL)


def verdicts(**ways):
    return {name: L.verdict(way_rows(*figures), TYPICAL) for name, figures in ways.items()}


@pytest.mark.parametrize("ascending", [True, False])
def test_choice(ascending):
    def choose(**ways):
        names = list(ways) if ascending else list(ways)[::-1]
        return L.choose(verdicts(**{name: ways[name] for name in names}))

    # the detector stays where the other way draws more, or is slower
    assert choose(detector=(455.0, 0.04), bias_on=(-199.0, 90.8)) == "detector"
    assert choose(detector=(455.0, 0.04), bias_on=(456.0, 0.03)) == "detector"

    # a way that meets both gates with less current and no longer clear time wins
    assert choose(detector=(455.0, 0.04), bias_on=(455.0, 0.03)) == "bias_on"

    # a way that needs a block outside the cell is not chosen on figures
    assert choose(detector=(455.0, 0.04), clrh=(6.0, 0.01)) == "detector"

    # where the detector fails, the way that meets both gates with least current
    assert choose(detector=(10001.0, 0.04), bias_off=(9999.0, 0.1), bias_on=(9999.0, 90.8)) == "bias_off"
    assert choose(detector=(10001.0, 0.04), bias_on=(None, 0.01)) is None


def test_featured_picks_the_worst_points():
    found = {TYPICAL: {"clear_ns": -100.0, "static_na": 0.04}}
    for temp, vddh, clear_ns, static_na in ((-40, 3.0, 455.0, 0.01), (-40, 3.6, -30.0, 0.02),
                                            (125, 3.0, -25.0, 0.14), (125, 3.6, -215.0, 2.75)):
        found[L.Point("ss", temp, vddh)] = {"clear_ns": clear_ns, "static_na": static_na}
    for order in (list(found), list(found)[::-1]):
        picked = L.featured({point: found[point] for point in order}, ("tt", 25, 3.3))
        assert picked == [TYPICAL, L.Point("ss", -40, 3.0), L.Point("ss", 125, 3.6)]


# ------------------------------------------------------------------------------
# Loss of VDD: netlists of the ways
# ------------------------------------------------------------------------------

def devices(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


def test_bias_way_drops_the_detector():
    text = L.netlist(SCHEMA.read_text(), way="bias_on")
    names = [line.split()[0] for line in devices(text)]
    assert not set(names) & {"XMD1", "XMD2", "XMPD", "XMND", "XMNC", "XMCR"}
    assert "XMPB QB VSS VDDH VDDH sg13_hv_pmos w=0.15u l=200u ng=1 m=1" in devices(text)
    assert len(names) == 11 and text.splitlines()[-1].upper() == ".ENDS"


def test_clrh_way_wires_the_port():
    text = L.netlist(SCHEMA.read_text(), way="clrh", port=True)
    assert ".SUBCKT avr_lsup_x1 A X VDD VDDH VSS CLRH" in text.splitlines()
    assert "XMNC Q CLRH VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1" in devices(text)
    assert not {line.split()[0] for line in devices(text)} & {"XMD1", "XMD2", "XMPD", "XMND", "XMCR"}


def test_detector_with_port_is_the_schematic():
    plain = L.netlist(SCHEMA.read_text())
    wider = L.netlist(SCHEMA.read_text(), port=True)
    assert devices(plain) == devices(wider) and len(devices(wider)) == 16
    assert ".SUBCKT avr_lsup_x1 A X VDD VDDH VSS CLRH" in wider.splitlines()


@pytest.mark.parametrize("way, port", [("clrh", False), ("bypass", True)])
def test_odd_way_fails(way, port):
    with pytest.raises(L.StudyError):
        L.netlist(SCHEMA.read_text(), way=way, port=port)


def test_bias_way_needs_the_detector_devices():
    with pytest.raises(L.StudyError):
        L.netlist(SCHEMA.read_text().replace("MND CLR A", "QND CLR A"), way="bias_off")


# ------------------------------------------------------------------------------
# One clear time against a hand-written deck
# ------------------------------------------------------------------------------

def test_clear_time_matches_hand_deck(tmp_path):
    # With MCR the schematic clears before VDD reaches 0.3 V, so the check
    # runs the detector without it, where the clear takes microseconds.
    point = L.Point("ss", -40, 3.0)
    cell = lambda p: re.sub(r"(?m)^XMCR .*\n", "", L.netlist(SCHEMA.read_text(), way=p.way, port=True))
    driver = L.loss([point], cell, tmp_path / "driver")[point]

    log = ngspice.run(tmp_path / "hand", LOSS.read_text(), LOSS.stem)
    hand = re.findall(r"(?m)^clear_ns = (\S+)$", log)
    assert len(hand) == 1, log[-2000:]

    assert driver["holds"] and not driver["slow"]
    assert float(hand[0]) > 100
    assert driver["clear_ns"] == pytest.approx(float(hand[0]), rel=0.1)
