# ==============================================================================
# test_qcrit.py  Search, readers and hand check of the critical charge
# ==============================================================================

import dataclasses
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from avrel import ngspice, qcrit as Q
from avrel.characterise import spice
from test_lsup_benches import NUMBER, SpiceError, extracted_netlist, ngspice as run_deck

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "qcrit_standin.sp"
CELL    = CASES / "qcrit_cell.spice"
PLAIN   = ROOT / "benches" / "c2_plain.sp"
BENCH   = ROOT / "benches" / "qcrit.py"

module = importlib.util.spec_from_file_location("qcrit_bench", BENCH)
B = importlib.util.module_from_spec(module)
module.loader.exec_module(B)

TYP  = spice.Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 25.0, 3.3)
VDD  = TYP.vdd
EDGE = Q.SHARE * VDD

# ------------------------------------------------------------------------------
# Search rule
# ------------------------------------------------------------------------------

def simulate(search, threshold):
    """The history of a search on a figure that fails from threshold on."""
    history = []
    while (value := Q.following(search, history)) is not None:
        history.append((value, value >= threshold))
        assert len(history) < 20
    return history


def test_search_brackets_the_threshold():
    search = Q.Search(1e-16, 1e-12, 5e-15)
    history = simulate(search, 8.3e-15)
    found = Q.outcome(search, history)
    assert found.kind == "bracket" and found.converged
    assert found.low < 8.3e-15 <= found.high
    assert [value for value, _ in history[:4]] == [1e-16, 1e-12, 5e-15, 1e-14]
    assert "8." in Q.charge_text(found) and "Qm" not in Q.charge_text(found)


def test_search_halves_from_the_start():
    search = Q.Search(1e-16, 1e-12, 5e-15)
    history = simulate(search, 1e-15)
    assert [value for value, _ in history[2:5]] == [5e-15, 2.5e-15, 1.25e-15]


def test_search_ends():
    search = Q.Search(1e-16, 1e-12, 5e-15)
    low = Q.outcome(search, simulate(search, 0.5e-16))
    high = Q.outcome(search, simulate(search, 2e-12))
    assert (low.kind, len(simulate(search, 0.5e-16))) == ("low fails", 1)
    assert (high.kind, len(simulate(search, 2e-12))) == ("high holds", 2)
    assert Q.charge_text(low) == "upset at Qmin (0.1 fC)"
    assert Q.charge_text(high) == "no upset up to Qmax (1 pC)"
    assert Q.middle(low) is None and Q.middle(high) is None
    assert Q.restored(low) is None and Q.restored(high) == 1e-12


# bracket 10 to 9.51 is 4.9 % of its top, 10 to 9.49 is 5.1 %
@pytest.mark.parametrize("lo, stops", [(9.51, True), (9.49, False)])
def test_search_stops_at_the_tolerance(lo, stops):
    search = Q.Search(1.0, 100.0, 10.0)
    history = [(1.0, False), (100.0, True), (10.0, True), (lo, False)]
    assert (Q.following(search, history) is None) == stops
    if not stops:
        assert Q.following(search, history) == pytest.approx((lo + 10.0) / 2)


def test_search_stops_after_eight_steps():
    search = Q.Search(1e-16, 1e-12, 1e-15)
    history = simulate(search, 0.7e-12)
    found = Q.outcome(search, history)
    assert len(history) == 2 + Q.STEPS
    assert Q.following(search, history[:-1]) is not None
    assert found.steps == 8 and not found.converged
    assert "wider than 5 % after 8 steps" in Q.charge_text(found)


def test_ends_within_the_tolerance_stop_the_search():
    search = Q.Search(0.98, 1.02, 10.0)
    history = simulate(search, 1.0)
    assert len(history) == 2 and Q.outcome(search, history).kind == "bracket"


@pytest.mark.parametrize("history", [
    [(1e-16, False), (1e-12, True), (6e-15, True)],
    [(1e-16, False), (1e-12, True)],
    [(1e-16, True), (1e-12, True)],
    [(1e-12, True)],
    [],
])
def test_history_off_the_rule_fails(history):
    with pytest.raises(Q.QcritError):
        Q.outcome(Q.Search(1e-16, 1e-12, 5e-15), history)


def test_start_outside_the_ends_is_the_middle():
    assert Q.Search(1.0, 3.0, 5.0).first == 2.0
    with pytest.raises(Q.QcritError):
        Q.Search(2.0, 1.0, 1.5)

