# ==============================================================================
# test_characterise.py  Characteriser measures, limits, runs and one table entry
# ==============================================================================

import pathlib
import re
import shutil

import numpy as np
import pytest

from avrel.characterise import __main__ as command
from avrel.characterise import cells, jobs, liberty, liberty_read, measure, spice
from test_lsup_benches import extracted_netlist, for_ngspice, ngspice

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = CASES / "char_inv_check.sp"
INV   = ROOT / "cells" / "avr_inv_x1.cdl"
C2    = ROOT / "cells" / "avr_c2_x1.cdl"

C2_CHECK   = CASES / "char_c2_check.sp"
C2_LEAKAGE = CASES / "char_c2_leakage_check.sp"

RAIL = 1.2
TYP  = spice.Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ramp(start, end, rising=True, t0=2e-9, t1=4e-9):
    """Waves of an output that moves linearly from start to end volts between t0 and t1."""
    time = np.linspace(0, 10e-9, 1001)
    volts = np.interp(time, [t0, t1], [start, end])
    return {"time": time, "v(y)": volts}


def inverter_job(tmp_path, netlist=None):
    if netlist is None:
        netlist = tmp_path / "avr_inv_x1.spice"
        netlist.write_text(for_ngspice(INV.read_text()))
    cell = cells.CELLS["avr_inv_x1"]
    arc = next(arc for arc in cells.arcs(cell) if arc.edge == 1)
    return jobs.arc_job(TYP, cell, arc, netlist, tmp_path / "work", jobs.SLEWS[:1], lambda load: 2e-9), arc


def write_waves(folder, trials, final=RAIL, columns=5, short=1.0):
    """trialN.txt of an inverter rise: A falls at each trial's edge, Y rises to final."""
    for at, trial in enumerate(trials):
        time = np.linspace(0, trial.end * short, 400)
        a = np.interp(time, [trial.edge - trial.ramp / 2, trial.edge + trial.ramp / 2], [RAIL, 0])
        y = np.interp(time, [trial.edge, trial.edge + 1e-10], [0, final])
        data = [time, a, y] + [np.zeros_like(time)] * (columns - 2)
        np.savetxt(folder / f"trial{at}.txt", np.array(data).T)


# ------------------------------------------------------------------------------
# Functions and arcs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, levels, level", [
    ("!A", {"A": 1}, 0), ("A", {"A": 1}, 1), ("A&!B", {"A": 1, "B": 0}, 1), ("A*B'", {"A": 1, "B": 1}, 0),
    ("(A|B)&C", {"A": 0, "B": 1, "C": 1}, 1), ("A+B", {"A": 0, "B": 0}, 0), ("A^B", {"A": 1, "B": 1}, 0), ("1", {}, 1),
])
def test_function_levels(text, levels, level):
    assert cells.evaluate(text, levels) == level


