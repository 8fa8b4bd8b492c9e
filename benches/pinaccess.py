#!/usr/bin/env python3
# ==============================================================================
# pinaccess.py  Pin-access count over the committed cell LEFs
# ==============================================================================

import os
import pathlib
import re
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[1]
LEF_DIR = pathlib.Path("lef")
PATTERN = "avr_*.lef"

# signoff runs benches with the system python3 from the project root, which
# must not leave bytecode in the source folders
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))

from avrel import pinaccess  # noqa: E402


def subcircuit_ports(path):
    """{name: [ports]} of the .subckt lines of a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    ports = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def check_netlist(paths, netlist):
    """Fails unless each cell of the netlist that a LEF holds has the LEF's pins as its ports."""
    try:
        ports = subcircuit_ports(netlist)
    except (OSError, UnicodeDecodeError) as error:
        raise pinaccess.LefError(f"{netlist}: not readable ({error})") from None
    macros = {macro.name: macro for path in paths for macro in pinaccess.read_lef(path)}
    cells = sorted(set(ports) & set(macros))
    if not cells:
        raise pinaccess.LefError(f"{netlist}: no .subckt of a cell in {LEF_DIR}/{PATTERN}")
    for cell in cells:
        pins = sorted(pin.name for pin in macros[cell].pins)
        if sorted(ports[cell]) != pins:
            raise pinaccess.LefError(f"{netlist}: {cell} has the ports {' '.join(sorted(ports[cell]))}, "
                                     f"its LEF the pins {' '.join(pins)}")


def main():
    if not LEF_DIR.is_dir():
        print(f"pinaccess: {LEF_DIR.resolve()}: no such folder", file=sys.stderr)
        return 1
    paths = sorted(LEF_DIR.glob(PATTERN))
    if not paths:
        print(f"pinaccess: {LEF_DIR.resolve()}: no {PATTERN}", file=sys.stderr)
        return 1

    # A pin below two points is the sign-off row's to judge, so only a
    # failure to count ends the bench with an error. Under signoff, the
    # extracted cell's ports must be the LEF's pins, so that the count
    # belongs to the circuit that signoff names.
    try:
        counts = pinaccess.count(paths)
        if "SIGNOFF_NETLIST" in os.environ:
            check_netlist(paths, os.environ["SIGNOFF_NETLIST"])
    except pinaccess.LefError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 1
    print("\n".join(pinaccess.report(counts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
