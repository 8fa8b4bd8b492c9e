# ==============================================================================
# test_lsup_compare.py  Driver, decisions and checks of the converter study
# ==============================================================================

import importlib.util
import re

import numpy as np
import pytest

from avrel import ngspice
from avrel.characterise import spice
from test_lsup_benches import CASES, ROOT, agrees, columns, crossing, extracted_netlist

spec = importlib.util.spec_from_file_location("lsup_compare", ROOT / "benches" / "lsup_compare.py")
C = importlib.util.module_from_spec(spec)
spec.loader.exec_module(C)
S = C.study

STANDIN = CASES / "lsup_compare_standin.sp"
CHECK   = CASES / "lsup_compare_check.sp"
SETTLED = CASES / "lsup_compare_hold.sp"
CHARGE  = CASES / "lsup_compare_charge.sp"

PSLC    = "avr_lsup_x1"
TYPICAL = C.Condition(PSLC, "tt", 25, 3.3)

# inner nodes of the PSLC in the order of lsup_compare_charge.sp
INNER = ("Q", "QB", "N1", "N2", "INB", "VMID", "VLIM", "CLR")

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

EXTRACTED = """* avr_lsup_x1, extracted by Magic
.subckt avr_lsup_x1 A X VDD VDDH VSS
X0 VDDH VDDH vmid VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 n2 q VDDH VDDH sg13_hv_pmos ad=37.5f pd=0.55u as=57f ps=0.68u w=0.3u l=1u pre_layout=0
X13 vmid vmid vlim VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X10 VSS inb q VSS sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u
+ w=1.5u l=0.45u pre_layout=0
Cw28 VDDH vmid 2.1353e-16
.ends avr_lsup_x1
"""


def test_netlist_moves_the_top_diode_to_its_port():
    text, ports = C.netlist(EXTRACTED, PSLC)
    lines = text.splitlines()
    assert ports == ["A", "X", "VDD", "VDDH", "VSS", "VDDHD"]
    assert ".subckt avr_lsup_x1 A X VDD VDDH VSS VDDHD" in lines
    assert lines[2].startswith("X0 VDDHD VDDHD vmid VSS sg13_hv_nmos")
    assert lines[3].startswith("X4 n2 q VDDH VDDH sg13_hv_pmos")
    assert "X10 VSS inb q VSS sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0" in lines
    assert "Cw28 VDDH vmid 2.1353e-16" in lines


def test_netlist_takes_a_swapped_diode_and_a_longer_chain():
    swapped = EXTRACTED.replace("X0 VDDH VDDH vmid VSS", "X0 vmid VDDH VDDH VSS")
    assert "X0 vmid VDDHD VDDHD VSS" in C.netlist(swapped, PSLC)[0]
    longer = EXTRACTED.replace("X13 vmid vmid vlim", "X13 vmid vmid vmid2 VSS sg13_hv_nmos w=2u l=0.45u\n"
                                                     "X14 vmid2 vmid2 vlim")
    assert C.netlist(longer, PSLC)[0].count("VDDHD") == 3


def test_netlist_turns_schematic_devices_into_calls():
    text, _ = C.netlist((ROOT / "cells" / "avr_lsup_x1.cdl").read_text(), PSLC)
    assert "XMD1 VDDHD VDDHD VMID VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1" in text.splitlines()
    assert not re.search(r"(?m)^M", text)
    assert text.count("VDDHD") == 3


@pytest.mark.parametrize("old, new", [
    ("X0 VDDH VDDH vmid", "X0 vmid VDDH vmid"),
    ("X13 vmid vmid vlim VSS", "X13 VDDH VDDH vlim VSS"),
    ("X0 VDDH VDDH vmid VSS sg13_hv_nmos", "X0 VDDH VDDH VDDH VSS sg13_hv_nmos"),
    (".subckt avr_lsup_x1 A X VDD VDDH VSS", ".subckt avr_lsup_x1 A X VDD VDDH"),
    (".subckt avr_lsup_x1 A X VDD VDDH VSS", ".subckt avr_lsup_x2 A X VDD VDDH VSS"),
    ("X4 n2 q VDDH", "X4 VDDHD q VDDH"),
])
def test_netlist_refuses_an_odd_cell(old, new):
    with pytest.raises(C.StudyError):
        C.netlist(EXTRACTED.replace(old, new, 1), PSLC)