@pytest.mark.parametrize("text", ["A&", "A#B", "(A", "C", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(cells.CellError):
        cells.evaluate(text, {"A": 1, "B": 0})


def test_arcs_of_the_cells():
    inverter = cells.arcs(cells.CELLS["avr_inv_x1"])
    assert [(arc.sense, arc.edge, arc.moved) for arc in inverter] == [("negative_unate", 1, 0), ("negative_unate", 0, 1)]
    assert [(arc.sense, arc.moved) for arc in cells.arcs(cells.CELLS["avr_lsup_x1"])] == [("positive_unate", 1), ("positive_unate", 0)]
    assert cells.arcs(cells.CELLS["avr_tie"]) == []


def test_arcs_of_a_wider_function():
    nand = cells.Cell("nand", {"A": "VDD", "B": "VDD"}, {"Y": ("!(A&B)", "VDD")})
    assert [(arc.related, arc.sides) for arc in cells.arcs(nand)] == [("A", ({"B": 1},))] * 2 + [("B", ({"A": 1},))] * 2
    either = cells.Cell("ao", {"A": "VDD", "B": "VDD", "C": "VDD"}, {"Y": ("A&B|C", "VDD")})
    arcs_c = [arc for arc in cells.arcs(either) if arc.related == "C"]
    assert len(arcs_c[0].sides) == 3 and not arcs_c[0].when
    xor = cells.Cell("xor", {"A": "VDD", "B": "VDD"}, {"Y": ("A^B", "VDD")})
    assert sorted({arc.when for arc in cells.arcs(xor) if arc.related == "A"}) == ["!B", "B"]


def test_states_name_their_outputs():
    assert [state.when for state in cells.states(cells.CELLS["avr_inv_x1"])] == ["!A&Y", "A&!Y"]
    assert [state.when for state in cells.states(cells.CELLS["avr_tie"])] == [""]
    assert not any(state.written for state in cells.states(cells.CELLS["avr_inv_x1"]))


# ------------------------------------------------------------------------------
# Cells that store state
# ------------------------------------------------------------------------------

ELEMENT = cells.CELLS["avr_c2_x1"]


def test_c_element_arcs_name_their_side_and_stored_state():
    found = [(arc.name, arc.sense, arc.sides, arc.stored) for arc in cells.arcs(ELEMENT)]
    assert found == [
        ("A-Y/rise/B",  "positive_unate", ({"B": 1},), ({"IQ": 0},)),
        ("A-Y/fall/!B", "positive_unate", ({"B": 0},), ({"IQ": 1},)),
        ("B-Y/rise/A",  "positive_unate", ({"A": 1},), ({"IQ": 0},)),
        ("B-Y/fall/!A", "positive_unate", ({"A": 0},), ({"IQ": 1},)),
    ]


def test_c_element_trials_write_the_stored_state_first(tmp_path):
    """Each trial starts from the vector that sets the stored state, then moves the side input to its level."""
    wanted = {"A-Y/rise/B":  ({"A": 0, "B": 1}, {"A": 0, "B": 0}), "A-Y/fall/!B": ({"A": 1, "B": 0}, {"A": 1, "B": 1}),
              "B-Y/rise/A":  ({"A": 1, "B": 0}, {"A": 0, "B": 0}), "B-Y/fall/!A": ({"B": 1, "A": 0}, {"A": 1, "B": 1})}
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(for_ngspice(C2.read_text()))
    for arc in cells.arcs(ELEMENT):
        job = jobs.arc_job(TYP, ELEMENT, arc, netlist, tmp_path, jobs.SLEWS[:1], lambda load: 2e-9, spice.QUICKEST)
        assert {(trial.moved, tuple(sorted(trial.levels.items())), tuple(sorted(trial.written.items()))) for trial in job.trials} == \
               {(arc.related, tuple(sorted(wanted[arc.name][0].items())), tuple(sorted(wanted[arc.name][1].items())))}


def test_c_element_states_are_the_six_stable_pairs():
    found = [(state.when, state.stored, state.written) for state in cells.states(ELEMENT)]
    assert found == [
        ("!A&!B&!Y", {"IQ": 0}, None),
        ("!A&B&!Y",  {"IQ": 0}, {"A": 0, "B": 0}),
        ("!A&B&Y",   {"IQ": 1}, {"A": 1, "B": 1}),
        ("A&!B&!Y",  {"IQ": 0}, {"A": 0, "B": 0}),
        ("A&!B&Y",   {"IQ": 1}, {"A": 1, "B": 1}),
        ("A&B&Y",    {"IQ": 1}, None),
    ]


def test_statetable_rows():
    assert cells.statetable(ELEMENT) == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    toggle = cells.Cell("toggle", {"T": "VDD"}, {"Q": ("IQ", "VDD")}, {"IQ": "T&IQ|!T&IQ"})
    assert cells.statetable(toggle) == ["L : - : N", "H : - : N"]
    clear = cells.Cell("clear", {"C": "VDD", "D": "VDD"}, {"Q": ("IQ", "VDD")}, {"IQ": "!C&(D^IQ)"})
    assert cells.statetable(clear)[:2] == ["L L : - : N", "L H : L : H"]


def test_writer_takes_the_nearest_setting_vector():
    c3 = cells.Cell("c3", {"A": "VDD", "B": "VDD", "C": "VDD"}, {"Y": ("IQ", "VDD")}, {"IQ": "A&B&C|IQ&(A|B|C)"})
    assert cells.writer(c3, {"A": 0, "B": 1, "C": 1}, {"IQ": 0}) == {"A": 0, "B": 0, "C": 0}
    assert cells.writer(c3, {"A": 0, "B": 1, "C": 1}, {"IQ": 1}) == {"A": 1, "B": 1, "C": 1}
    assert cells.writer(c3, {"A": 0, "B": 0, "C": 0}, {"IQ": 0}) is None


@pytest.mark.parametrize("cell, fails", [
    (cells.Cell("ring", {"A": "VDD"}, {"Y": ("IQ", "VDD")}, {"IQ": "!IQ"}), "no internal state holds"),
    (cells.Cell("stuck", {"A": "VDD"}, {"Y": ("IQ", "VDD")}, {"IQ": "IQ"}), "no input vector sets"),
    (cells.Cell("hidden", {"A": "VDD", "B": "VDD"}, {"Y": ("A", "VDD")}, {"IQ": "A&B|IQ&(A|B)"}), "same inputs and outputs"),
    (cells.Cell("garbled", {"A": "VDD"}, {"Y": ("IQ", "VDD")}, {"IQ": "A&|IQ"}), "unexpected"),
])
def test_stored_state_that_cannot_be_characterised_fails(cell, fails):
    with pytest.raises(cells.CellError, match=fails):
        cells.states(cell)


def test_written_trial_keeps_the_timed_part_as_signoff_times_it():
    plain = spice.Trial({"A": 0, "B": 1}, "A", 0.0966e-9, 1e-15, 2e-9)
    written = spice.Trial({"A": 0, "B": 1}, "A", 0.0966e-9, 1e-15, 2e-9, {"A": 0, "B": 0})
    assert written.start == pytest.approx(plain.ramp + plain.step)
    for name in ("watch", "edge", "end"):
        assert getattr(written, name) - written.start == pytest.approx(getattr(plain, name)), name
    assert spice.pwl(written, "B", RAIL) == [(0.0, 0.0), (written.ramp, RAIL), (1e3, RAIL)]
    low, high = written.edge - written.ramp / 2, written.edge + written.ramp / 2
    assert spice.pwl(written, "A", RAIL) == [(0.0, 0.0), (low, 0.0), (high, RAIL), (1e3, RAIL)]
    assert spice.pwl(plain, "B", RAIL) == [(0.0, RAIL), (1e3, RAIL)]


def test_leakage_deck_sweeps_hold_states_only_where_a_cell_stores(tmp_path):
    rails, supplies = {"A": RAIL, "B": RAIL, "Y": RAIL}, {"VDD": RAIL, "VSS": 0.0}
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(for_ngspice(C2.read_text()))
    text = spice.leakage_deck("c2", TYP, netlist, ELEMENT, cells.states(ELEMENT), supplies, rails)
    assert "\ndc vsweep 0 1 0.1\n" in text and "\nop\n" not in text
    assert "bb b 0 v = 0 + (1.2) * v(sweep)" in text.split(".subckt state1 sweep")[1].split(".ends")[0]
    assert "ba a 0 v = 1.2 + (-1.2) * v(sweep)" in text.split(".subckt state2 sweep")[1].split(".ends")[0]
    assert "let power2 = supply2[last]" in text

    netlist = tmp_path / "avr_inv_x1.spice"
    netlist.write_text(for_ngspice(INV.read_text()))
    inverter = cells.CELLS["avr_inv_x1"]
    text = spice.leakage_deck("inv", TYP, netlist, inverter, cells.states(inverter), supplies, rails)
    assert "\nop\n" in text and "vsweep" not in text and "v(sweep)" not in text


# ------------------------------------------------------------------------------
# Edge measures and their limits
# ------------------------------------------------------------------------------

def test_edge_of_a_known_ramp():
    delay, slew = measure.edge(ramp(0, RAIL), "Y", RAIL, 1, 2.5e-9)
    assert delay == pytest.approx(0.5e-9, rel=1e-6) and slew == pytest.approx(1.2e-9, rel=1e-6)
    delay, slew = measure.edge(ramp(RAIL, 0, t1=6e-9), "Y", RAIL, 0, 2.5e-9)
    assert delay == pytest.approx(1.5e-9, rel=1e-6) and slew == pytest.approx(2.4e-9, rel=1e-6)


def test_swapped_edge_fails():
    with pytest.raises(measure.MeasureError, match="starts"):
        measure.edge(ramp(0, RAIL), "Y", RAIL, 0, 2.5e-9)


@pytest.mark.parametrize("start, end, edge, fails", [
    (0.099, 1.0, 1, None), (0.101, 1.0, 1, "starts"), (0.0, 0.901, 1, None), (0.0, 0.899, 1, "ends"),
    (0.901, 0.0, 0, None), (0.899, 0.0, 0, "starts"), (1.0, 0.099, 0, None), (1.0, 0.101, 0, "ends"),
])
def test_edge_just_inside_and_past_its_limits(start, end, edge, fails):
    waves = ramp(start * RAIL, end * RAIL)
    if fails:
        with pytest.raises(measure.MeasureError, match=fails):
            measure.edge(waves, "Y", RAIL, edge, 2e-9)
    else:
        measure.edge(waves, "Y", RAIL, edge, 2e-9)


def test_charge_and_energy_of_a_known_pulse():
    time = np.linspace(0, 4e-9, 401)
    current = np.where((time > 1e-9) & (time < 2e-9), -1e-3, 0.0) - 1e-9
    waves = {"time": time, "i(vvdd)": current}
    assert measure.charge(waves, "i(vvdd)") == pytest.approx(1e-12, rel=0.02)
    assert measure.energy(waves, {"VDD": 1.2}, 0, RAIL, True) == pytest.approx(1.2e-12, rel=0.02)
    assert measure.energy(waves, {"VDD": 1.2}, 0.5e-12, RAIL, True) == pytest.approx(1.2e-12 - 0.72e-12, rel=0.05)
    assert measure.energy(waves, {"VDD": 1.2}, 0.5e-12, RAIL, False) == pytest.approx(1.2e-12, rel=0.02)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_slowest_side_state_in_either_order(order):
    results = [{"delay": 1e-10, "side": {"B": 0}}, {"delay": 3e-10, "side": {"B": 1}}, {"delay": 2e-10, "side": {"C": 1}}][order]
    assert measure.slowest(results)["side"] == {"B": 1}


@pytest.mark.parametrize("swap", [False, True])
def test_tables_take_the_slowest_side_state_at_each_point(swap):
    edges = []
    for at in range(len(jobs.LOADS)):
        fast = {"delay": 1.0 + at, "slew": 5.0, "energy": 7.0}
        slow = {"delay": 2.0 + 3 * at if at % 2 else 0.5, "slew": 6.0, "energy": 8.0}
        edges += [slow, fast] if swap else [fast, slow]
    found = jobs.tables(edges, 2)
    assert found["delay"].shape == (1, len(jobs.LOADS))
    wanted = [max(1.0 + at, 2.0 + 3 * at if at % 2 else 0.5) for at in range(len(jobs.LOADS))]
    assert list(found["delay"][0]) == wanted
    assert list(found["slew"][0]) == [6.0 if at % 2 else 5.0 for at in range(len(jobs.LOADS))]


def test_no_side_state_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


# ------------------------------------------------------------------------------
# Waves files
# ------------------------------------------------------------------------------

def test_waves_read_back(tmp_path):
    np.savetxt(tmp_path / "w.txt", np.array([[0, 1e-9, 2e-9], [0, 0.5, 1.2]]).T)
    found = spice.waves(tmp_path / "w.txt", ["v(y)"], 2e-9)
    assert list(found["v(y)"]) == [0, 0.5, 1.2]


@pytest.mark.parametrize("last, fails", [(2e-9 * (1 - 0.9e-4), False), (2e-9 * (1 - 1.1e-4), True)])
def test_waves_must_reach_the_end(tmp_path, last, fails):
    np.savetxt(tmp_path / "w.txt", np.array([[0, 1e-9, last], [0, 0.5, 1.2]]).T)
    if fails:
        with pytest.raises(spice.SpiceError, match="end"):
            spice.waves(tmp_path / "w.txt", ["v(y)"], 2e-9)
    else:
        spice.waves(tmp_path / "w.txt", ["v(y)"], 2e-9)


@pytest.mark.parametrize("text, fails", [
    (None, "no waves"), ("", "do not make rows"), ("0 0\n1e-9 0.5\n2e-9", "do not make rows"),
    ((CASES / "char_waves_garbled.txt"), "not a number"), ("0 0\n1e-9 nan\n2e-9 1", "not finite"),
    ("0 0\n2e-9 0.5\n1e-9 1", "does not rise"),
])
def test_missing_or_garbled_waves_fail(tmp_path, text, fails):
    path = tmp_path / "w.txt"
    if isinstance(text, pathlib.Path):
        shutil.copy(text, path)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=fails):
        spice.waves(path, ["v(y)"], 2e-9)


# ------------------------------------------------------------------------------
# Runs, retries and named failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("failures, passes", [(2, True), (3, False)])
def test_at_most_two_retries(tmp_path, monkeypatch, failures, passes):
    job, arc = inverter_job(tmp_path)
    calls = []

    def fake(folder, text):
        calls.append(text)
        if len(calls) <= failures:
            raise spice.SpiceError("ngspice exit code 1")
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        write_waves(pathlib.Path(folder), job.trials)
        return ""

    monkeypatch.setattr(spice, "run", fake)
    if passes:
        assert len(jobs.transient(job)) == len(job.trials)
        assert "trtol=0.15" in calls[0] and "itl4=100" in calls[-1]
    else:
        with pytest.raises(jobs.CharacteriseError, match=r"avr_inv_x1 A-Y/rise at typ_1p2V_3p3V_25C: ngspice failed in all 3 runs"):
            jobs.transient(job)
    assert len(calls) == min(failures + 1, 3)


def test_failed_measure_names_cell_arc_and_point(tmp_path, monkeypatch):
    job, arc = inverter_job(tmp_path)

    def fake(folder, text):
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        write_waves(pathlib.Path(folder), job.trials, final=0.85 * RAIL)
        return ""

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(jobs.CharacteriseError, match=r"avr_inv_x1 A-Y/rise at typ_1p2V_3p3V_25C, slew 0.0186 ns, load 0.001 pF: Y ends"):
        jobs.read_edges(job)


def element_job(tmp_path):
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(for_ngspice(C2.read_text()))
    arc = cells.arcs(ELEMENT)[0]
    return jobs.arc_job(TYP, ELEMENT, arc, netlist, tmp_path / "work", jobs.SLEWS[:1], lambda load: 2e-9)


def write_element_waves(folder, trials, start=0.0, final=RAIL, garble=None):
    """trialN.txt of A-Y/rise/B: B high, A rises at each trial's edge, Y rises from start to final."""
    for at, trial in enumerate(trials):
        time = np.linspace(trial.watch, trial.end, 400)
        a = np.interp(time, [trial.edge - trial.ramp / 2, trial.edge + trial.ramp / 2], [0, RAIL])
        y = np.interp(time, [trial.edge, trial.edge + 1e-10], [start, final])
        data = np.array([time, a, np.full_like(time, RAIL), y] + [np.zeros_like(time)] * 4).T
        np.savetxt(folder / f"trial{at}.txt", data)
        if at == garble:
            (folder / f"trial{at}.txt").write_text((folder / f"trial{at}.txt").read_text().replace("e", "x", 1))


POINT = r"slew 0\.0186 ns, load 0\.001 pF, B=1, state written at A=0 B=0"


@pytest.mark.parametrize("start, final, garble, fails", [
    (0.0, 0.85 * RAIL, None, rf", {POINT}: Y ends at 1\.02 V"),
    (0.101 * RAIL, RAIL, None, rf", {POINT}: Y starts 0\.1212 V"),
    (0.0, RAIL, 3, r": ngspice failed in all 3 runs; the last: slew 0\.0186 ns, load 0\.0648 pF, B=1, "
                   r"state written at A=0 B=0: \S+trial3\.txt: a value is not a number"),
])
def test_failed_stored_state_trial_names_cell_arc_and_point(tmp_path, monkeypatch, start, final, garble, fails):
    job = element_job(tmp_path)

    def fake(folder, text):
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        write_element_waves(pathlib.Path(folder), job.trials, start, final, garble)
        return ""

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(jobs.CharacteriseError, match=r"avr_c2_x1 A-Y/rise/B at typ_1p2V_3p3V_25C" + fails):
        jobs.read_edges(job)


def test_stored_state_trial_just_inside_its_start(tmp_path, monkeypatch):
    job = element_job(tmp_path)

    def fake(folder, text):
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        write_element_waves(pathlib.Path(folder), job.trials, 0.099 * RAIL)
        return ""

    monkeypatch.setattr(spice, "run", fake)
    assert len(jobs.read_edges(job)) == len(jobs.LOADS)


def test_missing_waves_file_is_a_failed_run(tmp_path, monkeypatch):
    job, arc = inverter_job(tmp_path)
    monkeypatch.setattr(spice, "run", lambda folder, text: "")
    with pytest.raises(jobs.CharacteriseError, match="wrote no waves"):
        jobs.transient(job)


def test_pool_gathers_every_failure(tmp_path):
    def failing(job):
        raise jobs.CharacteriseError(f"{job.name} failed")

    work = [jobs.Job(TYP, cells.CELLS["avr_inv_x1"], name, tmp_path, tmp_path, read=failing) for name in ("one", "two")]
    with pytest.raises(jobs.CharacteriseError, match="(?s)one failed.*two failed"):
        jobs.pool(work, 2)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

LOG = "power0 = 4.5e-11\nout0_y = 1.19\n"


def test_leakage_read():
    assert measure.leakage(LOG, 0, {"Y": 1}, {"Y": RAIL}) == pytest.approx(4.5e-11)


@pytest.mark.parametrize("log, fails", [
    ("out0_y = 1.19\n", "printed 0 times"), (LOG + "power0 = 1e-11\n", "printed 2 times"),
    ("power0 = 4.5e-11x\nout0_y = 1.19\n", "not a number"), ("power0 = 4.5e-11\nout0_y = 1.079\n", "not at its level"),
])
def test_missing_garbled_or_lost_leakage_fails(log, fails):
    with pytest.raises(measure.MeasureError, match=fails):
        measure.leakage(log, 0, {"Y": 1}, {"Y": RAIL})


ELEMENT_LOG = "".join(f"power{at} = 3e-10\nout{at}_y = {volts}\n" for at, volts in enumerate((0.0, 0.0, 1.2, 0.0, 1.2, 1.2)))


def test_hold_states_read(tmp_path, monkeypatch):
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(for_ngspice(C2.read_text()))
    job = jobs.leakage_job(TYP, ELEMENT, netlist, tmp_path / "work")
    monkeypatch.setattr(spice, "run", lambda folder, text: ELEMENT_LOG)
    assert job.read(job) == [(state.when, 3e-10) for state in cells.states(ELEMENT)]


@pytest.mark.parametrize("log, fails", [
    (ELEMENT_LOG.replace("power2 = 3e-10\n", ""), r"A=0 B=1 Y=1: power2 is printed 0 times"),
    (ELEMENT_LOG.replace("out3_y = 0.0", "out3_y = 0.0.1"), r"A=1 B=0 Y=0: out3_y = 0\.0\.1 is not a number"),
    (ELEMENT_LOG.replace("out4_y = 1.2", "out4_y = 0.0"), r"A=1 B=0 Y=1: Y is at 0 V in the operating point, not at its level 1"),
])
def test_missing_garbled_or_lost_hold_state_fails(tmp_path, monkeypatch, log, fails):
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(for_ngspice(C2.read_text()))
    job = jobs.leakage_job(TYP, ELEMENT, netlist, tmp_path / "work")
    monkeypatch.setattr(spice, "run", lambda folder, text: log)
    with pytest.raises(jobs.CharacteriseError, match=r"avr_c2_x1 leakage at typ_1p2V_3p3V_25C, " + fails):
        job.read(job)


def test_leakage_state_just_inside_its_level():
    assert measure.leakage("power0 = 1e-11\nout0_y = 1.081\n", 0, {"Y": 1}, {"Y": RAIL}) == pytest.approx(1e-11)


# ------------------------------------------------------------------------------
# Liberty of a cell that stores state
# ------------------------------------------------------------------------------

def element_found(arcs=None):
    """Results of avr_c2_x1 at one corner, each arc's tables filled with its own number."""
    arcs = cells.arcs(ELEMENT) if arcs is None else arcs
    filled = [(arc, {kind: np.full((len(jobs.SLEWS), len(jobs.LOADS)), (at + 1) * scale)
                     for kind, scale in (("delay", 1e-10), ("slew", 1e-11), ("energy", 1e-15))})
              for at, arc in enumerate(arcs)]
    return {(TYP.name, ELEMENT.name): {"arcs": filled, "capacitance": {"A": {0: [2e-15], 1: [3e-15]}, "B": {0: [4e-15], 1: [5e-15]}},
                                       "leakage": [(state.when, (at + 1) * 1e-10) for at, state in enumerate(cells.states(ELEMENT))]}}


def test_statetable_and_when_groups_read_back(tmp_path):
    liberty.write(tmp_path / "c2.lib", TYP, [ELEMENT.name], element_found(), {ELEMENT.name: 10.0}, "work")
    cell, = liberty_read.read(tmp_path / "c2.lib").children("cell")

    table, = cell.children("statetable")
    assert table.args == ["A B", "IQ"]
    assert " ".join(table.attributes["table"].split()) == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"
    pins = {pin.args[0]: pin for pin in cell.children("pin")}
    assert pins["IQ"].attributes == {"direction": "internal", "internal_node": "IQ"}
    assert pins["Y"].attributes["state_function"] == "IQ" and "function" not in pins["Y"].attributes
    assert [(group.attributes["when"], float(group.attributes["value"])) for group in cell.children("leakage_power")] == \
           [(state.when, pytest.approx((at + 1) * 100)) for at, state in enumerate(cells.states(ELEMENT))]

    timing = [(group.attributes["related_pin"], group.attributes["when"], group.attributes["sdf_cond"],
               [table.kind for table in group.groups], group.children(group.groups[0].kind)[0].attributes["values"][0])
              for group in pins["Y"].children("timing")]
    assert timing == [
        ("A", "B",  "B == 1'b1", ["cell_rise", "rise_transition"], ", ".join(["0.1"] * 7)),
        ("A", "!B", "B == 1'b0", ["cell_fall", "fall_transition"], ", ".join(["0.2"] * 7)),
        ("B", "A",  "A == 1'b1", ["cell_rise", "rise_transition"], ", ".join(["0.3"] * 7)),
        ("B", "!A", "A == 1'b0", ["cell_fall", "fall_transition"], ", ".join(["0.4"] * 7)),
    ]
    power = [(group.attributes["related_pin"], group.attributes["when"], [table.kind for table in group.groups])
             for group in pins["Y"].children("internal_power")]
    assert power == [("A", "B", ["rise_power"]), ("A", "!B", ["fall_power"]), ("B", "A", ["rise_power"]), ("B", "!A", ["fall_power"])]
    assert [pins[pin].attributes["capacitance"] for pin in "AB"] == ["0.0025", "0.0045"]


def test_pin_with_one_output_edge_fails(tmp_path):
    rises = [arc for arc in cells.arcs(ELEMENT) if arc.related == "B" or arc.edge == 1]
    with pytest.raises(liberty.LibertyError, match="avr_c2_x1 A to Y: only one output edge was characterised"):
        liberty.write(tmp_path / "c2.lib", TYP, [ELEMENT.name], element_found(rises), {ELEMENT.name: 10.0}, "work")


@pytest.mark.parametrize("when, condition", [("B", "B == 1'b1"), ("!A&B", "A == 1'b0 && B == 1'b1"), ("A|B", None), ("", None)])
def test_sdf_condition(when, condition):
    if condition:
        assert liberty.sdf_condition(when) == condition
    else:
        with pytest.raises(liberty.LibertyError, match="no conjunction"):
            liberty.sdf_condition(when)


# ------------------------------------------------------------------------------
# Inputs of the command
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert command.main(["--cells", "avr_inv_x1", "--extracted", str(tmp_path), "--work", str(tmp_path / "w")]) == 1
    assert "avr_inv_x1.spice" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    (tmp_path / "avr_inv_x1.spice").write_text("* no subcircuit here\n")
    assert command.main(["--cells", "avr_inv_x1", "--extracted", str(tmp_path), "--work", str(tmp_path / "w")]) == 1
    assert "0 .subckt lines of avr_inv_x1" in capsys.readouterr().err


def test_netlist_port_that_is_no_pin_fails(tmp_path):
    netlist = tmp_path / "avr_inv_x1.spice"
    netlist.write_text(".subckt avr_inv_x1 A Y VDD VSS SPARE\n.ends\n")
    job, _ = inverter_job(tmp_path, netlist)
    with pytest.raises(spice.SpiceError, match="SPARE"):
        spice.deck(job.title, TYP, netlist, job.cell, job.trials, {"VDD": 1.2, "VSS": 0.0}, {"A": 1.2, "Y": 1.2}, 2e-9)


@pytest.mark.parametrize("text", [None, "MACRO avr_inv_x1\n  CLASS CORE ;\nEND avr_inv_x1\n",
                                  "MACRO avr_tie\n  SIZE 1.92 BY 9.24 ;\nEND avr_tie\n", "MACRO avr_inv_x1\n  SIZE 1.92 BY ;\nEND avr_inv_x1\n"])
def test_missing_or_garbled_lef_fails(tmp_path, text):
    path = tmp_path / "avr_inv_x1.lef"
    if text:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError):
        liberty.area(path, "avr_inv_x1")


