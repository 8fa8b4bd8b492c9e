#!/usr/bin/env python3
# ==============================================================================
# qcrit.py  Critical charge of every node of an extracted storage cell
# ==============================================================================

import argparse
import os
import pathlib
import sys
import time

ROOT    = pathlib.Path(__file__).resolve().parents[1]
LISTING = ROOT / "avrel" / "qa" / "storage.toml"

# signoff runs benches with the system python3 from the project root, which
# must not leave bytecode in the source folders
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))

from avrel import qcrit  # noqa: E402
from avrel.characterise import spice  # noqa: E402
from avrel.qa import hardening  # noqa: E402

# the storage cells that the bench drives, each with its function's states
FUNCTIONS = {"avr_c2_x1": qcrit.c_element}


def storage(cell, listing=LISTING):
    """The bench's view of a listed storage cell: its function and its interlocked group."""
    if cell not in FUNCTIONS:
        raise qcrit.QcritError(f"{cell} is not one of the storage cells {', '.join(FUNCTIONS)}")
    try:
        entry = hardening.read_list(listing).get(cell)
    except hardening.HardeningError as error:
        raise qcrit.QcritError(str(error)) from None
    if not entry or "nodes" not in entry:
        raise qcrit.QcritError(f"{listing} gives no interlocked group of {cell}")
    return FUNCTIONS[cell](cell, entry["nodes"])


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER's text, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD, which signoff sets."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise qcrit.QcritError(f"{error.args[0]} is not set; signoff runs this bench") from None
    except (OSError, ValueError) as error:
        raise qcrit.QcritError(str(error)) from None
    return folder, header, netlist, corner, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Critical charge of every node of an extracted storage cell")
    parser.add_argument("--cell", default="avr_c2_x1")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once, by default one a core")
    args = parser.parse_args(argv)

    # Upsets are the sign-off row's to judge, so only a search that cannot
    # run ends the bench with an error.
    try:
        folder, header, path, corner, vdd = environment()
        cell = storage(args.cell)
        netlist = qcrit.read_netlist(path, args.cell)
        started = time.monotonic()
        found = qcrit.campaign(cell, netlist, header, vdd, folder / "qcrit", args.workers)
        lines = qcrit.report(found, corner)
    except (qcrit.QcritError, spice.SpiceError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    lines.append(f"  {(time.monotonic() - started) / 60:.2f} min")
    (folder / "qcrit.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"single_upsets = {len(found.upsets)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
