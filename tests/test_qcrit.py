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
