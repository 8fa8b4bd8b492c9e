# ==============================================================================
# build.py  Writes every cell's GDS into build/gds
# ==============================================================================

import argparse
import importlib
import pathlib
import sys

from avrel.cells import CELLS
from avrel.draw import write


def generator(name):
    """The function of avrel/cells/NAME.py that returns the cell's component."""
    return getattr(importlib.import_module(f"avrel.cells.{name}"), name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of Avrel cells")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.cells if name not in CELLS]:
        sys.exit(f"build: unknown cell {', '.join(unknown)}; the library has {', '.join(CELLS)}")
    for name in args.cells:
        path = write(generator(name)(), pathlib.Path(args.out) / f"{name}.gds")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
