# ==============================================================================
# test_lsup_detector.py  Netlist edits and verdicts of the detector study
# ==============================================================================

import importlib.util
import sys

import pytest

from test_lsup_benches import ROOT

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("lsup_detector", ROOT / "benches" / "lsup_detector.py")
D = importlib.util.module_from_spec(spec)
spec.loader.exec_module(D)
S = D.S

BASE = S.netlist((ROOT / "cells" / "avr_lsup_x1.cdl").read_text(), way="detector", port=True)

EXTRACTED = """* avr_lsup_x1, extracted by Magic
.subckt avr_lsup_x1 A X VDD VDDH VSS
X0 VDDH VDDH vmid VSS sg13_hv_nmos w=1.5u l=0.6u
X9 vlim A clr VDDH sg13_hv_pmos w=0.3u l=2u
X15 VSS vlim VSS VSS sg13_hv_nmos w=1.5u l=2u
Cw4 A clr 2.86813e-15
Cw5 clr A 1e-17
Cw6 A inb 1e-15
.ends
"""


def lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]

# ------------------------------------------------------------------------------
# Schematic variants
# ------------------------------------------------------------------------------

def test_every_variant_keeps_one_line_per_device():
    for name, variant in D.VARIANTS.items():
        text = D.resized(BASE, variant)
        assert len(lines(text, "XMD")) == variant.diodes, name
        assert len(lines(text, "XMPD")) == variant.stacked, name
        assert len(lines(text, "XMCR")) == (1 if variant.reservoir else 0), name
        assert len(lines(text, "XMNC ")) == 1 and len(lines(text, "XMND ")) == 1, name


def test_variant_sizes_and_nets():
    text = D.resized(BASE, D.VARIANTS["third_diode"])
    assert lines(text, "XMD")[1].split()[1:4] == ["VMID", "VMID", "VLOW"]
    assert lines(text, "XMD")[2].split()[1:4] == ["VLOW", "VLOW", "VLIM"]
    text = D.resized(BASE, D.VARIANTS["mpd_stack"])
    assert [line.split()[1:5] for line in lines(text, "XMPD")] == [["VP0", "A", "VLIM", "VDDH"],
                                                                   ["CLR", "A", "VP0", "VDDH"]]
    text = D.resized(BASE, D.VARIANTS["mpd_body"])
    assert lines(text, "XMPD")[0].split()[4] == "VLIM"
    text = D.resized(BASE, D.VARIANTS["chosen"])
    assert "w=1.5u l=0.6u" in lines(text, "XMD2")[0] and "w=0.3u l=2u" in lines(text, "XMPD")[0]
    assert lines(text, "XMCR")[0].split()[1:5] == ["VSS", "VLIM", "VSS", "VSS"]
    text = D.resized(BASE, D.VARIANTS["earlier"])
    assert "w=1u l=0.45u" in lines(text, "XMD1")[0] and "w=0.3u l=0.4u" in lines(text, "XMPD")[0]


def test_variant_of_a_netlist_without_the_detector_fails():
    with pytest.raises(S.StudyError):
        D.resized(BASE.replace("XMD2", "XMQ2"), D.VARIANTS["chosen"])
    with pytest.raises(S.StudyError):
        D.resized(BASE.replace("XMPD CLR A VLIM", "XMPD CLR INB VLIM"), D.VARIANTS["chosen"])

# ------------------------------------------------------------------------------
# Extracted netlist edits
# ------------------------------------------------------------------------------

def test_extracted_edits():
    kept = D.edited(EXTRACTED, D.EDITS["as_drawn"])
    assert ".subckt avr_lsup_x1 A X VDD VDDH VSS CLRH" in kept and "X15 VSS vlim" in kept
    dropped = D.edited(EXTRACTED, D.EDITS["no_reservoir"])
    assert "X15" not in dropped and "Cw4" in dropped
    uncoupled = D.edited(EXTRACTED, D.EDITS["uncoupled"])
    assert "Cw4" not in uncoupled and "Cw5" not in uncoupled and "Cw6 A inb" in uncoupled and "X15" in uncoupled


@pytest.mark.parametrize("text, edit", [
    (EXTRACTED.replace("X15 VSS vlim VSS VSS", "X15 VSS vmid VSS VSS"), "no_reservoir"),
    (EXTRACTED.replace("Cw4 A clr", "Cw4 A q").replace("Cw5 clr A", "Cw5 q A"), "uncoupled"),
    (EXTRACTED.replace(".subckt avr_lsup_x1", ".subckt avr_lsup_dcvs_x1"), "as_drawn"),
    ("", "as_drawn"),
])
def test_extracted_edit_without_its_part_fails(text, edit):
    with pytest.raises(S.StudyError):
        D.edited(text, D.EDITS[edit])

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_highest_current_in_either_order():
    one = {"max_a0": 0.2, "max_a1": 9.9}
    two = {"max_a0": 10.1, "max_a1": 0.1}
    assert D.highest({"ff": one, "tt": two}) == (10.1, "tt", "a0")
    assert D.highest({"tt": two, "ff": one}) == (10.1, "tt", "a0")
    assert D.highest({"tt": one, "ff": two}) == (10.1, "ff", "a0")
    with pytest.raises(S.StudyError):
        D.highest({})


def loss_row(clear_ns, high=3.3, low=0.0):
    return {"clear_ns": clear_ns, "holds": high >= 0.9 * 3.3 and low <= 0.1 * 3.3}


@pytest.mark.parametrize("current, clear_ns, meets", [(9.9, 9900, True), (10.1, 9900, False),
                                                      (9.9, 10100, False), (9.9, None, False)])
def test_verdict_at_its_limits(current, clear_ns, meets):
    static = {("v", process): {"max_a0": 0.1, "max_a1": current if process == "ff" else 0.5,
                               "x_high": 3.6, "x_low": 0.0} for process in D.HOT_PROCESSES}
    loss = {("v", "ss", -40, 3.0): loss_row(clear_ns), ("v", "tt", 25, 3.0): loss_row(100)}
    verdict = D.verdict("v", static, loss)
    assert verdict["meets"] == meets
    assert verdict["current"] == current and verdict["where"] == ("ff", "a1")


def test_verdict_fails_where_x_does_not_hold():
    static = {("v", process): {"max_a0": 0.1, "max_a1": 1, "x_high": 3.6, "x_low": 0.0}
              for process in D.HOT_PROCESSES}
    static[("v", "fs")]["x_high"] = 0.89 * D.HOT_VDDH
    loss = {("v", "ss", -40, 3.0): loss_row(100)}
    assert not D.verdict("v", static, loss)["meets"]
