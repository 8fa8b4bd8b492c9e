#!/usr/bin/env python3
# ==============================================================================
# lsup_sf.py  Up-converter conversion at the kit's sf section
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "lsup.sp"

# the slow corner's VDD, both ends of VDDH, both ends of temperature
VDD     = 1.08
VDDH    = (3.0, 3.6)
TEMPS   = (-40, 125)
SECTION = "mos_sf"

# the kit's MOS libraries, whose section the header names
MOS_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
# figures that the converts deck prints, one line each; a time is "failed"
# where X never reaches its rail
FIGURES = ("lsup_x1_converts", "lsup_x1_rise_ns", "lsup_x1_fall_ns")
TIMES   = ("lsup_x1_rise_ns", "lsup_x1_fall_ns")
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR   = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:")


class BenchError(Exception):
    pass


def sf_header(text):
    """The run header with both MOS libraries at the sf section, without its temperature and supplies."""
    lines = []
    for library in MOS_LIBRARIES:
        found = re.findall(rf"(?m)^\.lib\s+\S*{re.escape(library)}\s+\w+\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the header loads {library} {len(found)} times, not once")
    for line in text.split("\n"):
        if re.match(r"\.temp\b|\.param\s+(vdd|vddh)\s*=", line, re.I):
            continue
        if any(library in line for library in MOS_LIBRARIES):
            line = re.sub(r"\s+\w+\s*$", f" {SECTION}", line)
        lines.append(line)
    return "\n".join(lines)


def deck(header, netlist, vddh, temp):
    """The converts deck at one point, its title line replaced by the run's header."""
    body = DECK.read_text().split("\n", 1)[1]
    front = [f"* lsup at {SECTION}, VDD {VDD} V, VDDH {vddh} V, {temp} C", header, f".temp {temp}",
             f".param vdd={VDD}", f".param vddh={vddh}", f".include {netlist}"]
    return "\n".join(front) + "\n" + body


def figures(log):
    """Each figure of FIGURES, printed exactly once as a number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        allowed = NUMBER + "|failed" if name in TIMES else NUMBER
        if len(values) != 1 or not re.fullmatch(allowed, values[0]):
            raise BenchError(f"{name} is printed as {values}, not as one number")
        found[name] = values[0]
    return found


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=os.environ | {"PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} in {folder}")
    if error := ERROR.search(log):
        raise BenchError(f"ngspice printed '{error.group(0).strip()}' in {folder}")
    return figures(log)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = sf_header(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
        netlist = os.environ["SIGNOFF_NETLIST"]
        for vddh in VDDH:
            for temp in TEMPS:
                found = simulate(folder / f"sf_vddh_{vddh}_temp_{temp}", deck(header, netlist, vddh, temp))
                print(f"* {SECTION} VDDH {vddh} V {temp} C")
                for name, value in found.items():
                    print(f"{name} = {value}")
    except KeyError as error:
        sys.exit(f"lsup_sf: {error.args[0]} is not set; signoff runs this bench")
    except (BenchError, OSError) as error:
        sys.exit(f"lsup_sf: {error}")


if __name__ == "__main__":
    main()