# ------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------

def dip(depth):
    """Y at 1.2 V dipping linearly by depth from 3 ns to a point at 3.1 ns and back by 3.2 ns."""
    time = np.array([0, 3e-9, 3.1e-9, 3.2e-9, 8e-9])
    return time, np.array([VDD, VDD, VDD - depth, VDD, VDD])


@pytest.mark.parametrize("depth, width", [(0.24, 100e-12), (EDGE, 0.0), (EDGE * 1.01, 200e-12 * 0.01 / 1.01)])
def test_glitch(depth, width):
    found = Q.glitch(*dip(depth), 1, VDD, 2.9e-9, 8e-9)
    assert found.peak == pytest.approx(depth)
    assert found.width == pytest.approx(width, abs=1e-18)


def test_glitch_of_a_low_y():
    time, volts = dip(0.24)
    found = Q.glitch(time, VDD - volts, 0, VDD, 0, 8e-9)
    assert (found.peak, found.width) == (pytest.approx(0.24), pytest.approx(100e-12))


def test_glitch_needs_points():
    with pytest.raises(Q.QcritError):
        Q.glitch(*dip(0.24), 1, VDD, 9e-9, 10e-9)

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_netlist_reads_devices_and_junctions():
    cell = Q.read_netlist(CELL, "qcrit_cell")
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in cell.devices] == ["X0", "X1", "XMN2", "X3", "X4", "X5"]
    assert cell.devices[2].params == ("w=0.3u", "l=0.13u") and cell.devices[1].params == ("w=0.5u", "l=0.13u")
    assert cell.inner == {"n1", "ns", "ps"}
    assert cell.junctions() == {"n1": (Q.UP, Q.DOWN), "ns": (Q.DOWN,), "ps": (Q.UP,), "y": (Q.UP, Q.DOWN)}
    text = cell.text(("n1", "ps"))
    assert text.splitlines()[0] == ".subckt qcrit_cell A Y VDD VSS n1 ps"
    assert "X1 n1 A VDD VDD sg13_lv_pmos w=0.5u  l=0.13u" in text
    assert "XMN2 ns Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in text
    assert "Cw0 n1 Y 1e-16" in text and text.endswith(".ends qcrit_cell")


def test_every_struck_node_and_sense():
    cell = Q.read_netlist(CELL, "qcrit_cell")
    assert Q.single_targets(cell) == [("n1", Q.UP), ("n1", Q.DOWN), ("ns", Q.DOWN), ("ps", Q.UP), ("y", Q.UP),
                                      ("y", Q.DOWN)]
    assert Q.single_targets(cell, ["PS"]) == [("ps", Q.UP)]


