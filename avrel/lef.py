# ==============================================================================
# lef.py  LEF abstracts written from the cell GDS
# ==============================================================================

import argparse
import pathlib
import re
import sys

import klayout.db as db

from avrel.cells import CELLS
from avrel.tech import LAYERS, METALS

SITE = "avrel_site"
USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(Exception):
    pass


def pininfo(cdl, cell):
    """[(pin, direction)] in the order of the schematic's .SUBCKT line."""
    try:
        text = pathlib.Path(cdl).read_text()
    except OSError as error:
        raise LefError(f"{cdl}: {error.strerror}") from None
    head = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)\n\*\.PININFO\s+([^\n]*)", text, re.M | re.I)
    if not head:
        raise LefError(f"{cdl}: no .SUBCKT {cell} line followed by *.PININFO")
    ports, entries = head[1].split(), [entry.split(":") for entry in head[2].split()]
    if any(len(entry) != 2 for entry in entries):
        raise LefError(f"{cdl}: *.PININFO of {cell} has an entry that is not PIN:DIRECTION")
    given = dict(entries)
    if set(given) != set(ports) or not set(given.values()) <= set(DIRECTIONS):
        raise LefError(f"{cdl}: *.PININFO of {cell} does not give one direction I, O or B to each port")
    return [(port, DIRECTIONS[given[port]]) for port in ports]


def read(gds, cell):
    """The cell's flat layout, or LefError."""
    path = pathlib.Path(gds)
    if not path.is_file():
        raise LefError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{gds}: not readable as GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise LefError(f"{gds}: holds no cell {cell}")
    top = layout.cell(cell)
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*LAYERS[layer])
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found.transformed(db.ICplxTrans(layout.dbu / 0.001))


def texts(layout, top, layer):
    index = layout.find_layer(*LAYERS[layer])
    scale = db.ICplxTrans(layout.dbu / 0.001)
    return [] if index is None else [(text.string, scale * text.position()) for text in db.Texts(top.shapes(index)).each()]


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def shape_lines(polygon):
    box = polygon.bbox()
    if polygon.is_box():
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def abstract(gds, cdl, cell):
    """The LEF text of one macro."""
    layout, top = read(gds, cell)
    boundary = region(layout, top, "prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{gds}: {cell} needs exactly one prBoundary box, and has {boundary.count()}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: the prBoundary of {cell} does not start at the origin")
    ports = pininfo(cdl, cell)

    # pins: pin-purpose shapes, each named by the label inside it
    pins, covered = {port: {} for port, _ in ports}, {}
    for metal in METALS:
        shapes, labels = region(layout, top, f"{metal}.pin"), texts(layout, top, f"{metal}.text")
        covered[metal] = shapes
        for polygon in shapes.each():
            names = {name for name, point in labels if polygon.inside(point)}
            if not names:
                raise LefError(f"{gds}: a {metal} pin shape at {um(polygon.bbox().center().x)}, "
                               f"{um(polygon.bbox().center().y)} has no label")
            if len(names) > 1:
                raise LefError(f"{gds}: a {metal} pin shape holds the labels {', '.join(sorted(names))}")
            name = names.pop()
            if name not in pins:
                raise LefError(f"{gds}: pin {name} is no port of {cell} in {cdl}")
            pins[name].setdefault(metal, []).append(polygon)
    if missing := [port for port, shapes in pins.items() if not shapes]:
        raise LefError(f"{gds}: {cell} has no pin shape for {', '.join(missing)}")

    lines = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port, direction in ports:
        use = USES.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, polygons in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {shape_lines(polygon)}" for polygon in polygons]
        lines += ["    END", f"  END {port}"]

    # obstructions: every drawn metal that no pin shape covers
    obstruction = []
    for metal in METALS:
        rest = region(layout, top, metal) - covered[metal]
        if not rest.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      {shape_lines(polygon)}" for polygon in rest.each()]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def write(gds, cdl, cell, out):
    text = "\n".join([
        "# " + "=" * 78,
        f"# {cell}.lef  LEF abstract, written by avrel/lef.py from the GDS",
        "# " + "=" * 78,
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        abstract(gds, cdl, cell),
        "END LIBRARY",
    ])
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write LEF abstracts from cell GDS")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="cells")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            path = write(f"{args.gds}/{cell}.gds", f"{args.cdl}/{cell}.cdl", cell, f"{args.out}/{cell}.lef")
            print(f"wrote {path}")
    except LefError as error:
        sys.exit(f"lef: {error}")


if __name__ == "__main__":
    main()
