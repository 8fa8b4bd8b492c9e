# ==============================================================================
# test_characterise.py  Characteriser measures, limits, runs and one table entry
# ==============================================================================

import pathlib
import re
import shutil

import numpy as np
import pytest

from avrel.characterise import __main__ as command
from avrel.characterise import cells, jobs, liberty, measure, spice
from test_lsup_benches import for_ngspice, ngspice

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = CASES / "char_inv_check.sp"
INV   = ROOT / "cells" / "avr_inv_x1.cdl"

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
    assert [when for _, _, when in cells.states(cells.CELLS["avr_inv_x1"])] == ["!A&Y", "A&!Y"]
    assert [when for _, _, when in cells.states(cells.CELLS["avr_tie"])] == [""]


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


def test_leakage_state_just_inside_its_level():
    assert measure.leakage("power0 = 1e-11\nout0_y = 1.081\n", 0, {"Y": 1}, {"Y": RAIL}) == pytest.approx(1e-11)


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
    """Both edges of avr_inv_x1 at the last slew and the first load, tt, 25 C, where rise and fall differ by half.

    CI's tests run before any extraction, so both sides simulate the schematic.
    """
    text = for_ngspice(INV.read_text())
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
