# ==============================================================================
# test_hardening_study.py  Picks, readers and section of the hardening study
# ==============================================================================

import importlib.util
import pathlib

import pytest

from avrel import qcrit as Q

ROOT = pathlib.Path(__file__).resolve().parents[1]

module = importlib.util.spec_from_file_location("hardening_study", ROOT / "benches" / "hardening_study.py")
H = importlib.util.module_from_spec(module)
module.loader.exec_module(H)

VDD = 1.2
TYP = H.spice.Corner("typ_1p2V_3p3V_25C", "tt", VDD, 25.0, 3.3)

# ------------------------------------------------------------------------------
# Strikes made by hand
# ------------------------------------------------------------------------------

def strike(kind, low, high=None, nodes=("z",), signs=(Q.DOWN,), state=0, width=0.0):
    found = Q.Outcome(kind, low, low if high is None else high, 3, True)
    glitches = None if kind == "low fails" else {"Y": Q.Glitch(0.2, width)}
    return Q.Strike(nodes, signs, state, 5e-15, found, 5, glitches, 0.6)


@pytest.mark.parametrize("ascending", [True, False])
def test_least_upset_in_both_orders(ascending):
    rows = [strike("bracket", 8.9e-15, 9.1e-15, ("n1", "n2")), strike("bracket", 7.0e-15, 7.3e-15, ("n3", "n4")),
            strike("high holds", 1e-12, nodes=("n1", "n3"))]
    rows = rows if ascending else rows[::-1]
    assert H.least(rows).nodes == ("n3", "n4")
    assert H.least([row for row in rows if not row.upset]) is None


def test_upset_at_qmin_is_the_least():
    rows = [strike("bracket", 2e-15, 2.1e-15), strike("low fails", Q.QMIN)]
    assert H.least(rows).outcome.kind == "low fails"
    assert H.entry(H.least(rows)) == "upset at Qmin (0.1 fC)"
    assert H.entry(strike("high holds", 1e-12)) == "no upset"


@pytest.mark.parametrize("ascending", [True, False])
def test_widest_glitch_in_both_orders(ascending):
    rows = [strike("high holds", 1e-12, width=600e-12), strike("high holds", 1e-12, width=610e-12, state=2),
            strike("low fails", Q.QMIN)]
    found = Q.Campaign(Q.c_element("c2_plain", ["Z"]), VDD, [], {}, rows if ascending else rows[::-1], [], 0, 0)
    assert H.widest(found).state == 2
    found.single = [rows[2]]
    with pytest.raises(H.StudyError):
        H.widest(found)


@pytest.mark.parametrize("first, second, within", [(1.0, 1.4, True), (1.0, 1.41, False), (1.4, 1.0, True),
                                                   (1.41, 1.0, False), (1.0, None, False)])
def test_agreement_within_the_factor(first, second, within):
    assert H.agrees(first, second) == within

# ------------------------------------------------------------------------------
# Hand rows and keepers
# ------------------------------------------------------------------------------

def plain_campaign(drop=None):
    """A campaign of the plain cell with Z struck both ways in every state, Z high while Y is low."""
    storage = Q.c_element("c2_plain", ["Z"])
    held = [{"z": (1 - state.outputs[0]) * VDD, "y": state.outputs[0] * VDD} for state in storage.states]
    caps = {(index, "z"): 5e-15 for index in range(len(storage.states))}
    rows = [strike("bracket", 8e-15 + index * 1e-15, 8.4e-15 + index * 1e-15, signs=signs, state=index)
            for index in range(len(storage.states)) for signs in ((Q.DOWN,), (Q.UP,))]
    rows = [row for row in rows if (row.state, row.signs) != drop]
    return Q.Campaign(storage, VDD, held, caps, rows, [], 0, 0)


