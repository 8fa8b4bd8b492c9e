# ==============================================================================
# test_c2_study.py  Decisions, search and readers of the c2 study
# ==============================================================================

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from avrel.characterise import spice

ROOT    = pathlib.Path(__file__).resolve().parents[1]

module = importlib.util.spec_from_file_location("c2_study", ROOT / "benches" / "c2_study.py")
C = importlib.util.module_from_spec(module)
module.loader.exec_module(C)

TYP  = spice.Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
VDD  = TYP.vdd
EDGE = 0.1 * VDD

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_schematic_reads_as_calls_of_the_kit_models():
    cells = C.load_cells()
    text = C.subckt(cells[C.INTERLOCKED], C.STATE_NODES[C.INTERLOCKED])
    lines = text.splitlines()
    assert lines[0] == ".subckt avr_c2_x1 A B Y VDD VSS N1 N2 N3 N4"
    assert len(lines) == 26 and all(line.startswith("XM") for line in lines[1:-1])
    assert "XMK1N N1 N2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1" in lines
    assert "PININFO" not in text.upper()
    assert len(cells[C.REFERENCE].devices) == 8


def test_netlist_changes_and_exposed_nets():
    cell = C.load_cells()[C.INTERLOCKED]
    text = C.subckt(cell, (), C.keeper_lengths(0.13) | {"MFN": {"m": "{keeper}"}})
    assert "XMK3N N3 N4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1" in text
    assert "XMFN Y YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m={keeper}" in text
    with pytest.raises(C.StudyError):
        C.subckt(cell, ("N5",))
    with pytest.raises(C.StudyError):
        C.subckt(cell, (), {"MK5N": {"l": "0.2u"}})


@pytest.mark.parametrize("old, new", [
    ("MK1N N1 N2 VSS VSS", "MK1N N1 N2 VSS"),
    ("w=0.15u l=0.3u", "w=0.15u"),
    ("sg13_lv_pmos w=1.5u", "sg13_lv_pfet w=1.5u"),
    ("MGN3 GN", "MGN1 GN"),
    (".ENDS", ""),
    ("A B Y VDD VSS", "A B Y VDD"),
])
def test_odd_schematic_fails(old, new):
    text = C.CELL.read_text()
    assert old in text
    with pytest.raises(C.StudyError):
        C.parse(text.replace(old, new, 1), C.INTERLOCKED)


def test_drawn_keeper_length():
    text = C.CELL.read_text()
    assert C.drawn_length(C.parse(text, C.INTERLOCKED)) == pytest.approx(0.30)
    shorter = C.parse(text.replace("l=0.3u", "l=0.2u"), C.INTERLOCKED)
    assert C.drawn_length(shorter) == pytest.approx(0.20)
    assert [w.length for w in C.length_writes(0.30)] == [0.13, 0.20]


@pytest.mark.parametrize("old, new", [("MK2N N2 N3 VSS VSS sg13_lv_nmos w=0.15u l=0.3u",
                                       "MK2N N2 N3 VSS VSS sg13_lv_nmos w=0.15u l=0.2u"),
                                      ("l=0.3u", "l=0.25u"), ("l=0.3u", "l=300n")])
def test_odd_keeper_length_fails(old, new):
    with pytest.raises(C.StudyError):
        C.drawn_length(C.parse(C.CELL.read_text().replace(old, new), C.INTERLOCKED))


def test_fixture_device_must_conduct():
    cell = C.load_cells()[C.INTERLOCKED]
    lines = C.fixture(cell, ("MNA1", "MNB1"), "N1", 1, 0, VDD)
    assert lines[0].startswith("XMNA1_0 f0 vdd f0_ns1 0 sg13_lv_nmos") and lines[-1] == "vf0 f0 0 0.6"
    with pytest.raises(C.StudyError, match="off"):
        C.fixture(cell, ("MNA1", "MNB1"), "N1", 0, 0, VDD)
    with pytest.raises(C.StudyError, match="reaches"):
        C.fixture(cell, ("MNB1",), "N1", 1, 0, VDD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(C.StudyError, match="missing.cdl"):
        C.load_cells(tmp_path / "missing.cdl")


# ------------------------------------------------------------------------------
# Levels and the vector sequence
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0, 1])
def test_level_limit(level):
    rail = level * VDD
    away = -1 if level else 1
    assert not C.off_level(rail + away * EDGE, level, VDD)
    assert C.off_level(rail + away * EDGE * 1.001, level, VDD)
    assert C.off_level(rail + away * 0.5 * VDD, level, VDD)


