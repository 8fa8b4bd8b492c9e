# ==============================================================================
# build.py  Writes every cell's GDS into build/gds
# ==============================================================================

import argparse
import importlib
import pathlib
import sys

from avrel.cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of Avrel cells")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            sys.exit(f"build: unknown cell {name}; the library has {', '.join(CELLS)}")
        canvas = importlib.import_module(f"avrel.cells.{name}").build()
        path = canvas.write(pathlib.Path(args.out) / f"{name}.gds")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
