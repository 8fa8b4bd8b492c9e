# ==============================================================================
# test_block.py  The block avrel_pipe: netlist, models and GDS merge
# ==============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from avrel.cells import CELLS

ROOT   = pathlib.Path(__file__).resolve().parents[1]
BLOCK  = ROOT / "block"
BENCH  = ROOT / "tests" / "cases" / "avrel_pipe_tb.v"
STREAM = BLOCK / "stream.py"

sys.path.insert(0, str(BLOCK))
import stream  # noqa: E402

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_block_uses_every_cell():
    netlist = (BLOCK / "avrel_pipe.v").read_text()
    used = set(re.findall(r"(?m)^\s*(avr_\w+)\s+\w+\s*\(", netlist))
    flow = (BLOCK / "flow.tcl").read_text()
    filled = set(re.findall(r"(?m)^filler_placement\s+(avr_\w+)", flow))
    assert used | filled == set(CELLS)
    assert filled == {"avr_fill"}


def test_block_follows_the_request_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    models = sorted((ROOT / "verilog").glob("avr_*.v"))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "pipe.vvp"), str(BENCH), str(BLOCK / "avrel_pipe.v"), *map(str, models)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "pipe.vvp")], check=True, capture_output=True, text=True).stdout
    assert re.findall(r"(?m)^(PASS|FAIL)", out) == ["PASS"] * 7, out

# ------------------------------------------------------------------------------
# GDS merge
# ------------------------------------------------------------------------------

DEF = """VERSION 5.8 ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9240 ) ;
COMPONENTS 2 ;
    - u0 avr_inv_x1 + PLACED ( 0 0 ) N ;
    - u1 avr_fill + PLACED ( 1920 0 ) N ;
END COMPONENTS
END DESIGN
"""


def cell_gds(path, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 480, 440))
    layout.write(str(path))
    return path


def merged_metal1(tmp_path, text):
    """Boxes of Metal1 of the probe DEF merged with one-box GDS of avr_inv_x1 and avr_fill."""
    (tmp_path / "probe.def").write_text(text)
    cells = [cell_gds(tmp_path / f"{name}.gds", name) for name in ("avr_inv_x1", "avr_fill")]
    out = stream.stream(tmp_path / "probe.def", [ROOT / "lef" / "avrel_site.lef", ROOT / "lef" / "avr_inv_x1.lef",
                                                  ROOT / "lef" / "avr_fill.lef"], cells, tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(out))
    metal = db.Region(layout.cell("probe").begin_shapes_rec(layout.layer(8, 0)))
    return sorted((polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top) for polygon in metal.each())


def test_merge_puts_each_cell_gds_in_place(tmp_path):
    assert merged_metal1(tmp_path, DEF) == [(0, 0, 480, 440), (1920, 0, 2400, 440)]


@pytest.mark.parametrize("text, fails", [
    (None, "no such file"),
    (DEF.replace("END DESIGN\n", ""), "cut off"),
    (re.sub(r"(?s)COMPONENTS.*END COMPONENTS\n", "", DEF), "no COMPONENTS"),
    (DEF.replace("COMPONENTS 2 ;", "COMPONENTS 0 ;").replace("    - u0 avr_inv_x1 + PLACED ( 0 0 ) N ;\n", "").replace(
        "    - u1 avr_fill + PLACED ( 1920 0 ) N ;\n", ""), "no component"),
])
def test_missing_or_garbled_def_fails(tmp_path, text, fails):
    if text is not None:
        (tmp_path / "probe.def").write_text(text)
    cells = [cell_gds(tmp_path / "avr_inv_x1.gds", "avr_inv_x1")]
    with pytest.raises(stream.StreamError, match=fails):
        stream.stream(tmp_path / "probe.def", [ROOT / "lef" / "avrel_site.lef", ROOT / "lef" / "avr_inv_x1.lef"], cells,
                      tmp_path / "probe.gds")


def test_master_without_gds_fails(tmp_path):
    (tmp_path / "probe.def").write_text(DEF)
    cells = [cell_gds(tmp_path / "avr_inv_x1.gds", "avr_inv_x1")]
    with pytest.raises(stream.StreamError, match="no GDS was given for avr_fill"):
        stream.stream(tmp_path / "probe.def", [ROOT / "lef" / "avrel_site.lef", ROOT / "lef" / "avr_inv_x1.lef",
                                               ROOT / "lef" / "avr_fill.lef"], cells, tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def test_command_fails_on_a_missing_def(tmp_path):
    run = subprocess.run([sys.executable, str(STREAM), "--def", str(tmp_path / "none.def"), "--out", str(tmp_path / "x.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "none.def: no such file" in run.stderr


def test_flipped_row_lands_in_its_row(tmp_path):
    """A cell placed FS is mirrored about its own middle, which takes the macro's height from its LEF."""
    text = DEF.replace("( 4800 9240 )", "( 4800 18480 )").replace("PLACED ( 0 0 ) N", "PLACED ( 0 9240 ) FS")
    assert merged_metal1(tmp_path, text) == [(0, 18040, 480, 18480), (1920, 0, 2400, 440)]