def test_vectors_take_every_transition():
    assert C.transitions() == C.every_transition()
    assert len(C.every_transition()) == 12
    assert [(arc.pin, arc.rising) for arc in C.arcs()] == [("B", True), ("B", False), ("A", True), ("A", False)]


def test_short_sequence_misses_a_transition():
    assert C.transitions(C.VECTORS[:-2]) != C.every_transition()
    with pytest.raises(C.StudyError):
        C.transitions(((0, 0), (1, 1)))


def test_stored_levels():
    assert [C.stored(node, 1) for node in ("N1", "N2", "N3", "N4", "Z", "Y")] == [0, 1, 0, 1, 0, 1]
    assert C.c_element(1, 0, 1) == 1 and C.c_element(1, 0, 0) == 0 and C.c_element(1, 1, 0) == 1


# ------------------------------------------------------------------------------
# Picks and agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ascending", [True, False])
def test_least_and_greatest(ascending):
    rows = [{"name": "guard", "ratio": 1.79, "peak": 0.235}, {"name": "pmos", "ratio": 1.95, "peak": 0.222}]
    rows = rows if ascending else rows[::-1]
    assert C.least(rows, "ratio")["name"] == "guard"
    assert C.greatest(rows, "ratio")["name"] == "pmos"
    assert C.greatest(rows, "peak")["name"] == "guard"
    with pytest.raises(C.StudyError):
        C.least([], "ratio")


@pytest.mark.parametrize("first, second, within", [(1.0, 2.0, True), (1.0, 2.01, False), (2.0, 1.0, True),
                                                   (2.01, 1.0, False), (1.0, None, False)])
def test_agreement_within_a_factor_of_two(first, second, within):
    assert C.agrees(first, second) == within


def test_overhead_is_the_sum_of_both_edges():
    delays = {(C.INTERLOCKED, "Arise"): 150.0, (C.INTERLOCKED, "Afall"): 200.0, (C.INTERLOCKED, "Brise"): 160.0,
              (C.INTERLOCKED, "Bfall"): 180.0, (C.REFERENCE, "Arise"): 85.0, (C.REFERENCE, "Afall"): 235.0,
              (C.REFERENCE, "Brise"): 90.0, (C.REFERENCE, "Bfall"): 230.0}
    assert C.overhead(delays, ("A",)) == pytest.approx(350 / 320)
    assert C.overhead(delays) == pytest.approx(690 / 640)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def dip(depth):
    """Y at 1.2 V dipping linearly by depth from 3 ns to a point at 3.1 ns and back by 3.2 ns."""
    time = np.array([0, 3e-9, 3.1e-9, 3.2e-9, 8e-9])
    return time, np.array([VDD, VDD, VDD - depth, VDD, VDD])


def test_no_crossing_fails():
    time, volts = dip(0.24)
    with pytest.raises(C.StudyError):
        C.crossing(time, volts, 0.6, 0, False)
    assert C.crossing(time, volts, 1.08, 0, False) == pytest.approx(3.05e-9)


# ------------------------------------------------------------------------------
# Readers of ngspice logs
# ------------------------------------------------------------------------------

def margin_log(parts, flip=None):
    lines = []
    for index, (write, part, model) in parts.items():
        amps = 5e-5 if part == "keeper" else 1e-4
        amps = amps if model.endswith("pmos") else -amps
        lines.append(f"point fixture = {index} amps = {-amps if index == flip else amps:.6g}")
    return "\n".join(lines + [C.END]) + "\n"


def test_margins_read_every_write():
    parts, _ = C.margin_deck(TYP, C.load_cells(), C.WRITES)
    found = C.margins(margin_log(parts), parts)
    assert set(found) == set(C.WRITES)
    assert all(values["ratio"] == pytest.approx(2.0) for values in found.values())


@pytest.mark.parametrize("edit", ["flip", "drop", "garble", "cut", "error"])
def test_margins_fail_on_a_bad_log(edit):
    parts, _ = C.margin_deck(TYP, C.load_cells(), C.WRITES)
    text = margin_log(parts, flip=0 if edit == "flip" else None)
    text = {"drop": re.sub(r"(?m)^point fixture = 3 .*\n", "", text),
            "garble": text.replace("amps = ", "amps = x", 1),
            "cut": text.replace(C.END, ""),
            "error": "Error: no such vector vf3#branch\n" + text}.get(edit, text)
    with pytest.raises(C.StudyError):
        C.margins(text, parts)