@pytest.mark.parametrize("node", ["n9", "a", "vdd"])
def test_node_that_does_not_exist_fails(node):
    cell = Q.read_netlist(CELL, "qcrit_cell")
    with pytest.raises(Q.QcritError, match=f"no net {node} with a drain or source"):
        Q.single_targets(cell, [node])
    if node == "n9":
        with pytest.raises(Q.QcritError, match="no inner net n9"):
            cell.text(("n9",))


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 n1 Y 1e-16", "Cw0 n1 Y", "no MOS device, capacitor or resistor"),
    ("X5 Y n1 ns VSS sg13_lv_nmos", "X5 Y n1 ns VSS inv_sub", "no MOS device, capacitor or resistor"),
    (".ends qcrit_cell", "", "no .ends"),
    (".subckt qcrit_cell", ".subckt other_cell", "no subcircuit qcrit_cell"),
    ("X4 ps n1", "X3 ps n1", "names a device twice"),
    ("X4 ps n1", "X4 p#s n1", "cannot name"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = CELL.read_text()
    assert old in text
    path = tmp_path / "cell.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(Q.QcritError, match=message):
        Q.read_netlist(path, "qcrit_cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Q.QcritError, match="missing.spice"):
        Q.read_netlist(tmp_path / "missing.spice", "qcrit_cell")


def test_ports_and_state_nodes_must_match():
    cell = Q.read_netlist(CELL, "qcrit_cell")
    with pytest.raises(Q.QcritError, match="ports"):
        Q.check_ports(cell, Q.c_element("qcrit_cell", ["N1"]))
    storage = Q.Storage("qcrit_cell", ("A",), ("Y",), ("n7",), ())
    with pytest.raises(Q.QcritError, match="no state node n7"):
        Q.check_ports(cell, storage)

# ------------------------------------------------------------------------------
# Levels, capacitance and blocks
# ------------------------------------------------------------------------------

def plain():
    return Q.read_netlist(PLAIN, "c2_plain"), Q.c_element("c2_plain", ["Z"])


def levels_log(storage, edit=None):
    """A levels log of the plain cell: Z holds !Y, PS and NS as the inputs leave them."""
    lines = []
    for index, state in enumerate(storage.states):
        y = state.outputs[0]
        values = {"ns": 0.0, "ps": VDD, "z": (1 - y) * VDD, "y": y * VDD}
        if edit and edit[0] == index:
            values[edit[1]] = edit[2]
        lines.append(f"point state = {index} " + " ".join(f"{net} = {volts:.6g}" for net, volts in values.items()))
    return "\n".join(lines + [Q.END]) + "\n"


def test_levels_read_every_state():
    netlist, storage = plain()
    held = Q.levels(levels_log(storage), netlist, storage, VDD)
    assert len(held) == 6 and held[1]["z"] == 0.0 and held[0]["z"] == VDD


@pytest.mark.parametrize("net, volts, good", [("z", VDD - EDGE, True), ("z", VDD - EDGE * 1.01, False),
                                              ("z", 0.5 * VDD, False), ("y", EDGE, True),
                                              ("y", EDGE * 1.01, False)])
def test_state_levels_just_past_the_limit(net, volts, good):
    netlist, storage = plain()
    text = levels_log(storage, (0, net, volts))
    if good:
        Q.levels(text, netlist, storage, VDD)
    else:
        with pytest.raises(Q.QcritError, match="c2_plain"):
            Q.levels(text, netlist, storage, VDD)


@pytest.mark.parametrize("edit", ["drop", "garble", "cut", "error", "net"])
def test_levels_fail_on_a_bad_log(edit):
    netlist, storage = plain()
    text = levels_log(storage)
    text = {"drop": re.sub(r"(?m)^point state = 3 .*\n", "", text),
            "garble": text.replace("z = ", "z = 1.2.", 1),
            "cut": text.replace(Q.END, ""),
            "error": "Error: no such vector z\n" + text,
            "net": text.replace(" ns = ", " nx = ", 1)}[edit]
    with pytest.raises(Q.QcritError):
        Q.levels(text, netlist, storage, VDD)


def capacitance_log(copies, storage, held, level=None, farads="5e-15"):
    lines = []
    for k, (index, node) in copies.items():
        values = {net: held[index][net] for net in storage.checked}
        if level is not None and k == 0:
            values["z"] = level
        lines += [f"point copy = {k} " + " ".join(f"{net} = {volts:.6g}" for net, volts in values.items()),
                  f"point copy = {k} farads = {farads}"]
    return "\n".join(lines + [Q.END]) + "\n"


@pytest.mark.parametrize("level, farads, good", [(VDD - EDGE, "5e-15", True), (VDD - EDGE * 1.01, "5e-15", False),
                                                 (None, "-5e-15", False), (None, "5e-15f", False)])
def test_capacitance_copy_must_hold_its_state(level, farads, good):
    netlist, storage = plain()
    held = Q.levels(levels_log(storage), netlist, storage, VDD)
    copies, text = Q.capacitance_deck("c", "* header", VDD, netlist, storage, held, ["z", "y"])
    assert copies[0] == (0, "z") and ".nodeset v(ns_c0)=0 v(ps_c0)=1.2 v(z_c0)=1.2 v(y_c0)=0" in text
    log = capacitance_log(copies, storage, held, level, farads)
    if good:
        assert Q.capacitances(log, copies, storage, held, VDD)[(0, "z")] == pytest.approx(5e-15)
    else:
        with pytest.raises(Q.QcritError):
            Q.capacitances(log, copies, storage, held, VDD)


@pytest.mark.parametrize("first, second", [(4e-15, 9e-15), (9e-15, 4e-15)])
def test_pair_strikes_each_node_away_from_its_level(first, second):
    storage = Q.c_element("avr_c2_x1", ["N1", "N2", "N3", "N4"])
    held = [{"n1": (1 - s.outputs[0]) * VDD, "n2": s.outputs[0] * VDD, "n3": (1 - s.outputs[0]) * VDD,
             "n4": s.outputs[0] * VDD, "y": s.outputs[0] * VDD} for s in storage.states]
    caps = {(index, node): (first if node == "n1" else second) for index in range(6) for node in ("n1", "n2")}
    blocks, plans = Q.pair_blocks(storage, ("n1", "n2"), held, caps, VDD)
    assert [plan[0] for plan in plans] == [0, 1, 2, 3]
    assert [block.signs for block in blocks] == [(Q.DOWN, Q.UP), (Q.UP, Q.DOWN)] * 2
    assert all(block.search.start == pytest.approx(4e-15 * VDD) for block in blocks)


def test_single_blocks_cover_every_state_and_sense():
    netlist, storage = plain()
    held = Q.levels(levels_log(storage), netlist, storage, VDD)
    caps = {(index, "z"): 5e-15 for index in range(6)}
    blocks, plans = Q.single_blocks(storage, "z", (Q.UP, Q.DOWN), held, caps, VDD)
    assert len(blocks) == 12 and plans[0] == (0, ("z",), (Q.UP,)) and plans[1] == (0, ("z",), (Q.DOWN,))
    assert blocks[0].checks == (("z", 1), ("y", 0)) and blocks[2].checks == (("z", 0), ("y", 1))

# ------------------------------------------------------------------------------
# Search logs
# ------------------------------------------------------------------------------

def z_block():
    return Q.Block((0, 0), (0, 1), (("z", 1), ("y", 0)), Q.searched(Q.QMIN, Q.QMAX, 6e-15))


def search_log(block, threshold, fails_of=None):
    """The log of a block's search on a figure that fails from threshold on, its levels written to match."""
    lines = []
    for run, (value, fails) in enumerate(simulate(block.search, threshold)):
        flag = fails if fails_of is None else fails_of(run, fails)
        levels = " ".join(f"m_{n.lower()} = {(1 - level if fails else level) * VDD:.6g}" for n, level in block.checks)
        lines.append(f"point block = 0 run = {run} value = {value:.6g} fails = {int(flag)} {levels}")
    return "\n".join(lines + [Q.END]) + "\n"


def test_search_log_reads():
    block = z_block()
    [(found, runs)] = Q.search_results(search_log(block, 8.3e-15), [block], VDD).values()
    assert found.kind == "bracket" and found.low < 8.3e-15 <= found.high
    assert len(runs) == 2 + found.steps


@pytest.mark.parametrize("edit", ["decision", "step", "short", "garble", "cut", "order", "missing"])
def test_search_log_fails(edit):
    block = z_block()
    text = search_log(block, 8.3e-15, (lambda run, fails: not fails if run == 3 else fails)
                      if edit == "decision" else None)
    lines = text.splitlines()
    if edit == "step":
        lines[3] = re.sub(r"value = \S+", "value = 9e-15", lines[3])
    if edit == "short":
        del lines[-2]
    if edit == "garble":
        lines[2] = lines[2].replace("fails = ", "fails = 1x")
    if edit == "cut":
        lines = lines[:-1]
    if edit == "order":
        lines[2], lines[3] = lines[3], lines[2]
    if edit == "missing":
        lines[2] = re.sub(r" m_y = \S+", "", lines[2])
    with pytest.raises(Q.QcritError):
        Q.search_results("\n".join(lines) + "\n", [block], VDD)

# ------------------------------------------------------------------------------
# ngspice: stand-in search and pulse
# ------------------------------------------------------------------------------

# node capacitance of the stand-in and its upset charge 0.1 cz VDD
CZ = 10e-15
QC = 0.1 * CZ * VDD


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """One stand-in deck with the full search, both end cases and the 10 % limit just inside and outside.
    The search starts at twice the upset charge, about where the plain cell's start lies."""
    cases = {"search": (CZ, Q.searched(Q.QMIN, Q.QMAX, 2 * QC)),
             "low": (0.5e-15, Q.searched(Q.QMIN, Q.QMAX, 0.5e-15 * VDD)),
             "high": (20e-12, Q.searched(Q.QMIN, Q.QMAX, 20e-12 * VDD)),
             "limit": (CZ, Q.searched(0.98 * QC, 1.02 * QC, QC))}
    blocks = [Q.Block((0, 0), (0, 1), (("Z", 1), ("Y", 0)), search, (Q.DOWN,), (("cz", cz),))
              for cz, search in cases.values()]
    body = [STANDIN.read_text(), "xdut a b y vdd vss z c2_standin", f"cload y 0 {Q.LOAD:g}", Q.pulse("z")]
    text = Q.search_deck("qcrit stand-in", spice.header(TYP), VDD, body, ("a", "b"), "charge", blocks,
                         Q.STRIKE_AT + Q.SETTLE, ("z", "y"), {"cz": CZ})
    log = Q.run_one(tmp_path_factory.mktemp("standin"), text, init=True)
    found = Q.search_results(log, blocks, VDD)
    return {case: found[k] for k, case in enumerate(cases)}


@pytest.mark.xdist_group("qcrit_standin")
def test_standin_search_finds_the_upset_charge(standin):
    found, runs = standin["search"]
    assert found.kind == "bracket" and found.converged
    assert found.low < QC * 1.001 and found.high > QC * 0.999
    assert (found.high - found.low) / found.high <= Q.TOLERANCE


@pytest.mark.xdist_group("qcrit_standin")
def test_standin_ends(standin):
    assert standin["low"][0].kind == "low fails" and len(standin["low"][1]) == 1
    assert standin["high"][0].kind == "high holds" and len(standin["high"][1]) == 2


@pytest.mark.xdist_group("qcrit_standin")
def test_standin_ten_percent_limit(standin):
    found, runs = standin["limit"]
    assert [(line["value"], line["fails"]) for line in runs] == [(pytest.approx(0.98 * QC, rel=1e-5), 0),
                                                                 (pytest.approx(1.02 * QC, rel=1e-5), 1)]
    assert runs[0]["m_z"] == pytest.approx(VDD - 0.098 * VDD, rel=1e-3)


@pytest.mark.parametrize("index, sign, volts", [(0, Q.DOWN, -1.0), (1, Q.UP, 1.0)])
def test_pulse_charge_and_direction(tmp_path, index, sign, volts):
    text = "\n".join(["* qcrit pulse into 1 pF", f".param charge={Q.QMAX:g} sign{index}={sign}", Q.pulse("m", index),
                      "cm m 0 1p", ".control", "tran 1p 4n", "meas tran vm find v(m) at=4n",
                      'echo "point vm = $&vm"', f'echo "{Q.END}"', ".endc", ".end"])
    [found] = Q.points(Q.run_one(tmp_path, text, init=True), ("vm",))
    assert found["vm"] == pytest.approx(volts, rel=0.01)

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_hand_charge_by_hand():
    # 5 fF, 0.6 V and 40 uA: Q settles where Q = 3 fC + 40 uA (50 ps ln(Q / 45 ps / 40 uA) + 50 ps)
    charge = Q.hand_charge(5e-15, 0.6, 40e-6)
    outrun = 50e-12 * np.log(charge / 45e-12 / 40e-6)
    assert charge == pytest.approx(3e-15 + 40e-6 * (outrun + 50e-12), rel=1e-9)
    assert 7.5e-15 < charge < 8.5e-15
    assert Q.hand_charge(5e-15, 0.6, 1e-9) == pytest.approx(3e-15 + 1e-9 * 50e-12 * (1 + np.log(
        Q.hand_charge(5e-15, 0.6, 1e-9) / 45e-12 / 1e-9)), rel=1e-9)
    with pytest.raises(Q.QcritError):
        Q.hand_charge(5e-15, 0.6, 0.0)


# The keeper MKP of the plain cell at VDD/2, gate low as it holds Z high
KEEPER = """* keeper current of c2_plain at VDD/2
{header}
{device}
vdd vdd 0 {vdd}
vz z 0 {half}
.control
op
let amps = i(vz)
echo "point amps = $&amps"
echo "{end}"
.endc
.end
"""


def test_plain_upset_charge_against_the_hand_calculation(tmp_path):
    """Z of the plain cell in the hold state A = 0, B = 1, Y = 0 at tt: the search against C VDD/2 plus the
    keeper's current over the pulse, within a factor of 1.4 either way, so that a factor of 2 fails."""
    netlist, storage = plain()
    storage = dataclasses.replace(storage, states=storage.states[:1])
    found = Q.campaign(storage, netlist, spice.header(TYP), VDD, tmp_path / "plain", 1, True, ["z"], False)
    [down] = [strike for strike in found.single if strike.signs == (Q.DOWN,)]
    assert down.outcome.kind == "bracket" and down.outcome.converged

    keeper = next(device for device in netlist.devices if device.name == "XMKP")
    assert (keeper.drain, keeper.gate) == ("z", "y")
    device = " ".join(["XMKP z 0 vdd vdd", keeper.model, *keeper.params])
    log = Q.run_one(tmp_path / "keeper", KEEPER.format(header=spice.header(TYP), device=device, vdd=VDD,
                                                      half=VDD / 2, end=Q.END), init=True)
    [point] = Q.points(log, ("amps",))
    amps = point["amps"]
    assert amps > 1e-6

    hand = Q.hand_charge(found.caps[(0, "z")], VDD / 2, amps)
    ratio = hand / Q.middle(down.outcome)
    assert 1 / 1.4 < ratio < 1.4, f"hand {hand * 1e15:.2f} fC against {Q.middle(down.outcome) * 1e15:.2f} fC"

# ------------------------------------------------------------------------------
# Second simulation on the extracted avr_c2_x1
# ------------------------------------------------------------------------------

HARDENING  = ROOT / "doc" / "hardening.rst"
SHOWN      = "doc/hardening.rst"
EXTRACTED  = ROOT / "build" / "extracted"
PAIR_CHECK = CASES / "qcrit_pair_check.sp"
PORTS      = ("A", "B", "Y", "VDD", "VSS")
STATE      = "A = 0, B = 1, Y = 1"
HELD       = {"n1": 0, "n2": 1, "n3": 0, "n4": 1, "y": 1}
ONE_PC     = 1e-12
BRACKET    = re.compile(r"(\d+(?:\.\d+)?) to (\d+(?:\.\d+)?)")

# signed charges of the hand-written deck: a positive charge pulls its node down
DOWN, UP = 1, -1


class TableError(Exception):
    pass


def list_table(text, number):
    """(title, rows) of the list-table numbered number in an RST text, each row a list of cell texts."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith(f".. list-table:: Table {number}. ")]
    if len(starts) != 1:
        raise TableError(f"{SHOWN}: {len(starts)} tables numbered {number}, not one")
    title, rows = lines[starts[0]].split("::", 1)[1].strip(), []
    for line in lines[starts[0] + 1:]:
        if not line.strip() or line.startswith("   :"):
            continue
        if not line.startswith("   "):
            break
        if match := re.fullmatch(r"   \* - (.*)", line):
            rows.append([match[1].strip()])
        elif (match := re.fullmatch(r"     - (.*)", line)) and rows:
            rows[-1].append(match[1].strip())
        else:
            raise TableError(f"{SHOWN}: Table {number} has an unreadable line {line!r}")
    if len(rows) < 2:
        raise TableError(f"{SHOWN}: Table {number} has no rows")
    return title, rows


def committed_entry(text, number, row, column):
    """(title, entry) of the row whose first cells are row, under the column head column."""
    title, rows = list_table(text, number)
    head = rows[0]
    if head.count(column) != 1:
        raise TableError(f"{SHOWN}: Table {number} has no column {column}")
    found = [cells for cells in rows[1:] if tuple(cells[:len(row)]) == tuple(row)]
    if len(found) != 1:
        raise TableError(f"{SHOWN}: Table {number} has {len(found)} rows {' '.join(row)}, not one")
    if len(found[0]) != len(head):
        raise TableError(f"{SHOWN}: Table {number} row {' '.join(row)} has {len(found[0])} cells, not {len(head)}")
    return title, found[0][head.index(column)]


def bracket_of(entry):
    """(low, high) in coulombs of an entry 'low to high' in fC."""
    match = BRACKET.fullmatch(entry)
    if not match:
        raise TableError(f"{SHOWN}: the entry {entry!r} is no bracket 'low to high' in fC")
    return float(match[1]) * 1e-15, float(match[2]) * 1e-15


def document():
    if not HARDENING.is_file():
        raise TableError(f"{HARDENING} does not exist")
    return HARDENING.read_text()


def with_state_nodes(text):
    """The extracted avr_c2_x1 with n1 to n4 added to the ports of its .subckt line, by editing that line alone."""
    found = re.findall(r"(?im)^\.subckt\s+avr_c2_x1\s+(.*)$", text)
    if len(found) != 1:
        raise SpiceError(f"the netlist has {len(found)} .subckt lines of avr_c2_x1, not one")
    if tuple(port.upper() for port in found[0].split()) != PORTS:
        raise SpiceError(f"avr_c2_x1 has the ports {found[0].strip()}, not {' '.join(PORTS)}")
    nets = {word.lower() for line in text.splitlines() if line[:1].lower() in ("x", "m")
            for word in line.split()[1:5]}
    if missing := [node for node in HELD if node != "y" and node not in nets]:
        raise SpiceError(f"avr_c2_x1 has no state node {' '.join(missing)}")
    return re.sub(r"(?im)^(\.subckt\s+avr_c2_x1\s+.*?)\s*$", r"\1 n1 n2 n3 n4", text, count=1)


def strike(folder, netlist, qn1, qn2):
    """{before_net, after_net, least_y: volts} of the hand-written deck with the charges qn1 and qn2."""
    folder.mkdir()
    (folder / "avr_c2_x1_nodes.spice").write_text(with_state_nodes(netlist))
    (folder / "charges.spice").write_text(f".param qn1={qn1:.6e} qn2={qn2:.6e}\n")
    log = run_deck(PAIR_CHECK.read_text(), folder)
    names = [f"{phase}_{net}" for phase in ("before", "after") for net in HELD] + ["least_y"]
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})\b", log)
        if not match:
            raise SpiceError(f"the log in {folder} gives no {name}")
        found[name] = float(match[1])
    return found


def flipped(found):
    """The state nodes and Y that lie more than 10 % of VDD off their levels 5 ns after the strike; SpiceError
    where the cell was not in the hold state before it."""
    for net, level in HELD.items():
        if abs(found[f"before_{net}"] - level * VDD) > EDGE:
            raise SpiceError(f"{net} lies at {found[f'before_{net}']:.3f} V before the strike, off the hold state")
    return [net for net, level in HELD.items() if abs(found[f"after_{net}"] - level * VDD) > EDGE]


def levels_text(found):
    return ", ".join(f"{net.upper()} {found[f'after_{net}']:.3f} V" for net in HELD)


# Struck each toward its own level at 1.1 times the upper end, the cell
# holds, so a swapped sense in the deck would fail the second case.
@pytest.mark.parametrize("senses, end, factor, upsets", [
    ((UP, DOWN), 0, 0.9, False),
    ((UP, DOWN), 1, 1.1, True),
    ((DOWN, UP), 1, 1.1, False),
], ids=["away-0.9-low", "away-1.1-high", "toward-1.1-high"])
def test_pair_strike_on_the_extracted_cell_against_table_10(tmp_path, senses, end, factor, upsets):
    """N1 and N2 of the extracted avr_c2_x1 struck together in the hold state A = 0, B = 1, Y = 1 at tt, against
    the bracket that the committed doc/hardening.rst gives for them."""
    netlist = extracted_netlist("avr_c2_x1", EXTRACTED)
    title, entry = committed_entry(document(), 10, ("N1 and N2",), STATE)
    assert "avr_c2_x1 at typ_1p2V_3p3V_25C" in title and "charge per node (fC)" in title
    charge = factor * bracket_of(entry)[end]

    found = strike(tmp_path / "pair", netlist, senses[0] * charge, senses[1] * charge)
    upset = flipped(found)
    print(f"Table 10 gives {entry} fC; {charge * 1e15:.3f} fC per node, N1 {Q.SENSES[senses[0]]}, "
          f"N2 {Q.SENSES[senses[1]]}: 5 ns after the strike {levels_text(found)}, least Y {found['least_y']:.3f} V")
    assert bool(upset) == upsets, f"flipped: {' '.join(upset) or 'none'}"


def test_one_pc_on_n1_of_the_extracted_cell_against_table_7(tmp_path):
    """1 pC pulling N1 up in the hold state A = 0, B = 1, Y = 1 at tt, which the committed Table 7 gives as no
    upset up to Qmax."""
    netlist = extracted_netlist("avr_c2_x1", EXTRACTED)
    title, entry = committed_entry(document(), 7, ("N1", "up"), STATE)
    assert "avr_c2_x1 at typ_1p2V_3p3V_25C" in title and entry == "no upset"

    found = strike(tmp_path / "single", netlist, UP * ONE_PC, 0.0)
    upset = flipped(found)
    print(f"Table 7 gives {entry}; 1 pC on N1, up: 5 ns after the strike {levels_text(found)}, "
          f"least Y {found['least_y']:.3f} V")
    assert not upset, f"flipped: {' '.join(upset)}"


def test_missing_extracted_cell_fails_without_the_schematic(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    (folder / "avr_c2_x1.cdl").write_text((ROOT / "cells" / "avr_c2_x1.cdl").read_text())
    with pytest.raises(SpiceError, match=r"build/extracted/avr_c2_x1\.spice does not exist; make extract"):
        extracted_netlist("avr_c2_x1", folder)


@pytest.mark.parametrize("old, new, message", [
    (".subckt avr_c2_x1 A B Y VDD VSS", ".subckt avr_c2_x2 A B Y VDD VSS", "0 .subckt lines"),
    (".subckt avr_c2_x1 A B Y VDD VSS", ".subckt avr_c2_x1 B A Y VDD VSS", "has the ports B A Y"),
    (" n3 ", " n9 ", "no state node n3"),
], ids=["other-cell", "swapped-ports", "no-n3"])
def test_netlist_without_its_ports_or_state_nodes_fails(old, new, message):
    text = ".subckt avr_c2_x1 A B Y VDD VSS\n" + "\n".join(
        f"X{k} {a} {b} VSS VSS sg13_lv_nmos w=0.15u l=0.3u" for k, (a, b) in enumerate(
            [("n1", "n2"), ("n2", "n3"), ("n3", "n4"), ("n4", "n1"), ("Y", "n1")])) + "\n.ends\n"
    assert with_state_nodes(text).splitlines()[0] == ".subckt avr_c2_x1 A B Y VDD VSS n1 n2 n3 n4"
    assert old in text
    with pytest.raises(SpiceError, match=message):
        with_state_nodes(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("   * - N1 and N2\n", "   * - N1 and N5\n", "0 rows N1 and N2"),
    ("     - 8.86 to 9.09\n", "     - 8.86 to\n", "no bracket"),
    ("     - A = 0, B = 1, Y = 1\n     - A = 1", "     - A = 0, B = 1, Y = 2\n     - A = 1", "no column"),
    (".. list-table:: Table 10.", ".. list-table:: Table 13.", "0 tables numbered 10"),
    ("     - 9.78 to 10.2\n", "", "has 6 cells, not 7"),
], ids=["no-row", "garbled-entry", "no-column", "no-table", "short-row"])
def test_table_10_without_its_entry_fails(old, new, message):
    text = document()
    start = text.index(".. list-table:: Table 10.")
    assert old in text[start:]
    text = text[:start] + text[start:].replace(old, new, 1)
    with pytest.raises(TableError, match=message):
        bracket_of(committed_entry(text, 10, ("N1 and N2",), STATE)[1])


@pytest.mark.parametrize("volts, upset", [(EDGE, False), (EDGE * 1.01, True)])
def test_flip_just_past_ten_percent(volts, upset):
    found = {f"{phase}_{net}": level * VDD for phase in ("before", "after") for net, level in HELD.items()}
    found["after_n1"] = volts
    assert (flipped(found) == ["n1"]) == upset
    found["before_n2"] = VDD - EDGE * 1.01
    with pytest.raises(SpiceError, match="n2 lies at"):
        flipped(found)

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr


def test_bench_knows_its_storage_cells(tmp_path):
    storage = B.storage("avr_c2_x1")
    assert storage.group == ("n1", "n2", "n3", "n4") and storage.checked[-1] == "y"
    assert sum(state.held for state in storage.states) == 4 and len(storage.states) == 6
    with pytest.raises(Q.QcritError, match="not one of the storage cells"):
        B.storage("avr_nand2_x1")
    listing = tmp_path / "storage.toml"
    listing.write_text('[avr_c2_x1]\nunhardened = "a test listing"\n')
    with pytest.raises(Q.QcritError, match="no interlocked group"):
        B.storage("avr_c2_x1", listing)
    listing.write_text("[avr_c2_x1\n")
    with pytest.raises(Q.QcritError, match="TOML"):
        B.storage("avr_c2_x1", listing)


def test_bench_fails_on_a_missing_netlist(tmp_path):
    (tmp_path / "header.spice").write_text(spice.header(TYP) + "\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": TYP.name,
                                "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "cells.spice" in done.stderr and "single_upsets" not in done.stdout


def test_ngspice_log_reader_fails_on_an_error_line():
    with pytest.raises(ngspice.RunError, match="reported"):
        ngspice.points(f"Error: unknown subckt: xdut\npoint a = 1\n{Q.END}\n", ("a",))