def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(C.StudyError, match=r"no netlist of avr_lsup_dcvs_x1: .* does not exist .*make extract"):
        C.netlist_path("avr_lsup_dcvs_x1", tmp_path)
    with pytest.raises(C.StudyError, match="does not exist"):
        C.netlist_path(PSLC, given=tmp_path / "none.spice")


def test_sweep_runs_to_the_top():
    vdds = C.vdd_sweep()
    # 0.60 V to 1.64 V in 20 mV steps, then the rated 1.65 V itself
    assert vdds[0] == 0.60 and vdds[-1] == C.VDD_TOP == 1.65 and len(vdds) == 54
    assert np.allclose(np.diff(vdds[:-1]), 0.02) and vdds[-2] == 1.64
    assert C.vdd_sweep(0.60, 0.65) == [0.60, 0.62, 0.64, 0.65]
    with pytest.raises(C.StudyError):
        C.vdd_sweep(0.70, 0.60)

# ------------------------------------------------------------------------------
# Log parser
# ------------------------------------------------------------------------------

EDGE = ("point vdd = {vdd} x_rise = 3.3 x_fall = 1E-07 x_again = 3.3 tphl_ns = 1.87 tplh_ns = 1.17 fall_ns = 0.85 "
        "rise_ns = 1.53 e_fall_h_pj = 0.29 e_fall_d_pj = 0.0154 e_rise_h_pj = 1.27 e_rise_d_pj = -0.0014 "
        "edge_points = 13026")
HOLD = ("point vdd = {vdd} x_a0 = -4.7E-07 x_a1 = 3.3 na_a0 = -0.176 na_a1 = 0.0175 det_na_a0 = 0.574 "
        "det_na_a1 = 0.0177 hold_points = 2104")
GOOD = "\n".join([EDGE.format(vdd=1.18), HOLD.format(vdd=1.18), EDGE.format(vdd=1.2), HOLD.format(vdd=1.2),
                  "end of run", ""])


def test_figures_merge_both_runs():
    found = C.figures(GOOD, [1.18, 1.20])
    assert sorted(found) == [1.18, 1.2]
    assert found[1.2]["tplh_ns"] == 1.17 and found[1.2]["na_a1"] == 0.0175


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("end of run", ""),
    GOOD.replace(HOLD.format(vdd=1.2) + "\n", ""),
    GOOD.replace(EDGE.format(vdd=1.18), EDGE.format(vdd=1.2)),
    GOOD + HOLD.format(vdd=1.2) + "\n",
    GOOD.replace("x_rise = 3.3 x_fall = 1E-07 x_again = 3.3 tphl_ns = 1.87", "x_rise = 3.3 x_fall = 1E-07 x_again "
                 "= 3.3 tphl_ns = 1.8.7", 1),
    GOOD.replace("na_a1 = 0.0175", "na_a1 = nan", 1),
    GOOD.replace("na_a1 = 0.0175", "na_a1 = ", 1),
    GOOD.replace(" det_na_a1 = 0.0177", "", 1),
    GOOD.replace(" det_na_a1 = 0.0177", "", 2),
    GOOD + "Error: measure  x_rise  find(AT) : out of interval\n",
    GOOD + "doAnalyses: TRAN:  Timestep too small; time = 5e-08\n",
    GOOD + "Error on line 12 : unknown subckt: xdut a x vdd vddh vss vddhd avr_lsup_x1\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(C.StudyError):
        C.figures(text, [1.18, 1.20])


def test_wrong_sweep_fails():
    with pytest.raises(C.StudyError, match="not the sweep"):
        C.figures(GOOD, [1.18, 1.20, 1.22])


def test_failed_delay_measures_pass():
    lines = [" meas tran tphl trig v(a) val=0.3 fall=1 targ v(x) val=1.65 fall=1 td=50n failed!",
             "Error: measure  t_rise  trig(TRIG) : out of interval"]
    found = C.figures(GOOD + "\n".join(lines) + "\n", [1.18, 1.20])
    assert len(found) == 2

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def values(**changes):
    base = dict(C.figures(GOOD, [1.18, 1.20])[1.2])
    base.update(changes)
    return base