def test_lef_area():
    assert liberty.area(ROOT / "lef" / "avr_inv_x1.lef", "avr_inv_x1") == pytest.approx(1.92 * 9.24)


def test_corners_of_the_locked_limits(tmp_path):
    names = [corner.name for corner in spice.corners()]
    assert names == ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"]
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(spice.SpiceError, match="params.vddh"):
        spice.corners(tmp_path / "limits.toml")


# ------------------------------------------------------------------------------
# One table entry against a hand-written deck
# ------------------------------------------------------------------------------

def test_delays_and_slews_against_a_hand_written_deck(tmp_path):
    """Both edges of the extracted avr_inv_x1 at the last slew and the first load, tt, 25 C, where rise and fall
    differ by half."""
    text = extracted_netlist("avr_inv_x1")
    netlist = tmp_path / "avr_inv_x1.spice"
    netlist.write_text(text)
    cell, found = cells.CELLS["avr_inv_x1"], {}
    for arc in cells.arcs(cell):
        job = jobs.arc_job(TYP, cell, arc, netlist, tmp_path / "work", jobs.SLEWS[-1:], lambda load: 2e-9)
        tables = jobs.tables(jobs.read_edges(job), 1)
        word = "rise" if arc.edge else "fall"
        found[f"cell_{word}"], found[f"{word}_transition"] = tables["delay"][0][0], tables["slew"][0][0]

    check = tmp_path / "check"
    check.mkdir()
    (check / "avr_inv_x1.spice").write_text(text)
    log = ngspice(CHECK.read_text(), check)
    hand = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in found}

    print(", ".join(f"{name} {found[name] * 1e12:.2f} ps against {hand[name] * 1e12:.2f} ps" for name in found))
    assert hand["cell_fall"] > 1.5 * hand["cell_rise"]
    for name in found:
        assert found[name] == pytest.approx(hand[name], rel=0.02), name


