# ==============================================================================
# __main__.py  Characterises the cells into one Liberty file per corner
# ==============================================================================

import argparse
import pathlib
import shutil
import sys
import time

from avrel.characterise import cells, jobs, liberty, measure, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avrel.characterise")
    parser.add_argument("--cells", nargs="+", default=list(cells.CELLS), choices=list(cells.CELLS))
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char", help="run folders, emptied first")
    parser.add_argument("-j", "--workers", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    args = parser.parse_args(argv)

    try:
        corners = spice.corners()
        netlists = {name: pathlib.Path(args.extracted) / f"{name}.spice" for name in args.cells}
        for name, netlist in netlists.items():
            spice.ports(netlist, name)
        sizes = {name: liberty.area(pathlib.Path(args.lef) / f"{name}.lef", name) for name in args.cells}
        work = pathlib.Path(args.work)
        shutil.rmtree(work, ignore_errors=True)

        started = time.monotonic()
        found = jobs.characterise(args.cells, corners, netlists, work, args.workers)
        for corner in corners:
            path = pathlib.Path(args.out) / f"avrel_{corner.name}.lib"
            liberty.write(path, corner, args.cells, found, sizes, work)
            print(f"wrote {path}")
        print(f"characterised {len(args.cells)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s")
    except (jobs.CharacteriseError, spice.SpiceError, measure.MeasureError, liberty.LibertyError, cells.CellError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
