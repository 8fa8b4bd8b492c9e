# ==============================================================================
# test_c2_overhead.py  Deck, reader and Liberty checks of the C-element overhead
# ==============================================================================

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from avrel.characterise import spice
from test_lsup_benches import extracted_netlist

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

module = importlib.util.spec_from_file_location("c2_overhead", ROOT / "benches" / "c2_overhead.py")
O = importlib.util.module_from_spec(module)
module.loader.exec_module(O)

TYP    = spice.Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
SLOW   = spice.Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 125.0, 3.0)
TABLES = CASES / "c2_overhead_tables.lib"

# hand values of the small tables at 50 ps and 5 fF
HAND_RISE       = 0.285e-9
HAND_FALL       = 0.35e-9
HAND_RISE_POWER = 0.07775e-12
HAND_FALL_POWER = 0.09775e-12

SCHEMATICS = (O.SCHEMATIC, O.PLAIN)

# ------------------------------------------------------------------------------
# Stimulus and deck
# ------------------------------------------------------------------------------

def test_sequence_takes_each_arc_that_moves_y_once():
    found = {arc.name: (O.VECTORS[arc.vector - 1], O.VECTORS[arc.vector]) for arc in O.ARCS}
    assert found == {"Arise": ((0, 1), (1, 1)), "Afall": ((1, 0), (0, 0)),
                     "Brise": ((1, 0), (1, 1)), "Bfall": ((0, 1), (0, 0))}
    assert [O.condition(arc) for arc in O.ARCS] == ["B", "!B", "A", "!A"]


def test_deck_gives_each_cell_its_own_supply():
    text = O.deck(TYP, O.read_cells(SCHEMATICS))
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".subckt schematic A B Y VDD VSS" in lines and ".subckt plain A B Y VDD VSS" in lines
    assert "x_schematic a b y_schematic vdd_schematic 0 schematic" in lines
    assert "vdd_plain vdd_plain 0 1.2" in lines and "cy_plain y_plain 0 5e-15" in lines
    sources = [line for line in lines if re.match(r"v[ab] ", line)]
    assert len(sources) == 2 and all(line.split()[3].startswith("pwl(") for line in sources)
    assert sum(line.startswith("meas tran d_") for line in lines) == 8


def test_input_edges_are_straight_ramps_of_the_slew():
    pairs = re.search(r"pwl\((.*)\)", O.source("A", 1.2))[1].split()
    times, volts = np.array(pairs[0::2], float), np.array(pairs[1::2], float)
    rising = int(np.argmax(np.diff(volts) > 0))
    assert times[rising + 1] - times[rising] == pytest.approx(O.SLEW / 0.6)
    assert (times[rising] + times[rising + 1]) / 2 == pytest.approx(O.edge(2))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def synthetic_log(cells=O.CELLS):
    """A log of every cell with delays of 100 ps plus 10 ps a cell and energies of 30 fJ plus 1 fJ an arc."""
    lines = []
    for k, cell in enumerate(cells):
        for m, arc in enumerate(O.ARCS):
            key = f"{cell}_{arc.name.lower()}"
            lines.append(f"point delay_{key} = {(100 + 10 * k) * 1e-12:.6g} energy_{key} = {(30 + m) * 1e-15:.6g}")
    return "\n".join(lines + [O.qcrit.END]) + "\n"


def test_reader_gives_every_cell_and_arc():
    delays, energies = O.results(synthetic_log())
    assert set(delays) == set(energies) == set(O.CELLS)
    assert delays[O.PLAIN]["Bfall"] == pytest.approx(120e-12)
    assert energies[O.EXTRACTED]["Afall"] == pytest.approx(31e-15)
    assert O.per_transition(energies[O.SCHEMATIC]) == pytest.approx(31.5e-15)