def test_when_conditioned_delays_against_a_hand_written_deck(tmp_path):
    """The rise of Y from A when B and its fall when !B of the extracted avr_c2_x1, at the first slew and load, tt,
    25 C, which differ by half."""
    text = extracted_netlist("avr_c2_x1")
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(text)
    found = {}
    for arc in cells.arcs(ELEMENT)[:2]:
        job = jobs.arc_job(TYP, ELEMENT, arc, netlist, tmp_path / "work", jobs.SLEWS[:1], lambda load: 2e-9)

        # the first load alone, to keep the run short
        job.trials, job.labels = job.trials[:1], job.labels[:1]
        edge, = jobs.read_edges(job)
        word = "rise" if arc.edge else "fall"
        found[f"cell_{word}"], found[f"{word}_transition"] = edge["delay"], edge["slew"]

    check = tmp_path / "check"
    check.mkdir()
    (check / "avr_c2_x1.spice").write_text(text)
    log = ngspice(C2_CHECK.read_text(), check)
    hand = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in [*found, "y_before_rise", "y_before_fall"]}

    print(", ".join(f"{name} {found[name] * 1e12:.2f} ps against {hand[name] * 1e12:.2f} ps" for name in found))
    assert hand["y_before_rise"] < 0.1 * RAIL and hand["y_before_fall"] > 0.9 * RAIL
    assert hand["cell_fall"] > 1.4 * hand["cell_rise"] and hand["rise_transition"] > 1.4 * hand["fall_transition"]
    # Under signoff's transient options the fall lies 1 % to 2 % from the
    # converged hand-written deck, so 3 % is allowed here.
    for name in found:
        assert found[name] == pytest.approx(hand[name], rel=0.03), name