def test_hand_rows_take_the_strike_away_from_the_level():
    rows = H.hand_rows(plain_campaign(), {Q.UP: 40e-6, Q.DOWN: 70e-6}, VDD)
    assert [row["state"] for row in rows] == [0, 1, 2, 3]

    # Z is high in state 0 (Y = 0), so the PMOS keeper restores it
    assert rows[0]["amps"] == 40e-6 and rows[1]["amps"] == 70e-6
    assert rows[0]["simulated"] == pytest.approx(8.2e-15)
    assert rows[0]["hand"] == pytest.approx(Q.hand_charge(5e-15, VDD / 2, 40e-6))


def test_hand_rows_need_every_hold_state():
    with pytest.raises(H.StudyError, match="every hold state"):
        H.hand_rows(plain_campaign(drop=(1, (Q.UP,))), {Q.UP: 40e-6, Q.DOWN: 70e-6}, VDD)


def keeper_log(amps=("4.1e-05", "7.2e-05")):
    return "\n".join([f"point keeper = {k} amps = {value}" for k, value in enumerate(amps)] + [Q.END]) + "\n"


def test_keepers_of_the_plain_cell():
    found, text = H.keeper_deck(TYP, Q.read_netlist(H.PLAIN, H.REFERENCE))
    assert sorted(device.name for device in found.values()) == ["XMKN", "XMKP"]
    assert "XMKP z1 0 vdd vdd sg13_lv_pmos w=0.15u" in text and "XMKN z0 vdd 0 0 sg13_lv_nmos w=0.15u" in text
    amps = H.keeper_currents(keeper_log(), found)
    assert set(amps) == {Q.UP, Q.DOWN}


@pytest.mark.parametrize("amps", [("4.1e-05",), ("4.1e-05", "-7.2e-05"), ("4.1e-05", "7.2e-05x")])
def test_keeper_log_fails(amps):
    found, _ = H.keeper_deck(TYP, Q.read_netlist(H.PLAIN, H.REFERENCE))
    with pytest.raises((H.StudyError, Q.QcritError)):
        H.keeper_currents(keeper_log(amps), found)


def test_cell_without_keepers_fails():
    netlist = Q.read_netlist(ROOT / "tests" / "cases" / "qcrit_cell.spice", "qcrit_cell")
    with pytest.raises(H.StudyError, match="keeper pair"):
        H.keeper_deck(TYP, netlist)

# ------------------------------------------------------------------------------
# Inputs and the document
# ------------------------------------------------------------------------------

def test_missing_extracted_netlist_names_the_target(tmp_path):
    with pytest.raises(H.StudyError, match="make extract"):
        H.netlists(tmp_path / "avr_c2_x1.spice")


def test_storage_of_both_cells(tmp_path):
    assert H.storage_of(H.REFERENCE).group == ("z",)
    assert H.storage_of(H.CELL).group == ("n1", "n2", "n3", "n4")
    listing = tmp_path / "storage.toml"
    listing.write_text('[avr_tie]\nunhardened = "a test listing"\n')
    with pytest.raises(H.StudyError, match="no interlocked group"):
        H.storage_of(H.CELL, listing)


@pytest.mark.parametrize("text, good", [
    (f"head\n{H.BEGIN}\nold\n{H.END}\ntail\n", True),
    (f"head\n{H.BEGIN}\nold\ntail\n", False),
    (f"head\n{H.END}\nold\n{H.BEGIN}\ntail\n", False),
    (f"{H.BEGIN}\n{H.BEGIN}\nold\n{H.END}\n", False),
])
def test_generated_section_is_replaced_between_its_lines(text, good):
    if good:
        assert H.replaced(text, [H.BEGIN, "new", H.END]) == f"head\n{H.BEGIN}\nnew\n{H.END}\ntail\n"
    else:
        with pytest.raises(H.StudyError):
            H.replaced(text, [H.BEGIN, "new", H.END])


def test_document_holds_the_generated_section():
    text = H.DOCUMENT.read_text()
    assert text.count(H.BEGIN) == 1 and text.count(H.END) == 1
