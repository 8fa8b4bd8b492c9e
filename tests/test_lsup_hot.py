# ==============================================================================
# test_lsup_hot.py  Hot static-current bench and converter deck blocks
# ==============================================================================

import importlib.util
import re
import tomllib

import pytest

from test_lsup_benches import CASES, ROOT, extracted_netlist, figure, ngspice
from test_vdd_loss_bench import HEADER, signoff_variables

CONFIG = ROOT / "signoff" / "avrel.toml"
STUB   = CASES / "lsup_hot_stub.sp"
CHECK  = CASES / "lsup_hot_check.sp"


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


H = module("lsup_hot")
B = H.B


def row_max(figure_name):
    """The max of the row of signoff/avrel.toml that judges this figure."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == figure_name]
    assert len(rows) == 1, figure_name
    return rows[0]["max"]

# ------------------------------------------------------------------------------
# Blocks of the converters in the decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["lsup.sp", "lsup_hot.sp"])
@pytest.mark.parametrize("cell", B.CONVERTERS)
def test_each_converter_keeps_only_its_own_blocks(deck, cell):
    text = B.only((ROOT / "benches" / deck).read_text(), cell)
    for other in B.CONVERTERS:
        named = B.prefix(other) in text
        assert named == (other == cell), other
    assert text.count(".control") == 1 and text.count(".endc") == 1


def test_block_filter_fails_on_a_missing_block_or_a_stray_name():
    text = "* deck\nVdd vdd 0 1\n\n* avr_lsup_x1\nX1 a lsup_x1_x vdd vddh 0 avr_lsup_x1\n\n.end\n"
    assert "lsup_x1_x" in B.only(text, "avr_lsup_x1")
    with pytest.raises(B.BenchError, match="no block"):
        B.only(text, "avr_lsup_dcvs_x1")
    stray = text.replace("Vdd vdd 0 1", "Vdd vdd 0 1\nC9 lsup_dcvs_x1_x 0 1p")
    with pytest.raises(B.BenchError, match="outside its blocks"):
        B.only(stray + "* avr_lsup_dcvs_x1\nX2 a lsup_dcvs_x1_x vdd vddh 0 avr_lsup_dcvs_x1\n", "avr_lsup_x1")
    with pytest.raises(B.BenchError):
        B.only(text, "avr_inv_x1")


def test_converter_is_read_from_the_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    for text, expected in [(".subckt avr_lsup_x1 A X VDD VDDH VSS\n.ends\n", "avr_lsup_x1"),
                           (".SUBCKT avr_lsup_dcvs_x1 A X VDD VDDH VSS\n.ENDS\n", "avr_lsup_dcvs_x1")]:
        path.write_text(text)
        assert B.converter(path) == expected
    for text in ["", ".subckt avr_inv_x1 A Y VDD VSS\n.ends\n",
                 ".subckt avr_lsup_x1 A X VDD VDDH VSS\n.ends\n.subckt avr_lsup_dcvs_x1 A X VDD VDDH VSS\n.ends\n"]:
        path.write_text(text)
        with pytest.raises(B.BenchError):
            B.converter(path)
    with pytest.raises(B.BenchError):
        B.converter(tmp_path / "missing.spice")

# ------------------------------------------------------------------------------
# Deck and log of lsup_hot.py
# ------------------------------------------------------------------------------

def test_hot_deck_sets_its_process_temperature_and_sweep():
    text = H.deck(HEADER.read_text(), "cell.spice", "avr_lsup_dcvs_x1", "ff")
    assert len(re.findall(r"(?m)^\.lib \S+cornerMOS(?:lv|hv)\.lib mos_ff$", text)) == 2
    assert "mos_tt" not in text
    assert re.findall(r"(?m)^\.temp (\S+)$", text) == ["125"]
    assert re.findall(r"(?m)^\.param vddh=(\S+)$", text) == ["3.6"]
    assert re.findall(r"(?m)^set vdd_low = (\S+)$", text) == ["1.08"]
    assert re.findall(r"(?m)^set vdd_high = (\S+)$", text) == ["1.65"]
    assert "lsup_x1_" not in text.replace("lsup_dcvs_x1_", "")


LOG = ("points = 58\nlsup_x1_iddh_a0_na = 0.17\nlsup_x1_iddh_a1_na = 4.45\n"
       "lsup_x1_x_high = 1.0\nlsup_x1_x_low = 1e-08\n")


def test_hot_figures_read():
    assert H.figures(LOG, "avr_lsup_x1") == {"iddh_a0_na": 0.17, "iddh_a1_na": 4.45, "x_high": 1.0, "x_low": 1e-08}


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("points = 58\n", ""),
    LOG.replace("points = 58", "points = 57"),
    LOG.replace("lsup_x1_iddh_a1_na = 4.45\n", ""),
    LOG + "lsup_x1_iddh_a1_na = 4.45\n",
    LOG.replace("= 4.45", "= nan"),
    LOG.replace("= 4.45", "= 4.45 nA"),
    LOG.replace("= 0.17", "="),
])
def test_hot_missing_duplicated_or_garbled_figure_raises(log):
    with pytest.raises(B.BenchError):
        H.figures(log, "avr_lsup_x1")


def test_hot_worst_picks_the_greatest_in_either_order():
    low = {"iddh_a0_na": 0.2, "iddh_a1_na": 4.5}
    high = {"iddh_a0_na": 6.0, "iddh_a1_na": 1.0}
    assert H.worst({"ff": low, "tt": high}) == (6.0, "tt", "a0")
    assert H.worst({"tt": high, "ff": low}) == (6.0, "tt", "a0")
    assert H.worst({"ff": high, "tt": low}) == (6.0, "ff", "a0")
    with pytest.raises(B.BenchError):
        H.worst({})


@pytest.mark.parametrize("high, low, holds", [(0.91, 0.0, True), (0.89, 0.0, False), (1.0, 0.09, True),
                                              (1.0, 0.11, False)])
def test_hot_state_must_hold(high, low, holds):
    assert H.holds({"x_high": high, "x_low": low}) == holds

# ------------------------------------------------------------------------------
# lsup_hot.py end to end on stand-ins
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    signoff_variables(tmp_path, monkeypatch)
    return tmp_path


def stub(folder, current_a0, current_a1, cell="avr_lsup_x1"):
    text = STUB.read_text().replace(".param current_a0 = 0", f".param current_a0 = {current_a0}")
    text = text.replace(".param current_a1 = 0", f".param current_a1 = {current_a1}").replace("avr_lsup_x1", cell)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("current_a0, current_a1, greatest", [(9.9, 0.1, 9.9), (0.1, 10.1, 10.1),
                                                              (10.1, 9.9, 10.1), (9.9, 10.1, 10.1)])
@pytest.mark.parametrize("cell", B.CONVERTERS)
def test_hot_bench_at_its_limit(signoff_environment, monkeypatch, capsys, current_a0, current_a1, greatest, cell):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(stub(signoff_environment, current_a0, current_a1, cell)))
    H.main()
    out = capsys.readouterr().out
    name = f"{B.prefix(cell)}_iddh_hot_na"
    printed = float(re.findall(rf"(?m)^{name} = (\S+)$", out)[0])
    assert printed == pytest.approx(greatest, rel=1e-4)
    assert (printed <= row_max(f"lsup_hot{'' if cell == 'avr_lsup_x1' else '_dcvs'}.{name}")) == (greatest < 10)
    assert len(list((signoff_environment / "run").glob("hot_*/run.sp"))) == len(H.PROCESSES)


def test_hot_bench_fails_when_x_does_not_hold(signoff_environment, monkeypatch):
    path = stub(signoff_environment, 1, 1)
    path.write_text(path.read_text().replace("? v(VDDH,VSS) : 0", "? 0 : 0"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(SystemExit) as stopped:
        H.main()
    assert "does not hold" in str(stopped.value.code)


def test_hot_bench_needs_the_signoff_variables(signoff_environment, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(stub(signoff_environment, 1, 1)))
    with pytest.raises(SystemExit) as stopped:
        H.main()
    assert "is not set" in str(stopped.value.code)

# ------------------------------------------------------------------------------
# Second simulation at ff, 125 C, VDD 1.08 V, VDDH 3.6 V, A high
# ------------------------------------------------------------------------------

def test_hot_current_agrees_with_a_settled_transient(signoff_environment, monkeypatch, capsys):
    text = extracted_netlist()
    netlist = signoff_environment / "avr_lsup_x1.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(H, "PROCESSES", ("ff",))
    monkeypatch.setattr(H, "VDD_HIGH", H.VDD_LOW)
    H.main()
    out = capsys.readouterr().out
    swept = float(re.findall(r"(?m)^\* mos_ff .* A = 1 (\S+) nA$", out)[0])

    check = signoff_environment / "check"
    check.mkdir()
    (check / "avr_lsup_x1.spice").write_text(text)
    settled = figure(ngspice(CHECK.read_text(), check), "check_iddh_na")
    print(f"extracted netlist: lsup_hot {swept:.4g} nA, settled transient {settled:.4g} nA")
    assert swept == pytest.approx(settled, rel=0.05)