def capacitance_log(copies, level=None):
    lines = []
    for k, (name, state, node) in copies.items():
        nets = C.STATE_NODES[name] + ("Y",)
        values = " ".join(f"{n.lower()} = {C.stored(n, state[2]) * VDD:.6g}" for n in nets)
        lines += [f"point copy = {k} {values}", f"point copy = {k} farads = 5e-15"]
    text = "\n".join(lines + [C.END]) + "\n"
    return text if level is None else text.replace("point copy = 0 n1 = 1.2", f"point copy = 0 n1 = {level}", 1)


@pytest.mark.parametrize("level, good", [(1.08, True), (1.079, False)])
def test_capacitance_copy_must_hold_its_state(level, good):
    copies, _ = C.capacitance_deck(TYP, C.load_cells())
    assert copies[0] == (C.INTERLOCKED, (0, 1, 0), "N1")
    text = capacitance_log(copies, level)
    if good:
        assert C.capacitances(text, copies, VDD)[copies[0]] == pytest.approx(5e-15)
    else:
        with pytest.raises(C.StudyError, match="hold state"):
            C.capacitances(text, copies, VDD)


@pytest.mark.parametrize("old, new", [("farads = 5e-15", "farads = -5e-15"), ("farads = 5e-15", "farads = 5e-15f"),
                                      (C.END, "")])
def test_capacitance_fails_on_a_bad_log(old, new):
    copies, _ = C.capacitance_deck(TYP, C.load_cells())
    with pytest.raises(C.StudyError):
        C.capacitances(capacitance_log(copies).replace(old, new, 1), copies, VDD)


# ------------------------------------------------------------------------------
# ngspice: the function run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def function_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("function")
    log = C.run_one(folder, C.function_deck(TYP, C.load_cells()))
    return log, folder


def first_rise(time, volts, after):
    """The time at which volts first rises through VDD/2 after after, between its two points."""
    k = int(np.argmax((time > after) & (volts >= VDD / 2)))
    return float(np.interp(VDD / 2, volts[k - 1:k + 1], time[k - 1:k + 1]))


@pytest.mark.xdist_group("c2_study_function_run")
def test_function_and_one_delay(function_run):
    log, folder = function_run
    found = C.function_results(log, folder, VDD)
    assert found["failures"] == {C.INTERLOCKED: [], C.REFERENCE: []}

    # A rise of avr_c2_x1 against the waves: time, a, b, y
    waves = np.loadtxt(folder / "waves.txt")
    after = C.edge(14) - C.RAMP
    delay = first_rise(waves[:, 0], waves[:, 3], after) - first_rise(waves[:, 0], waves[:, 1], after)
    assert 50e-12 < delay < 500e-12
    assert found["delays"][(C.INTERLOCKED, "Arise")] == pytest.approx(delay, abs=1e-12)


@pytest.mark.parametrize("value, failing", [(0.9 * VDD, False), (0.9 * VDD - 0.001, True)])
@pytest.mark.xdist_group("c2_study_function_run")
def test_function_limit_on_the_run(function_run, value, failing):
    log, folder = function_run
    line = next(line for line in log.splitlines() if line.startswith("point vector = 6 "))
    changed = re.sub(r" y = \S+", f" y = {value:.6g}", line, count=1)
    found = C.function_results(log.replace(line, changed), folder, VDD)
    assert bool(found["failures"][C.INTERLOCKED]) == failing


@pytest.mark.parametrize("edit", ["cut", "garble", "waves"])
@pytest.mark.xdist_group("c2_study_function_run")
def test_function_fails_on_a_bad_log(function_run, tmp_path, edit):
    log, folder = function_run
    if edit == "waves":
        (tmp_path / "waves.txt").write_text((folder / "waves.txt").read_text()[:5000])
        folder = tmp_path
    log = {"cut": log.replace(C.END, ""), "garble": log.replace(" c2_ps = ", " c2_ps = ps", 1)}.get(edit, log)
    with pytest.raises(C.StudyError):
        C.function_results(log, folder, VDD)
