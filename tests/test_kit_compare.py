# ==============================================================================
# test_kit_compare.py  Readers, fanout, checks and FO4 of the kit study
# ==============================================================================

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from avrel import ngspice as runner
from avrel.characterise import cells, jobs, liberty, spice

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

module = importlib.util.spec_from_file_location("kit_compare", ROOT / "benches" / "kit_compare.py")
K = importlib.util.module_from_spec(module)
module.loader.exec_module(K)

STANDIN = CASES / "kit_inv_standin.spice"
LEF     = CASES / "kit_lef_standin.lef"
CHECK   = CASES / "kit_fo4_check.sp"

TYP  = spice.Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
SLOW = spice.Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 125.0, 3.0)
INV  = K.KIT["sg13g2_inv_1"]
BUF  = K.KIT["sg13g2_buf_2"]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def grid_tables(rise_slew=None, fall_slew=None):
    """{edge: tables} in SI units, linear in slew and load; a given slew is the same at every point."""
    slews, loads = np.array(jobs.SLEWS)[:, None], np.array(jobs.LOADS)[None, :]
    found = {}
    for edge, fixed in ((1, rise_slew), (0, fall_slew)):
        slew = np.full((7, 7), fixed) if fixed else 10e-12 + 0.1 * slews + (4e3 + 1e3 * edge) * loads
        found[edge] = {"delay": 15e-12 + 0.3 * slews + (3e3 + 1e3 * edge) * loads, "slew": slew,
                       "energy": (4e-15 - 4.5e-15 * (1 - edge)) + 0 * slews * loads + 1e-15}
    return found


def written_liberty(path, cell, rise, fall, corner=TYP):
    """A Liberty of one kit cell from the characteriser's own writer, with made-up tables."""
    tables = grid_tables()
    found = {(corner.name, cell.name): {
        "arcs": [(arc, tables[arc.edge]) for arc in cells.arcs(cell)],
        "capacitance": {"A": {1: [rise], 0: [fall]}},
        "leakage": [(state.when, (40 + 10 * k) * 1e-12) for k, state in enumerate(cells.states(cell))]}}
    liberty.write(path, corner, [cell.name], found, {cell.name: 5.4432}, "work", K.KIT)
    return path


def document(value, extra=()):
    """A document holding one table with one figure and any extra rows."""
    rows = [["sg13g2_inv_1", "typ_1p2V_3p3V_25C", value], *extra]
    return "\n".join(K.list_table("Table 3. FO4 delay", ["Cell", "Corner", "Delay, rise (ps)"], rows)) + "\n"


def hand_rows(simulate, own=5e-15):
    """Rows of the power check with the simulated power of each point from simulate(point, C)."""
    rows = []
    for point in K.power_points([TYP, SLOW]):
        capacitance, hand = K.hand_power(point, own)
        rows.append({"point": point, "own": own / point.corner.vdd ** 2, "capacitance": capacitance, "hand": hand,
                     "simulated": simulate(point, capacitance)})
    return rows

# ------------------------------------------------------------------------------
# Equal fanout
# ------------------------------------------------------------------------------

def test_fanout_load_is_four_times_the_measured_input_capacitance(tmp_path):
    path = written_liberty(tmp_path / "kit.lib", INV, 3.0e-15, 5.0e-15)
    figures = K.cell_figures(K.read_library(path, [INV.name], TYP), INV, path)
    assert figures["capacitance"] == {1: pytest.approx(3e-15), 0: pytest.approx(5e-15), "mean": pytest.approx(4e-15)}
    assert K.fanout_load(figures) == pytest.approx(16e-15)

    slews = {1: 41e-12, 0: 37e-12}
    made = K.fanout_jobs(TYP, INV, STANDIN, figures, slews, tmp_path / "work")
    assert len(made) == 2
    for job in made:
        arc = next(arc for arc in cells.arcs(INV) if arc.name == job.name)
        [trial] = job.trials
        assert trial.load == pytest.approx(4 * 4e-15)
        assert trial.slew == slews[arc.edge]


