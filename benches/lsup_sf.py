#!/usr/bin/env python3
# ==============================================================================
# lsup_sf.py  Up-converter conversion at the kit's sf section
# ==============================================================================

import os
import pathlib
import re
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "lsup.sp"

sys.path.insert(0, str(ROOT))

from avrel import ngspice as runner  # noqa: E402

# the slow corner's VDD, both ends of VDDH, both ends of temperature
VDD     = 1.08
VDDH    = (3.0, 3.6)
TEMPS   = (-40, 125)
SECTION = "mos_sf"

# the kit's MOS libraries, whose section the header names
MOS_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
# figures that the converts deck prints for a converter, one line each; a
# time is "failed" where X never reaches its rail
FIGURES = ("converts", "rise_ns", "fall_ns")
TIMES   = ("rise_ns", "fall_ns")
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR   = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:")

# the converters that the decks hold, each in blocks headed by its name
CONVERTERS = ("avr_lsup_x1", "avr_lsup_dcvs_x1")
MARKER     = re.compile(r"\*\s+(avr_\w+)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Header and deck
# ------------------------------------------------------------------------------

def process_header(text, section):
    """The run header with both MOS libraries at section, without its temperature and supplies."""
    lines = []
    for library in MOS_LIBRARIES:
        found = re.findall(rf"(?m)^\.lib\s+\S*{re.escape(library)}\s+\w+\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the header loads {library} {len(found)} times, not once")
    for line in text.split("\n"):
        if re.match(r"\.temp\b|\.param\s+(vdd|vddh)\s*=", line, re.I):
            continue
        if any(library in line for library in MOS_LIBRARIES):
            line = re.sub(r"\s+\w+\s*$", f" {section}", line)
        lines.append(line)
    return "\n".join(lines)


def sf_header(text):
    return process_header(text, SECTION)


def converter(netlist):
    """The one converter whose subcircuit the netlist holds."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from None
    found = [name for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text) if name in CONVERTERS]
    if len(found) != 1:
        raise BenchError(f"{netlist} holds the converters {found or 'none'}, not one of {', '.join(CONVERTERS)}")
    return found[0]


def prefix(cell):
    """The name of a converter's nets and figures in the decks: avr_lsup_x1 gives lsup_x1."""
    return cell.removeprefix("avr_")


def only(text, cell):
    """The deck without the blocks of the other converters.

    A block starts at a comment line naming a converter and ends before a
    blank line, a dot command or the next such comment.
    """
    if cell not in CONVERTERS:
        raise BenchError(f"{cell} is not one of {', '.join(CONVERTERS)}")
    kept, owner, seen = [], None, set()
    for line in text.split("\n"):
        marker = MARKER.fullmatch(line.strip())
        if marker and marker.group(1) in CONVERTERS:
            owner = marker.group(1)
            seen.add(owner)
        elif not line.strip() or line.lstrip().startswith("."):
            owner = None
        if owner in (None, cell):
            kept.append(line)
    if cell not in seen:
        raise BenchError(f"the deck has no block of {cell}")
    for other in CONVERTERS:
        if other != cell and prefix(other) in "\n".join(kept):
            raise BenchError(f"{other} is named outside its blocks")
    return "\n".join(kept)


def deck(header, netlist, cell, vddh, temp):
    """The converts deck of one converter at one point, its title line replaced by the run's header."""
    body = only(DECK.read_text(), cell).split("\n", 1)[1]
    front = [f"* lsup at {SECTION}, VDD {VDD} V, VDDH {vddh} V, {temp} C", header, f".temp {temp}",
             f".param vdd={VDD}", f".param vddh={vddh}", f".include {netlist}"]
    return "\n".join(front) + "\n" + body

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def printed(log, name, allowed=NUMBER):
    """The one value printed as 'name = value', which must match allowed."""
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1 or not re.fullmatch(allowed, values[0]):
        raise BenchError(f"{name} is printed as {values}, not as one number")
    return values[0]


def figures(log, cell="avr_lsup_x1"):
    """Each figure of FIGURES of the converter, printed exactly once as a number."""
    found = {}
    for figure in FIGURES:
        name = f"{prefix(cell)}_{figure}"
        found[name] = printed(log, name, NUMBER + "|failed" if figure in TIMES else NUMBER)
    return found


def simulate(folder, text):
    """The log of one deck run in its own folder, with signoff's start-up file; a failed run or an error line raises."""
    try:
        log = runner.run(folder, text, folder.name, init=None)
    except runner.RunError as error:
        raise BenchError(f"ngspice failed in {folder}: {error}") from None
    if error := ERROR.search(log):
        raise BenchError(f"ngspice printed '{error.group(0).strip()}' in {folder}")
    return log


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER's text and SIGNOFF_NETLIST, which signoff sets."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise KeyError(f"{error.args[0]} is not set; signoff runs this bench") from None
    return folder, header, netlist


def main():
    try:
        folder, header, netlist = environment()
        cell = converter(netlist)
        header = sf_header(header)
        for vddh in VDDH:
            for temp in TEMPS:
                log = simulate(folder / f"sf_vddh_{vddh}_temp_{temp}", deck(header, netlist, cell, vddh, temp))
                print(f"* {SECTION} VDDH {vddh} V {temp} C")
                for name, value in figures(log, cell).items():
                    print(f"{name} = {value}")
    except KeyError as error:
        sys.exit(f"lsup_sf: {error.args[0]}")
    except (BenchError, OSError) as error:
        sys.exit(f"lsup_sf: {error}")


if __name__ == "__main__":
    main()
