#!/usr/bin/env python3
# ==============================================================================
# hardening.py  Hardening rules over every built cell layout
# ==============================================================================

import os
import pathlib
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[1]
GDS_DIR = pathlib.Path("build/gds")
CDL_DIR = pathlib.Path("cells")
LISTING = pathlib.Path("avrel/qa/storage.toml")

# signoff runs benches with the system python3 from the project root, which
# must not leave bytecode in the source folders
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))

from avrel.cells import CELLS  # noqa: E402
from avrel.qa import hardening, nodes  # noqa: E402


def main():
    # Violations are the sign-off row's to judge, so only a check that cannot
    # run ends the bench with an error. Under signoff, the labelled nodes must
    # be nets on a loop of the extracted cell, so that the report belongs to
    # the circuit that signoff names.
    try:
        lines = hardening.report(hardening.check_library(CELLS, GDS_DIR, CDL_DIR, LISTING))
        if "SIGNOFF_NETLIST" in os.environ:
            groups = hardening.extracted_groups(os.environ["SIGNOFF_NETLIST"], hardening.read_list(LISTING))
            lines[-1:-1] = [f"extracted {cell}: {' '.join(names)} on a loop" for cell, names in groups.items()]
    except (hardening.HardeningError, nodes.NodeError) as error:
        print(f"hardening: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if "SIGNOFF_DIR" in os.environ:
        (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "hardening.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