# case: changes at VDDH 3.3 V and whether the point converts
DECISIONS = {
    "typical":   ({}, True),
    "rise_91":   ({"x_rise": 0.91 * 3.3, "x_again": 0.91 * 3.3}, True),
    "rise_89":   ({"x_rise": 0.89 * 3.3}, False),
    "again_89":  ({"x_again": 0.89 * 3.3}, False),
    "fall_09":   ({"x_fall": 0.09 * 3.3}, True),
    "fall_11":   ({"x_fall": 0.11 * 3.3}, False),
    "a0_9.9nA":  ({"na_a0": 9.9}, True),
    "a0_10.1nA": ({"na_a0": 10.1}, False),
    "a1_9.9nA":  ({"na_a1": 9.9}, True),
    "a1_10.1nA": ({"na_a1": 10.1}, False),
    "hold_a1":   ({"x_a1": 0.89 * 3.3}, False),
    "hold_a0":   ({"x_a0": 0.11 * 3.3}, False),
    "detector":  ({"det_na_a0": 500.0, "det_na_a1": 500.0}, True),
}


@pytest.mark.parametrize("case", DECISIONS)
def test_decision_at_its_limits(case):
    changes, converts = DECISIONS[case]
    assert C.judged(values(**changes), 3.3)["converts"] == converts


def test_decision_names_its_reasons():
    found = C.judged(values(x_rise=0.0, na_a1=1550.0, x_a1=0.0), 3.3)
    assert found["reasons"] == ("edge", "hold", "1.55e+03 nA")
    assert found["settled_na"] == 1550.0
    assert C.judged(values(tplh_ns=-1.0), 3.3)["tplh_ns"] is None


@pytest.mark.parametrize("ascending", [True, False])
def test_lowest_of_one_sweep_in_either_order(ascending):
    results = {0.60: False, 0.62: False, 0.64: True, 0.66: True, 0.68: True}
    order = sorted(results, reverse=not ascending)
    found = C.lowest({vdd: results[vdd] for vdd in order})
    assert (found.vdd, found.gaps, found.every) == (0.64, (), False)
    assert C.lowest_text(found) == "0.64 V"


@pytest.mark.parametrize("ascending", [True, False])
def test_lowest_of_two_sweeps(ascending):
    one = {0.60: False, 0.62: True, 0.64: True, 0.66: True}
    two = {0.60: False, 0.62: False, 0.64: False, 0.66: True}
    for results, expected in ((one, 0.62), (two, 0.66)):
        order = sorted(results, reverse=not ascending)
        assert C.lowest({vdd: results[vdd] for vdd in order}).vdd == expected


@pytest.mark.parametrize("ascending", [True, False])
def test_lowest_with_gaps_every_and_none(ascending):
    cases = (({0.60: True, 0.62: False, 0.64: True, 0.66: False}, "0.60 V, fails at 0.62, 0.66 V"),
             ({0.60: True, 0.62: True}, "converts at every VDD of the sweep"),
             ({0.60: False, 0.62: False}, "does not convert at any VDD"))
    for results, text in cases:
        order = sorted(results, reverse=not ascending)
        assert C.lowest_text(C.lowest({vdd: results[vdd] for vdd in order})) == text
    with pytest.raises(C.StudyError):
        C.lowest({})

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def small_results():
    """PSLC converting at both VDD values and DCVS at neither, at tt, 25 C, VDDH 3.6 V."""
    good = C.judged(values(), 3.6)
    bad = C.judged(values(x_rise=0.0, tplh_ns=-1.0), 3.6)
    return {C.Condition(PSLC, "tt", 25, 3.6): {1.06: good, 1.08: good},
            C.Condition("avr_lsup_dcvs_x1", "tt", 25, 3.6): {1.06: bad, 1.08: bad}}