@pytest.mark.parametrize("rise, fall", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_fixed_slews_copy_the_driving_edge(rise, fall):
    """An inverter's rise is driven by a like cell's fall and a buffer's rise by its rise."""
    tables = grid_tables(rise, fall)
    assert K.fixed_slews(tables, cells.arcs(INV), 10e-15) == {1: pytest.approx(fall), 0: pytest.approx(rise)}
    assert K.fixed_slews(tables, cells.arcs(BUF), 10e-15) == {1: pytest.approx(rise), 0: pytest.approx(fall)}


def test_fixed_slews_of_linear_tables_match_their_fixed_point():
    tables = grid_tables()
    found = K.fixed_slews(tables, cells.arcs(BUF), 20e-15)
    assert found[1] == pytest.approx((10e-12 + 5e3 * 20e-15) / 0.9, rel=1e-4)


@pytest.mark.parametrize("output, settled", [(50.049e-12, True), (49.951e-12, True), (50.051e-12, False),
                                             (49.949e-12, False)])
def test_slews_settle_within_a_thousandth(output, settled):
    found = {"input": {1: 50e-12, 0: 50e-12}, "slew": {1: output, 0: 50e-12}}
    after = K.settled_slews(found, cells.arcs(INV))
    assert (after is None) is settled
    if not settled:
        assert after == {1: 50e-12, 0: output}


def test_slews_outside_the_grid_fail():
    with pytest.raises(K.StudyError, match="outside the grid"):
        K.bilinear(np.zeros((7, 7)), 1e-12, 10e-15)
    with pytest.raises(K.StudyError, match="outside the grid"):
        K.bilinear(np.zeros((7, 7)), 50e-12, 0.5e-12)

# ------------------------------------------------------------------------------
# Comparison with the committed document
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fresh, passes", [("101.01", False), ("98.99", False), ("100.99", True), ("99.01", True),
                                           ("100.0", True)])
def test_comparison_fails_just_past_one_percent(tmp_path, fresh, passes):
    committed = tmp_path / "kit_compare.rst"
    committed.write_text(document("100.0"))
    if passes:
        K.compare_with(document(fresh), committed)
        return
    with pytest.raises(K.StudyError, match=r"FO4 delay, sg13g2_inv_1, typ_1p2V_3p3V_25C, Delay, rise \(ps\)"):
        K.compare_with(document(fresh), committed)


def test_comparison_names_a_figure_in_one_document_only(tmp_path):
    committed = tmp_path / "kit_compare.rst"
    committed.write_text(document("100.0"))
    extra = [["sg13g2_buf_2", "typ_1p2V_3p3V_25C", "80.0"]]
    with pytest.raises(K.StudyError, match="sg13g2_buf_2, typ_1p2V_3p3V_25C.*not in the committed document"):
        K.compare_with(document("100.0", extra), committed)
    committed.write_text(document("100.0", extra))
    with pytest.raises(K.StudyError, match="sg13g2_buf_2, typ_1p2V_3p3V_25C.*no longer made"):
        K.compare_with(document("100.0"), committed)


def test_comparison_without_a_committed_document_fails(tmp_path):
    with pytest.raises(K.StudyError, match="does not exist"):
        K.compare_with(document("100.0"), tmp_path / "kit_compare.rst")


def test_comparison_of_a_document_without_tables_fails(tmp_path):
    committed = tmp_path / "kit_compare.rst"
    committed.write_text("Avrel against the kit\n")
    with pytest.raises(K.StudyError, match="no table figure"):
        K.compare_with(document("100.0"), committed)

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_kit_netlist_names_the_cell(tmp_path):
    (tmp_path / "sg13g2_inv_1.spice").write_text(STANDIN.read_text())
    assert K.netlists(["sg13g2_inv_1"], tmp_path, "extract") == {"sg13g2_inv_1": tmp_path / "sg13g2_inv_1.spice"}
    with pytest.raises(K.StudyError, match="sg13g2_buf_2: no extracted netlist"):
        K.netlists(["sg13g2_inv_1", "sg13g2_buf_2"], tmp_path, "extract")


def test_netlist_without_the_cell_names_it(tmp_path):
    (tmp_path / "sg13g2_buf_2.spice").write_text(STANDIN.read_text())
    with pytest.raises(K.StudyError, match="sg13g2_buf_2: .*0 .subckt lines"):
        K.netlists(["sg13g2_buf_2"], tmp_path, "extract")


def test_missing_lef_names_the_cell(tmp_path):
    assert K.macro_size(LEF, "sg13g2_inv_1") == (1.44, 3.78)
    with pytest.raises(K.StudyError, match="sg13g2_buf_2: .*0 MACRO sg13g2_buf_2"):
        K.macro_size(LEF, "sg13g2_buf_2")
    with pytest.raises(K.StudyError, match="avr_buf_x2: no LEF"):
        K.macro_size(tmp_path / "avr_buf_x2.lef", "avr_buf_x2")