@pytest.mark.parametrize("edit", ["missing", "garbled", "cut", "error", "doubled", "late", "negative"])
def test_reader_fails_on_a_bad_log(edit):
    text = synthetic_log()
    line = next(line for line in text.splitlines() if line.startswith("point delay_plain_brise"))
    text = {"missing": text.replace(line + "\n", ""),
            "garbled": text.replace(line, line.replace("energy_plain_brise = ", "energy_plain_brise = x")),
            "cut": text.replace(O.qcrit.END, ""),
            "error": "Error: no such vector d_plain_brise\n" + text,
            "doubled": text.replace(line, line + "\n" + line),
            "late": text.replace(line, re.sub(r"delay_plain_brise = \S+", f"delay_plain_brise = {O.PERIOD:g}", line)),
            "negative": text.replace(line, re.sub(r"energy_plain_brise = \S+", "energy_plain_brise = -1e-16",
                                                  line))}[edit]
    with pytest.raises(O.QcritError):
        O.results(text)


# ------------------------------------------------------------------------------
# Overhead
# ------------------------------------------------------------------------------

DELAYS   = {"slow": {"Arise": 150.0, "Afall": 200.0, "Brise": 160.0, "Bfall": 180.0},
            "quick": {"Arise": 85.0, "Afall": 235.0, "Brise": 90.0, "Bfall": 230.0}}
ENERGIES = {"slow": {"Arise": 30.0, "Afall": 36.0, "Brise": 32.0, "Bfall": 34.0},
            "quick": {"Arise": 14.0, "Afall": 25.0, "Brise": 15.0, "Bfall": 22.0}}


@pytest.mark.parametrize("cell, reference", [("slow", "quick"), ("quick", "slow")])
def test_overhead_ratios_in_both_orders(cell, reference):
    found = O.overheads(DELAYS, ENERGIES, cell, reference)
    hand = {"A": 350 / 320, "B": 340 / 320, "both": 690 / 640, "energy": 132 / 76}
    if cell == "quick":
        hand = {key: 1 / value for key, value in hand.items()}
    assert found == pytest.approx(hand)


# ------------------------------------------------------------------------------
# Liberty tables
# ------------------------------------------------------------------------------

def test_interpolation_at_a_grid_point_and_between():
    library = O.read_liberty(TABLES)
    rise = O.liberty_table(library, "cell_rise", "A", "B")
    assert O.bilinear(*rise, 0.1e-9, 0.021e-12) == pytest.approx(0.6)
    assert O.bilinear(*rise, 0.02e-9, 0.001e-12) == pytest.approx(0.2)
    assert O.bilinear(*rise, O.SLEW, O.LOAD) * O.NS == pytest.approx(HAND_RISE)

    # the falling table has a grid of its own, with LOAD on its first load
    fall = O.liberty_table(library, "cell_fall", "A", "!B")
    assert O.bilinear(*fall, O.SLEW, O.LOAD) * O.NS == pytest.approx(HAND_FALL)


@pytest.mark.parametrize("slew, load", [(0.019e-9, 5e-15), (0.05e-9, 0.022e-12)])
def test_interpolation_outside_the_grid_fails(slew, load):
    rise = O.liberty_table(O.read_liberty(TABLES), "cell_rise", "A", "B")
    with pytest.raises(O.QcritError):
        O.bilinear(*rise, slew, load)


@pytest.mark.parametrize("kind, related, when", [("cell_rise", "B", "A"), ("cell_rise", "A", "!B"),
                                                 ("fall_power", "A", "B")])
def test_missing_table_fails(kind, related, when):
    with pytest.raises(O.QcritError, match="holds 0"):
        O.liberty_table(O.read_liberty(TABLES), kind, related, when)


def test_committed_liberty_holds_each_arc_once():
    library = O.read_liberty()
    for arc in O.ARCS:
        word = "rise" if arc.rising else "fall"
        for kind in (f"cell_{word}", f"{word}_power"):
            slews, loads, values = O.liberty_table(library, kind, arc.pin, O.condition(arc))
            assert values.shape == (7, 7) and slews[0] < O.SLEW < slews[-1] and loads[0] < O.LOAD < loads[-1]


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