def test_hold_state_leakage_against_a_hand_written_deck(tmp_path):
    """A = 0 and B = 1 holding Y = 1 in the extracted avr_c2_x1 at tt, 25 C. The deck sets the state nodes, whose
    names the extraction keeps, and the characteriser drives only its ports."""
    text = extracted_netlist("avr_c2_x1")
    netlist = tmp_path / "avr_c2_x1.spice"
    netlist.write_text(text)
    job = jobs.leakage_job(TYP, ELEMENT, netlist, tmp_path / "work")
    found = dict(job.read(job))

    check = tmp_path / "check"
    check.mkdir()
    (check / "avr_c2_x1.spice").write_text(text)
    log = ngspice(C2_LEAKAGE.read_text(), check)
    hand = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in ("leakage", "y")}

    print(f"leakage {found['!A&B&Y'] * 1e12:.2f} pW against {hand['leakage'] * 1e12:.2f} pW, "
          f"the other hold state {found['!A&B&!Y'] * 1e12:.2f} pW")
    assert hand["y"] > 0.9 * RAIL
    assert abs(found["!A&B&!Y"] - hand["leakage"]) > 0.05 * hand["leakage"]
    assert found["!A&B&Y"] == pytest.approx(hand["leakage"], rel=0.01)


@pytest.mark.parametrize("failures, passes", [(2, True), (3, False)])
def test_leakage_runs_at_most_twice_more(tmp_path, monkeypatch, failures, passes):
    netlist = tmp_path / "avr_inv_x1.spice"
    netlist.write_text(for_ngspice(INV.read_text()))
    job = jobs.leakage_job(TYP, cells.CELLS["avr_inv_x1"], netlist, tmp_path / "work")
    calls = []

    def fake(folder, text):
        calls.append(text)
        if len(calls) <= failures:
            raise spice.SpiceError("ngspice exit code 1")
        return "power0 = 4e-11\nout0_y = 1.2\npower1 = 6e-11\nout1_y = 0.0\n"

    monkeypatch.setattr(spice, "run", fake)
    if passes:
        assert job.read(job) == [("!A&Y", 4e-11), ("A&!Y", 6e-11)]
        assert "itl1=1000" in calls[0] and "itl1=500" in calls[-1]
    else:
        with pytest.raises(jobs.CharacteriseError, match="avr_inv_x1 leakage at typ_1p2V_3p3V_25C: ngspice failed in all 3 runs"):
            job.read(job)
    assert len(calls) == min(failures + 1, 3)