def test_garbled_lef_names_the_cell(tmp_path):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(LEF.read_text().replace("END sg13g2_inv_1\n", ""))
    with pytest.raises(K.StudyError, match="sg13g2_inv_1: "):
        K.macro_size(garbled, "sg13g2_inv_1")


def test_garbled_liberty_names_the_cell(tmp_path):
    path = written_liberty(tmp_path / "kit.lib", INV, 3e-15, 3e-15)
    path.write_text(path.read_text().replace("pin (A) {", "pin (A) {{", 1))
    with pytest.raises(K.StudyError, match="sg13g2_inv_1: .*kit.lib: line"):
        K.read_library(path, [INV.name], TYP)


def test_liberty_without_a_table_names_the_cell(tmp_path):
    path = written_liberty(tmp_path / "kit.lib", INV, 3e-15, 3e-15)
    text = path.read_text()
    start = text.index("        fall_power (energy_7x7) {")
    path.write_text(text[:start] + text[text.index("        }\n", start) + len("        }\n"):])
    library = K.read_library(path, [INV.name], TYP)
    with pytest.raises(K.StudyError, match="sg13g2_inv_1 in .*fall_power: 0 found"):
        K.cell_figures(library, INV, path)


def test_liberty_of_the_other_corner_names_the_cell(tmp_path):
    path = written_liberty(tmp_path / "kit.lib", INV, 3e-15, 3e-15, SLOW)
    with pytest.raises(K.StudyError, match="sg13g2_inv_1: .*not of the corner typ_1p2V_3p3V_25C"):
        K.read_library(path, [INV.name], TYP)


@pytest.mark.parametrize("log", ["", "power = abc\n", "power = 1e-6\npower = 2e-6\n", "power = -1e-6\n"])
def test_garbled_power_log_names_the_cell(log):
    point = K.power_points([TYP, SLOW])[0]
    with pytest.raises(K.StudyError, match="avr_inv_x1 power at the base point"):
        K.power_read(log, point, "avr_inv_x1")
    assert K.power_read("power = 6.1e-06\n", point, "avr_inv_x1") == pytest.approx(6.1e-6)


def test_netlist_figures_of_the_stand_in():
    found = K.netlist_figures(STANDIN, INV)
    assert found["gate"] == pytest.approx(1.86e-6)
    assert found["input wire"] == pytest.approx(0.35e-15)
    assert found["output wire"] == pytest.approx(0.35e-15)
    assert found["output diffusion"] == pytest.approx(1.26e-12)
    assert found["output width"] == pytest.approx(1.86e-6)
    assert found["stage"] is None


def test_netlist_figures_of_a_buffer_give_its_first_stage():
    found = K.netlist_figures(CASES / "kit_buf_standin.spice", BUF)
    assert found["gate"] == pytest.approx(1.64e-6)
    assert found["output width"] == pytest.approx(1.86e-6)
    assert found["stage"] == pytest.approx(1.86 / 1.64)
    assert found["input wire"] == pytest.approx(0.25e-15)
    assert found["output wire"] == pytest.approx(0.7e-15)
    assert found["output diffusion"] == pytest.approx(0.35e-12)

# ------------------------------------------------------------------------------
# Hand check of the power
# ------------------------------------------------------------------------------

def test_hand_check_passes_the_first_order_power():
    K.hand_check(hand_rows(lambda point, c: c * point.corner.vdd ** 2 * point.frequency))


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.0101, 0.9899])
def test_hand_check_fails_a_factor(factor):
    with pytest.raises(K.StudyError, match="base"):
        K.hand_check(hand_rows(lambda point, c: factor * c * point.corner.vdd ** 2 * point.frequency))


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_hand_check_passes_just_inside(factor):
    K.hand_check(hand_rows(lambda point, c: factor * c * point.corner.vdd ** 2 * point.frequency))


def test_hand_check_fails_v_in_place_of_v_squared():
    with pytest.raises(K.StudyError, match="slow corner"):
        K.hand_check(hand_rows(lambda point, c: c * point.corner.vdd * point.frequency))


def test_hand_check_fails_swapped_loads():
    """Each simulated power takes the other point's load."""
    def swapped(point, c):
        other = 2 * K.POWER_LOAD if point.load == K.POWER_LOAD else K.POWER_LOAD
        return (c - point.load + other) * point.corner.vdd ** 2 * point.frequency
    with pytest.raises(K.StudyError, match="double C"):
        K.hand_check(hand_rows(swapped))