EDGE = 1e-6


@pytest.mark.parametrize("scale, agrees", [(O.AGREEMENT * (1 - EDGE), True), (O.AGREEMENT * (1 + EDGE), False),
                                           ((1 + EDGE) / O.AGREEMENT, True), ((1 - EDGE) / O.AGREEMENT, False)])
def test_delay_check_at_its_factor(scale, agrees):
    delays = {O.EXTRACTED: {"Arise": HAND_RISE * scale}}
    found = O.delay_check(delays, O.read_liberty(TABLES), TYP)
    assert found.liberty == pytest.approx(HAND_RISE)
    assert found.agrees == agrees


@pytest.mark.parametrize("scale, agrees", [(O.AGREEMENT * (1 - EDGE), True), (O.AGREEMENT * (1 + EDGE), False),
                                           ((1 + EDGE) / O.AGREEMENT, True), ((1 - EDGE) / O.AGREEMENT, False)])
def test_energy_check_at_its_factor(scale, agrees):
    rising = HAND_RISE_POWER + O.LOAD * TYP.vdd ** 2
    energies = {O.EXTRACTED: {"Arise": rising * scale, "Afall": HAND_FALL_POWER / scale}}
    rise, fall = O.energy_check(energies, O.read_liberty(TABLES), TYP)
    assert rise.liberty == pytest.approx(rising) and fall.liberty == pytest.approx(HAND_FALL_POWER)
    assert rise.agrees == fall.agrees == agrees


def test_comparison_at_another_corner_fails():
    with pytest.raises(O.QcritError, match="slow_1p08V"):
        O.delay_check({O.EXTRACTED: {"Arise": HAND_RISE}}, O.read_liberty(TABLES), SLOW)


# ------------------------------------------------------------------------------
# ngspice: the three cells at tt
# ------------------------------------------------------------------------------

def test_run_against_its_waves(tmp_path):
    """The extracted avr_c2_x1, its schematic and the plain cell in one deck, as the hardening study runs them."""
    extracted_netlist("avr_c2_x1")
    checked = (O.EXTRACTED, O.SCHEMATIC)
    columns = ["v(a)", *(f"v(y_{cell})" for cell in checked), *(f"i(vdd_{cell})" for cell in checked)]
    text = O.deck(TYP, O.read_cells(O.CELLS))
    text = text.replace(f'echo "{O.qcrit.END}"', f"set wr_singlescale\nwrdata waves.txt {' '.join(columns)}\n"
                        f'echo "{O.qcrit.END}"')
    delays, energies = O.results(O.qcrit.run_one(tmp_path, text, init=True), O.CELLS)
    waves = spice.waves(tmp_path / "waves.txt", columns, O.edge(len(O.VECTORS)))
    time = waves["time"]
    arc = O.find_arc("Arise")
    start, end = O.window(arc)

    for cell in checked:
        # A rise from the waves
        delay = (O.c2_study.crossing(time, waves[f"v(y_{cell})"], TYP.vdd / 2, start, True)
                 - O.c2_study.crossing(time, waves["v(a)"], TYP.vdd / 2, start, True))
        assert delays[cell]["Arise"] == pytest.approx(delay, abs=0.5e-12), cell

        # its energy: VDD's charge over the window less the current at its end
        inside = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
        amperes = -np.interp(inside, time, waves[f"i(vdd_{cell})"])
        energy = TYP.vdd * (np.trapezoid(amperes, inside) - amperes[-1] * (end - start))
        assert energies[cell]["Arise"] == pytest.approx(energy, rel=1e-3), cell

    # a rising Y takes at least the load's C V^2 from VDD
    for cell in O.CELLS:
        assert all(energies[cell][name] > O.LOAD * TYP.vdd ** 2 for name in ("Arise", "Brise"))
        assert all(0 < value < 1e-9 for value in delays[cell].values())
