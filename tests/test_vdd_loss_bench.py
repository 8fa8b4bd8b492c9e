# ==============================================================================
# test_vdd_loss_bench.py  VDD-loss and sf benches on stand-ins and kit models
# ==============================================================================

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from test_lsup_benches import (CASES, DCVS, NUMBER, ROOT, SUPPLIES, SpiceError, bench_deck, both, columns, crossing,
                               extracted_netlist, figure, kit_folder, ngspice, printed, signoff_init)

VDD_LOSS = ROOT / "benches" / "vdd_loss.sp"
LSUP_SF  = ROOT / "benches" / "lsup_sf.py"
CHECK    = CASES / "vdd_loss_check.sp"
CONFIG   = ROOT / "signoff" / "avrel.toml"

# header.spice that signoff wrote for bench lsup_sf at typ_1p2V_3p3V_25C, copied unchanged
HEADER = ROOT / "tests" / "fixtures" / "lsup_sf_header_typ_1p2V_3p3V_25C.spice"

# the rows' limits: figure, row, largest value that meets it
LIMITS = {
    "lsup_x1_clear_us":      ("lsup_x1_vdd_loss",         10),
    "lsup_x1_iddh_na":       ("lsup_x1_static_iddh",      100),
    "lsup_dcvs_x1_clear_us": ("lsup_dcvs_x1_vdd_loss",    10),
    "lsup_dcvs_x1_iddh_na":  ("lsup_dcvs_x1_static_iddh", 100),
}
CONVERTERS = ("lsup_x1", "lsup_dcvs_x1")