def test_report_and_plots(tmp_path):
    results = small_results()
    run = {"command": "python3 benches/lsup_compare.py", "commit": "abc1234-dirty", "date": "2026-12-20",
           "minutes": 1.0, "workers": 2, "runs": 2, "points": 13026, "seconds": (50.0, 60.0), "folder": tmp_path}
    netlists = {cell: ROOT / "cells" / "avr_lsup_x1.cdl" for cell in C.CONVERTERS}
    text = C.report(results, run, ["tt"], [25], [3.6], [1.06, 1.08], netlists)
    assert "converts at every VDD of the sweep" in text and "does not convert at any VDD" in text
    assert "abc1234-dirty" in text and "``python3 benches/lsup_compare.py``" in text
    assert text.index("1. Comparison with the paper") < text.index("2. Lowest converting VDD") \
        < text.index("3. Delay and energy") < text.index("4. Detector current")
    for kind in ("delay", "energy"):
        C.plot(results, "tt", 25, [3.6], tmp_path / f"{kind}.png", kind)
        assert (tmp_path / f"{kind}.png").read_bytes()[:4] == b"\x89PNG"
    lines = C.table_text(results).splitlines()
    assert len(lines) == 5 and lines[0].split()[:7] == ["cell", "process", "temp", "vddh", "vdd", "converts",
                                                         "fails_by"]
    assert lines[3].split()[5:7] == ["0", "edge"]


# ------------------------------------------------------------------------------
# Decisions through ngspice, on a behavioural stand-in
# ------------------------------------------------------------------------------

BASE = {"hi": 1.0, "lo": 0.0, "td": "1n", "leak0": 0.0, "leak1": 0.0, "rdet": "100k"}

# case: stand-in parameters and whether X converts, at VDD 1.2 V and VDDH 3.3 V
LIMITS = {
    "rise91":  ({"hi": 0.91}, True),
    "rise89":  ({"hi": 0.89}, False),
    "fall09":  ({"lo": 0.09}, True),
    "fall11":  ({"lo": 0.11}, False),
    "late199": ({"td": "19.9n"}, True),
    "late201": ({"td": "20.1n"}, False),
    "a0_99":   ({"leak0": "9.9n"}, True),
    "a0_101":  ({"leak0": "10.1n"}, False),
    "a1_99":   ({"leak1": "9.9n"}, True),
    "a1_101":  ({"leak1": "10.1n"}, False),
}


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    text, ports = C.netlist(STANDIN.read_text(), PSLC)
    jobs = {case: (folder / case, C.deck(TYPICAL, ports, [1.2], BASE | params), text)
            for case, (params, _) in LIMITS.items()}
    return {case: C.judged(C.figures(log, [1.2])[1.2], 3.3) for case, log in S.run_all(jobs, 3).items()}


@pytest.mark.parametrize("case", LIMITS)
@pytest.mark.xdist_group("lsup_compare_standin")
def test_standin_limit(standin, case):
    assert standin[case]["converts"] == LIMITS[case][1], standin[case]["reasons"]


@pytest.mark.xdist_group("lsup_compare_standin")
def test_standin_detector_counts_in_its_own_column(standin):
    found = standin["rise91"]
    assert found["det_na_a0"] > 1000 and found["det_na_a1"] > 1000
    assert abs(found["na_a0"]) < 0.01 and abs(found["na_a1"]) < 0.01
    assert standin["a1_101"]["na_a1"] == pytest.approx(10.1, abs=0.01)
    assert standin["a0_99"]["na_a0"] == pytest.approx(9.9, abs=0.01)


@pytest.mark.xdist_group("lsup_compare_standin")
def test_standin_delay(standin):
    found = standin["late199"]
    assert found["tplh_ns"] == pytest.approx(19.9, abs=0.05)
    assert found["tphl_ns"] == pytest.approx(19.9, abs=0.05)


@pytest.mark.parametrize("case, message", [("garbled", "x_rise = 3.3.3 is not a number"),
                                           ("no cell", "ngspice exit code")])
def test_broken_run_fails(tmp_path, case, message):
    text, ports = C.netlist(STANDIN.read_text(), PSLC)
    bench = CASES / "lsup_compare_garbled.sp" if case == "garbled" else C.BENCH
    if case == "no cell":
        text = "* empty netlist\n"
    with pytest.raises(C.StudyError, match=f"{TYPICAL}: .*{message}"):
        C.sweep([TYPICAL], {PSLC: (text, ports)}, tmp_path, [1.2], 1, params=BASE, bench=bench)