def test_hand_check_fails_swapped_frequency_and_load():
    """P = a V^2 f C with f and C of the base point exchanged in scale, so doubling one doubles the other."""
    def swapped(point, c):
        f = point.frequency * (point.load / K.POWER_LOAD)
        load = point.load * (point.frequency / K.POWER_FREQUENCY)
        return (c - point.load + load) * point.corner.vdd ** 2 * f
    with pytest.raises(K.StudyError, match="double f"):
        K.hand_check(hand_rows(swapped))

# ------------------------------------------------------------------------------
# Second simulation of the FO4 delay of sg13g2_inv_1 at tt
# ------------------------------------------------------------------------------

def committed_figure(figures, table, row, column):
    key = (table, row, column)
    if key not in figures:
        pytest.fail(f"{K.shown(K.DOCUMENT)} gives no figure {'; '.join(key)}")
    return float(figures[key])


@pytest.fixture(scope="module")
def fo4_check(tmp_path_factory):
    """The committed FO4 figures of sg13g2_inv_1 at tt and the hand-written deck's delays, on a netlist that the
    study's own extraction writes; the run fails where the netlist is missing."""
    folder = tmp_path_factory.mktemp("kit_fo4")
    [netlist] = K.netlists(["sg13g2_inv_1"], K.extract_kit(["sg13g2_inv_1"], folder), "signoff extract").values()
    figures = K.tables_of(K.DOCUMENT.read_text(), K.shown(K.DOCUMENT))
    row = f"sg13g2_inv_1, {TYP.name}"
    point = "Input capacitance and FO4 point"
    reported = {"capacitance": committed_figure(figures, point, row, "Capacitance (fF)") * 1e-15,
                "slew_rise": committed_figure(figures, point, row, "Input slew, output fall (ps)") * 1e-12,
                "slew_fall": committed_figure(figures, point, row, "Input slew, output rise (ps)") * 1e-12,
                "rise": committed_figure(figures, "FO4 delay, slew and energy", row, "Delay, rise (ps)") * 1e-12,
                "fall": committed_figure(figures, "FO4 delay, slew and energy", row, "Delay, fall (ps)") * 1e-12}

    check = folder / "check"
    check.mkdir()
    (check / "sg13g2_inv_1.spice").write_text(netlist.read_text())
    front = [f"* {CHECK.name} at the committed FO4 point",
             f".param ramp_rise={reported['slew_rise'] / 0.6:.6g} ramp_fall={reported['slew_fall'] / 0.6:.6g} "
             f"load={4 * reported['capacitance']:.6g}"]
    log = runner.run(check, "\n".join(front + CHECK.read_text().split("\n")[1:]), CHECK.name)
    assert runner.errors(log) == []
    names = ("capacitor_rise", "capacitor_fall", "copies_rise", "copies_fall")
    hand = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in names}
    return reported, hand


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fo4_delay_against_a_hand_written_deck(fo4_check, edge):
    reported, hand = fo4_check
    print(f"sg13g2_inv_1 FO4 {edge} at tt: {reported[edge] * 1e12:.2f} ps reported, "
          f"{hand[f'capacitor_{edge}'] * 1e12:.2f} ps by the hand-written deck into four input capacitances")
    assert hand[f"capacitor_{edge}"] == pytest.approx(reported[edge], rel=0.02)


# The load of four copies of the cell is smaller at the 50 % point than four
# times the pin capacitance, which is the charge of a whole swing, so the
# delay into four copies lies about 15 % below the reported FO4 delay. It
# stands as the listed miss case:kit_fo4_copies, and strict makes a pass fail
# until that row is removed.
COPIES_MISS = pytest.mark.xfail(reason="listed miss case:kit_fo4_copies", strict=True)


@pytest.mark.parametrize("edge", [pytest.param("rise", marks=COPIES_MISS), pytest.param("fall", marks=COPIES_MISS)])
def test_fo4_delay_against_four_copies(fo4_check, edge):
    reported, hand = fo4_check
    print(f"sg13g2_inv_1 FO4 {edge} at tt: {reported[edge] * 1e12:.2f} ps reported, "
          f"{hand[f'copies_{edge}'] * 1e12:.2f} ps by the hand-written deck into four copies of itself")
    assert hand[f"copies_{edge}"] == pytest.approx(reported[edge], rel=0.05)


def test_run_outside_a_git_tree_fails(tmp_path, monkeypatch):
    # make test puts TMPDIR under build/, inside the project's own work tree
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    monkeypatch.setattr(K, "ROOT", tmp_path)
    with pytest.raises(K.StudyError, match="git could not name the commit"):
        K.commit()