# kit model sections at ss, in the order signoff writes them
SS_SECTIONS = [
    ("cornerMOSlv.lib", "mos_ss"),
    ("cornerMOShv.lib", "mos_ss"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio_ss"),
]


def load_bench(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sf = load_bench(LSUP_SF)

# ------------------------------------------------------------------------------
# Parsers and the rows' judgement
# ------------------------------------------------------------------------------

def clear_figure(log, converter="lsup_x1"):
    """The clear time in us, or None where the deck prints failed, which signoff reads as no value."""
    word = printed(log, f"{converter}_clear_us")
    if word == "failed":
        return None
    if not re.fullmatch(NUMBER, word):
        raise SpiceError(f"{converter}_clear_us = {word} is neither a number nor failed")
    return float(word)


def meets(name, value):
    return value is not None and value <= LIMITS[name][1]


def test_limits_are_the_rows():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    for name, (row, limit) in LIMITS.items():
        assert rows[row]["figure"] == f"vdd_loss.{name}"
        assert rows[row]["max"] == limit and "min" not in rows[row]
    for converter, bench in (("lsup_x1", "lsup_sf"), ("lsup_dcvs_x1", "lsup_sf_dcvs")):
        assert rows[f"{converter}_converts_sf"]["figure"] == f"{bench}.{converter}_converts"
        assert rows[f"{converter}_converts_sf"]["min"] == 1


def test_loss_figures_read():
    log = "vdd_gone = 5.72e-06\nlsup_x1_clear_us = 1.77278\nlsup_x1_iddh_na = 2.28608E-05\n"
    assert clear_figure(log) == 1.77278
    assert figure(log, "lsup_x1_iddh_na") == pytest.approx(2.28608e-5)
    assert clear_figure("lsup_x1_clear_us = failed\n") is None
    assert not meets("lsup_x1_clear_us", None)


@pytest.mark.parametrize("log", [
    "",
    "lsup_x1_iddh_na = 99\n",
    "lsup_x1_clear_us =\n",
    "lsup_x1_clear_us = 1.2 us\n",
    "lsup_x1_clear_us = 1.2.3\n",
    "lsup_x1_clear_us = nan\n",
    "lsup_x1_clear_us = FAILED!\n",
    "lsup_x1_clear_us = 1.2\nlsup_x1_clear_us = 1.2\n",
])
def test_missing_or_garbled_clear_time_raises(log):
    with pytest.raises(SpiceError):
        clear_figure(log)


@pytest.mark.parametrize("log", [
    "",
    "lsup_x1_clear_us = 1\n",
    "lsup_x1_iddh_na = failed\n",
    "lsup_x1_iddh_na = 99 nA\n",
    "lsup_x1_iddh_na = 99\nlsup_x1_iddh_na = 99\n",
])
def test_missing_or_garbled_current_raises(log):
    with pytest.raises(SpiceError):
        figure(log, "lsup_x1_iddh_na")

# ------------------------------------------------------------------------------
# vdd_loss.sp on stand-ins
# ------------------------------------------------------------------------------

# The bench's time runs to the first 10 ns sample below the limit, and the
# stand-in's clock starts at its first sample below 0.3 V, so each may read
# up to one step late.
STEP_US = 0.01

# X falls linearly from VDDH to 9 % or 11 % in 10 us, so it passes 10 % at
# 10 * 0.90 / 0.91 or 10 * 0.90 / 0.89 us.
# stand-in: (clear time in us or None, VDDH current in nA, time meets its row, current meets its row)
LOSS_CASES = {
    "vdd_loss_stub_clear09.sp":    (10 * 0.90 / 0.91, 99,  True,  True),
    "vdd_loss_stub_clear11.sp":    (10 * 0.90 / 0.89, 101, False, False),
    "vdd_loss_stub_a0_101.sp":     (10 * 0.90 / 0.91, 101, True,  False),
    "vdd_loss_stub_a1_101.sp":     (10 * 0.90 / 0.91, 101, True,  False),
    "vdd_loss_stub_stuck_high.sp": (None,             99,  False, True),
    "vdd_loss_stub_stuck_low.sp":  (0,                99,  True,  True),
}


@pytest.mark.parametrize("vdd, vddh", SUPPLIES)
@pytest.mark.parametrize("stand_in", LOSS_CASES)
def test_vdd_loss_decides_at_its_limits(tmp_path, stand_in, vdd, vddh):
    clear_us, current_na, time_meets, current_meets = LOSS_CASES[stand_in]
    log = ngspice(bench_deck(VDD_LOSS, vdd, vddh, both(CASES / stand_in, tmp_path)), tmp_path)

    # X stands within one step's fall of VDDH when VDD crosses 0.3 V, except where it is held low
    assert figure(log, "vdd_gone") == pytest.approx(5e-6 + (vdd - 0.3) / vdd * 1e-6, abs=1e-10)
    for converter in CONVERTERS:
        assert figure(log, f"{converter}_x_at_gone") == pytest.approx(0 if clear_us == 0 else vddh, abs=1e-3 * vddh)

        printed_us = clear_figure(log, converter)
        if clear_us is None:
            assert printed_us is None
        else:
            assert clear_us <= printed_us <= clear_us + 2 * STEP_US
        assert meets(f"{converter}_clear_us", printed_us) == time_meets

        printed_na = figure(log, f"{converter}_iddh_na")
        assert printed_na == pytest.approx(current_na, rel=1e-6)
        assert meets(f"{converter}_iddh_na", printed_na) == current_meets

# ------------------------------------------------------------------------------
# lsup_sf.py
# ------------------------------------------------------------------------------

FIGURES_LOG = "lsup_x1_converts = 1\nlsup_x1_rise_ns = 2.055\nlsup_x1_fall_ns = 2.135\n"
DROPPED     = [".temp 25", ".param vdd=1.2", ".param vddh=3.3"]


def test_sf_header_changes_only_the_mos_sections():
    lines = HEADER.read_text().split("\n")
    kept = [line for line in lines if line.strip() not in DROPPED]
    assert len(lines) - len(kept) == len(DROPPED)
    expected = [line.replace(" mos_tt", " mos_sf") if "cornerMOS" in line else line for line in kept]

    result = sf.sf_header(HEADER.read_text()).split("\n")
    assert result == expected
    mos = [line for line in result if re.search(r"cornerMOS(lv|hv)\.lib", line)]
    assert len(mos) == 2 and all(line.endswith(" mos_sf") for line in mos)
    assert not any(re.match(r"\.temp|\.param", line) for line in result)


def twice(lines, library):
    line = next(line for line in lines if library in line)
    return lines + [line]


def at_two_sections(lines, library):
    line = next(line for line in lines if library in line)
    return lines + [line.replace("mos_tt", "mos_ss")]


def without(lines, library):
    return [line for line in lines if library not in line]


@pytest.mark.parametrize("library", ["cornerMOSlv.lib", "cornerMOShv.lib"])
@pytest.mark.parametrize("edit", [twice, at_two_sections, without])
def test_sf_header_needs_each_mos_library_once(edit, library):
    text = "\n".join(edit(HEADER.read_text().split("\n"), library))
    with pytest.raises(sf.BenchError):
        sf.sf_header(text)


def test_sf_figures_read():
    assert sf.figures(FIGURES_LOG) == {"lsup_x1_converts": "1", "lsup_x1_rise_ns": "2.055", "lsup_x1_fall_ns": "2.135"}
    for name in ("lsup_x1_rise_ns", "lsup_x1_fall_ns"):
        log = re.sub(rf"(?m)^{name} = .*$", f"{name} = failed", FIGURES_LOG)
        assert sf.figures(log)[name] == "failed"


@pytest.mark.parametrize("log", [
    "",
    FIGURES_LOG.replace("lsup_x1_converts = 1\n", ""),
    FIGURES_LOG.replace("lsup_x1_fall_ns = 2.135\n", ""),
    FIGURES_LOG + "lsup_x1_converts = 1\n",
    FIGURES_LOG + "lsup_x1_rise_ns = 2.055\n",
    FIGURES_LOG.replace("= 1\n", "=\n"),
    FIGURES_LOG.replace("= 1\n", "= yes\n"),
    FIGURES_LOG.replace("= 2.055", "= 2.055 ns"),
    FIGURES_LOG.replace("= 2.055", "= 2.0.55"),
    FIGURES_LOG.replace("= 2.135", "= nan"),
    FIGURES_LOG.replace("lsup_x1_converts = 1", "lsup_x1_converts = failed"),
])
def test_sf_missing_duplicated_or_garbled_figure_raises(log):
    with pytest.raises(sf.BenchError):
        sf.figures(log)


def signoff_variables(tmp_path, monkeypatch):
    """SIGNOFF_DIR and SIGNOFF_HEADER as signoff sets them, with its start-up file and one thread."""
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(signoff_init()) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    return tmp_path / "run"


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """SIGNOFF_* as signoff sets them, with a stand-in netlist."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lsup_stub_rise91.sp"))
    return signoff_variables(tmp_path, monkeypatch)


@pytest.mark.parametrize("missing", [["SIGNOFF_DIR"], ["SIGNOFF_HEADER"], ["SIGNOFF_NETLIST"],
                                     ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]])
def test_sf_main_needs_the_signoff_variables(signoff_environment, monkeypatch, missing):
    for name in missing:
        monkeypatch.delenv(name)
    with pytest.raises(SystemExit) as stopped:
        sf.main()
    assert stopped.value.code not in (None, 0)
    assert not signoff_environment.exists()


def test_sf_script_exits_non_zero_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(LSUP_SF)], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert done.returncode != 0
    assert "is not set" in done.stderr


def test_sf_main_exits_non_zero_when_ngspice_fails(signoff_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lsup_sf_stub_error.sp"))
    with pytest.raises(SystemExit) as stopped:
        sf.main()
    assert stopped.value.code not in (None, 0)
    assert "ngspice exit code" in str(stopped.value.code)
    logs = list(signoff_environment.glob("*/run.log"))
    assert len(logs) == 1 and "unknown subckt" in logs[0].read_text()


@pytest.mark.parametrize("line", ["Error: no such vector a_rise", "fatal error in ngspice", "measure: error: no data"])
def test_sf_error_line_in_an_ended_run_fails(tmp_path, monkeypatch, line):
    # ngspice can print an error and still exit with 0 in batch mode
    ended = subprocess.CompletedProcess([], 0, stdout=FIGURES_LOG + line + "\n", stderr="")
    monkeypatch.setattr(sf.runner.subprocess, "run", lambda *arguments, **options: ended)
    with pytest.raises(sf.BenchError, match="printed"):
        sf.simulate(tmp_path / "run", "* deck\n.control\ntran 1n 10n\n.endc\n")


def test_sf_main_end_to_end(signoff_environment, capsys):
    sf.main()
    out = capsys.readouterr().out
    assert re.findall(r"(?m)^lsup_x1_converts = (\S+)$", out) == ["1"] * 4
    assert len(re.findall(r"(?m)^\* mos_sf VDDH (3\.0|3\.6) V (-40|125) C$", out)) == 4

    # each point's deck sets its own temperature and supplies once, at sf
    decks = sorted(signoff_environment.glob("*/run.sp"))
    assert len(decks) == 4
    for deck in decks:
        text = deck.read_text()
        assert len(re.findall(r"(?m)^\.temp ", text)) == 1
        assert re.findall(r"(?m)^\.param vdd=(\S+)$", text) == ["1.08"]
        assert len(re.findall(r"(?m)^\.lib \S+cornerMOS(?:lv|hv)\.lib mos_sf$", text)) == 2
        assert "mos_tt" not in text
        assert "No. of Data Rows" in (deck.parent / "run.log").read_text()

# ------------------------------------------------------------------------------
# Second simulation at ss, 1.08 V, 3.0 V, -40 C
# ------------------------------------------------------------------------------

def ss_header(temp):
    models = kit_folder() / "models"
    lines = [f".lib {models / name} {section}" for name, section in SS_SECTIONS]
    return lines + [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {temp}"]


def clear_time(time, vdd, x, vddh):
    """Time in us from VDD falling through 0.3 V to X below 10 % of VDDH, both interpolated."""
    gone = crossing(time, vdd, 0.3, False, 0)
    if np.interp(gone, time, x) < 0.9 * vddh:
        raise SpiceError("X is not at VDDH when VDD crosses 0.3 V")
    return (crossing(time, x, 0.1 * vddh, False, gone) - gone) * 1e6


def loss_agrees(printed_us, computed_us):
    return abs(printed_us - computed_us) <= max(0.10 * computed_us, 0.02)


@pytest.mark.parametrize("text", [
    None,
    "",
    " time v(vdd)\n" + "0 0\n" * 200,
    " time v(vdd) v(x)\n" + "0 0 0\n" * 99,
    " time v(vdd) v(x)\n" + "0 0 0\n" * 200 + "1e-9 0.6\n",
    " time v(vdd) v(x)\n" + "0 0 0\n" * 200 + "1e-9 0.6 nan\n",
    " time v(vdd) v(x)\n" + "1e-9 0 0\n" * 200 + "0 0 0\n",
])
def test_missing_or_garbled_loss_waveform_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError):
        columns(path, ["time", "v(vdd)", "v(x)"])


def test_clear_time_of_a_known_waveform():
    time = np.linspace(0, 10e-6, 1001)
    vdd = np.interp(time, [0, 2e-6, 3e-6], [1.2, 1.2, 0])
    gone = 2e-6 + 0.75e-6
    x = np.where(time < gone + 1.5e-6, 3.3, 0.0)
    assert clear_time(time, vdd, x, 3.3) == pytest.approx(1.5, abs=0.01)
    with pytest.raises(SpiceError):
        clear_time(time, vdd, np.full_like(time, 3.3), 3.3)
    with pytest.raises(SpiceError):
        clear_time(time, vdd, np.zeros_like(time), 3.3)


def test_comparison_catches_double_and_swapped_times():
    computed = 1.777
    assert loss_agrees(1.773, computed) and loss_agrees(0.015, 0.0)
    assert not loss_agrees(2 * computed, computed) and not loss_agrees(computed / 2, computed)
    assert not loss_agrees(-computed, computed)


# MCR, the NMOS capacitor from VLIM to VSS, holds the charge that clears Q at
# -40 C; the schematic without wiring clears before VDD reaches 0.3 V.
RESERVOIR = re.compile(r"(?im)^X\S*\s+VSS\s+vlim\s+VSS\s+VSS\s+sg13_hv_nmos\s.*\bw=1\.5u\s+l=2u\b")


def test_extracted_netlist_keeps_its_reservoir():
    assert len(RESERVOIR.findall(extracted_netlist())) == 1
    assert not RESERVOIR.search(extracted_netlist().replace("l=2u", "l=0.6u"))


def test_second_simulation_of_the_loss_agrees(tmp_path):
    text = extracted_netlist()
    vdd, vddh, temp = 1.08, 3.0, -40

    # vdd_loss.sp as signoff runs it at ss
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "cells.spice").write_text(text + extracted_netlist(DCVS))
    log = ngspice(bench_deck(VDD_LOSS, vdd, vddh, bench / "cells.spice", ss_header(temp)), bench, signoff_init())
    printed_us = clear_figure(log)
    if printed_us is None:
        raise SpiceError("vdd_loss.sp prints lsup_x1_clear_us = failed at ss, 1.08 V, 3.0 V, -40 C")

    # hand-written deck, own stimulus, waveform read back
    check = tmp_path / "check"
    check.mkdir()
    (check / "avr_lsup_x1.spice").write_text(text)
    ngspice(CHECK.read_text(), check)
    computed_us = clear_time(*columns(check / "vdd_loss_check.txt", ["time", "v(vdd)", "v(x)"]), vddh)

    print(f"extracted netlist: vdd_loss.sp {printed_us:.4f} us, second simulation {computed_us:.4f} us")
    assert loss_agrees(printed_us, computed_us), (printed_us, computed_us)