# ------------------------------------------------------------------------------
# Checks against hand-written decks
# ------------------------------------------------------------------------------

# VDD window of the lowest-VDD check at tt, 25 C, VDDH 3.3 V, around the
# lowest converting VDD of the extracted PSLC
WINDOW = [0.74, 0.76, 0.78, 0.80, 0.82, 0.84]


def driver(folder, vdds, condition=TYPICAL):
    cell = C.netlist(extracted_netlist(PSLC), PSLC)
    found, _ = C.sweep([condition], {PSLC: cell}, folder, vdds)
    return found[condition]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return driver(tmp_path_factory.mktemp("typical"), [1.20])[1.2]


def front(vdd, vddh, temp=25):
    return [f"* hand check at VDD {vdd} V, VDDH {vddh} V", *spice.models("tt"), ".option seed=1", f".temp {temp}",
            f".param vdd={vdd}", f".param vddh={vddh}", ".control", f"set supply = {vdd}", ".endc"]


def hand(folder, deck, vdd, vddh, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    text = "\n".join(front(vdd, vddh)) + "\n" + deck.read_text().split("\n", 1)[1]
    return ngspice.run(folder, text, folder.name, init=spice.spiceinit().splitlines())


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    assert len(found) == 1, f"{name} is printed {len(found)} times"
    return float(found[0])


def check_run(folder, vdd, vddh, hold=True):
    """Waveform of the hand-written check deck, and the settled figures of its hold deck unless hold is False."""
    cell, _ = C.netlist(extracted_netlist(PSLC), PSLC)
    hand(folder / "edges", CHECK, vdd, vddh, {"cell.spice": cell})
    time, a, x = columns(folder / "edges" / "lsup_compare_check.txt", ["time", "v(ae)", "v(xe)"])
    if not hold:
        return time, a, x, None
    log = hand(folder / "hold", SETTLED, vdd, vddh, {"cell.spice": cell})
    settled = {name: printed(log, f"hand_{name}") for name in ("x_a0", "x_a1", "na_a0", "na_a1")}
    return time, a, x, settled


def hand_converts(time, a, x, settled, vdd, vddh):
    """X within 10 % of each rail 20 ns after each 50 % point of A, held states and at most 10 nA."""
    rise = crossing(time, a, vdd / 2, True, 0)
    fall = crossing(time, a, vdd / 2, False, rise)
    again = crossing(time, a, vdd / 2, True, fall)
    at = lambda t: np.interp(t, time, x)
    edges = at(rise + 20e-9) >= 0.9 * vddh and at(fall + 20e-9) <= 0.1 * vddh and at(again + 20e-9) >= 0.9 * vddh
    held = settled["x_a1"] >= 0.9 * vddh and settled["x_a0"] <= 0.1 * vddh
    return bool(edges and held and max(settled["na_a0"], settled["na_a1"]) <= 10)


@pytest.mark.xdist_group("lsup_compare_typical")
def test_edges_match_second_simulation(tmp_path, typical):
    time, a, x, _ = check_run(tmp_path, 1.2, 3.3, hold=False)
    rise = crossing(time, a, 0.6, True, 0)
    fall = crossing(time, a, 0.6, False, rise)
    again = crossing(time, a, 0.6, True, fall)
    tphl = crossing(time, x, 1.65, False, fall) - fall
    tplh = crossing(time, x, 1.65, True, again) - again
    fall_time = crossing(time, x, 0.33, False, fall) - crossing(time, x, 2.97, False, fall)
    rise_time = crossing(time, x, 2.97, True, again) - crossing(time, x, 0.33, True, again)
    hand_ns = {"tphl_ns": tphl, "tplh_ns": tplh, "fall_ns": fall_time, "rise_ns": rise_time}
    for name, seconds in hand_ns.items():
        print(f"extracted netlist: {name} driver {typical[name]:.3f} ns, second simulation {seconds * 1e9:.3f} ns")
        assert agrees(typical[name], seconds * 1e9), name


def test_lowest_vdd_matches_hand_deck(tmp_path):
    found = driver(tmp_path / "driver", WINDOW)
    low = C.lowest({vdd: values["converts"] for vdd, values in found.items()})
    assert low.vdd is not None and low.vdd > WINDOW[0] and not low.gaps, \
        f"the lowest converting VDD ({C.lowest_text(low)}) must lie inside the window {WINDOW}"

    below = round(low.vdd - C.VDD_STEP, 6)
    verdicts = {vdd: hand_converts(*check_run(tmp_path / f"hand_{vdd:g}", vdd, 3.3), vdd, 3.3)
                for vdd in (low.vdd, below)}
    print(f"extracted netlist: lowest converting VDD {low.vdd:.2f} V, hand deck converts {verdicts}")
    assert verdicts == {low.vdd: True, below: False}


def charge_run(folder, vdd, vddh):
    """Node voltages {state: {node: V}} and capacitance matrices {state: {row: {column: F}}} of the hand deck."""
    cell, ports = C.netlist(extracted_netlist(PSLC), PSLC)
    text = re.sub(rf"(?im)^(\.subckt\s+{PSLC}\s.*)$", lambda m: m[1] + " " + " ".join(INNER), cell, count=1)
    log = hand(folder, CHARGE, vdd, vddh, {"open.spice": text})
    assert "end of run" in log
    volts, matrix = {}, {}
    for line in log.splitlines():
        if not line.startswith(("volts ", "column ")):
            continue
        pairs = dict(re.findall(r"(\w+) = (\S+)", line))
        state = int(pairs.pop("state"))
        if line.startswith("volts "):
            volts[state] = {node: float(value) for node, value in pairs.items()}
        else:
            drive = pairs.pop("drive")
            for node, value in pairs.items():
                matrix.setdefault(state, {}).setdefault(node, {})[drive] = float(value)
    nodes = list(volts[0])
    assert len(nodes) == 14 and all(len(matrix[s][n]) == 14 for s in (0, 1) for n in nodes)
    return volts, matrix


def charge_from_vddh(volts, matrix, before, after):
    """Charge that VDDH gives when the cell goes from one state to the other with ideal switching: the charge
    into VDDH's own terminals plus that into every node of the 3.3 V part that rises."""
    nodes = list(volts[0])
    step = {n: volts[after][n] - volts[before][n] for n in nodes}
    mean = {n: {m: (matrix[0][n][m] + matrix[1][n][m]) / 2 for m in nodes} for n in nodes}
    into = {n: sum(mean[n][m] * step[m] for m in nodes) for n in nodes}
    rising = [n for n in ("x", "q", "qb", "n1", "n2") if step[n] > 0]
    return into["vddh"] + sum(into[n] for n in rising)


@pytest.fixture(scope="module")
def charge(tmp_path_factory):
    """VDDH energy of each edge at tt, 25 C, VDD 1.2 V and VDDH 3.3 V, from the capacitance matrix, in pJ."""
    vddh = 3.3
    volts, matrix = charge_run(tmp_path_factory.mktemp("charge"), 1.2, vddh)
    return {"rise": (C.LOAD * vddh * vddh + charge_from_vddh(volts, matrix, 0, 1) * vddh) * 1e12,
            "fall": charge_from_vddh(volts, matrix, 1, 0) * vddh * 1e12}


# A rising X draws C * VDDH^2 for the load and the inner charge times VDDH, a
# falling X the inner charge alone. The falling edge draws short-circuit
# charge besides, and misses by more than 30 %; it stands as the listed miss
# case:lsup_compare_energy_fall in signoff/pending, and strict makes a pass
# fail until that row is removed. Any error other than the missed tolerance,
# such as a missing netlist, fails.
FALL_MISS = pytest.mark.xfail(reason="listed miss case:lsup_compare_energy_fall, 0.305 pJ against 0.181 pJ on the "
                                      "extracted netlist, 69 % over where 30 % is allowed",
                              raises=AssertionError, strict=True)


@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=FALL_MISS)])
@pytest.mark.xdist_group("lsup_compare_typical")
def test_energy_per_edge_matches_charge(typical, charge, edge):
    driven = typical[f"e_{edge}_h_pj"]
    print(f"extracted netlist: VDDH energy of the {edge} of X {driven:.4f} pJ, from the capacitance matrix "
          f"{charge[edge]:.4f} pJ")
    assert driven == pytest.approx(charge[edge], rel=0.3)
