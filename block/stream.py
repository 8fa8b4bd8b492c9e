# ==============================================================================
# stream.py  Routed DEF and cell GDS merged into one GDS
# ==============================================================================

import argparse
import os
import pathlib
import re
import sys

import klayout.db as db

ROOT     = pathlib.Path(__file__).resolve().parents[1]
KIT_MAP  = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
KIT_TECH = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class StreamError(Exception):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT must name the folder of the process kits")
    path = pathlib.Path(root, relative)
    if not path.is_file():
        raise StreamError(f"{path}: no such file")
    return path


def existing(paths, what):
    paths = [pathlib.Path(path) for path in paths]
    if not paths:
        raise StreamError(f"no {what} given")
    for path in paths:
        if not path.is_file():
            raise StreamError(f"{path}: no such file")
    return paths


def placed_masters(text):
    """The master of every component that the DEF places."""
    body = re.search(r"(?ms)^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text)
    if not body:
        raise StreamError("the DEF has no COMPONENTS section")
    masters = re.findall(r"(?m)^\s*-\s+\S+\s+(\S+)", body[1])
    if not masters:
        raise StreamError("the DEF places no component")
    return set(masters)


def stream(definition, lefs, cells, out):
    """Reads the routed DEF over the LEF views, puts each cell's own GDS in place of its abstract, and writes out."""
    definition = existing([definition], "DEF")[0]
    lefs, cells = existing(lefs, "LEF"), existing(cells, "cell GDS")
    text = definition.read_text()
    design = re.search(r"(?m)^DESIGN\s+(\S+)\s*;", text)
    if not design or "END DESIGN" not in text:
        raise StreamError(f"{definition}: cut off or not DEF")
    masters = placed_masters(text)

    # routed layout over the abstracts
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_file(KIT_MAP))
    config.lef_files = [str(kit_file(KIT_TECH))] + [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.dbu = 0.001
    layout = db.Layout()
    layout.read(str(definition), options)
    if not layout.has_cell(design[1]):
        raise StreamError(f"{definition}: KLayout read no cell {design[1]}")
    top = layout.cell(design[1])

    # The abstracts are emptied, and reading the cell GDS fills the cells of
    # the same name with their layout.
    for master in masters:
        if not layout.has_cell(master):
            raise StreamError(f"{definition}: KLayout made no cell for the master {master}")
        layout.cell(master).clear()
    for path in cells:
        layout.read(str(path))
    empty = sorted(master for master in masters if layout.cell(master).is_empty())
    if empty:
        raise StreamError(f"no GDS was given for {', '.join(empty)}")

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    saving = db.SaveLayoutOptions()
    saving.add_cell(top.cell_index())
    layout.write(str(out), saving)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/stream.py")
    parser.add_argument("--def", dest="definition", default="build/block/avrel_pipe.def")
    parser.add_argument("--lef", nargs="+", default=["lef/avrel_site.lef", *sorted(map(str, pathlib.Path("build/lef").glob("avr_*.lef")))])
    parser.add_argument("--gds", nargs="+", default=sorted(map(str, pathlib.Path("build/gds").glob("avr_*.gds"))))
    parser.add_argument("--out", default="build/block/avrel_pipe.gds")
    args = parser.parse_args(argv)
    try:
        print(f"wrote {stream(args.definition, args.lef, args.gds, args.out)}")
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
