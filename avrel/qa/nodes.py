# ==============================================================================
# nodes.py  Spacing of the diffusions of labelled storage nodes
# ==============================================================================

import argparse
import itertools
import math
import pathlib
import sys

import klayout.db as db

from avrel.tech import LAYERS

# Conductors and the cuts between them, as the kit's LVS deck connects them.
# Source and drain diffusion reaches Metal1 through Cont, and so does GatPoly.
JOINS = [
    ("diffusion", "Cont"),
    ("GatPoly", "Cont"),
    ("Cont", "Metal1"),
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
    ("Metal2", "Via2"),
    ("Via2", "Metal3"),
]
LABELS = "Metal1.text"


class NodeError(Exception):
    pass

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read(path):
    """The one top cell of a GDS file, flattened into regions in nm: ({layer: Region}, [(text, Point)], name)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NodeError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NodeError(f"{path}: not readable as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NodeError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    scale = db.ICplxTrans(layout.dbu / 0.001)

    regions = {}
    for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "prBoundary"):
        index = layout.find_layer(*LAYERS[name])
        found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = found.merged().transformed(scale)

    index = layout.find_layer(*LAYERS[LABELS])
    texts = [] if index is None else [(text.string, scale * text.position())
                                      for text in db.Texts(top.begin_shapes_rec(index)).each()]
    return regions, texts, top.name


def taps(regions):
    """{'ptap': Region, 'ntap': Region}: Activ in pSD outside NWell, and Activ in NWell outside pSD."""
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    return {"ptap": ((activ & psd) - nwell).merged(), "ntap": ((activ & nwell) - psd).merged()}


def diffusion(regions):
    """Source and drain diffusion: Activ not under GatPoly, with the ring taps left out."""
    found = taps(regions)
    return (regions["Activ"] - regions["GatPoly"] - found["ptap"] - found["ntap"]).merged()

# ------------------------------------------------------------------------------
# Tracing
# ------------------------------------------------------------------------------

def touching(first, second):
    return first.bbox().touches(second.bbox()) and not db.Region(first).interacting(db.Region(second)).is_empty()


def nets(regions):
    """{(layer, index): net} over every polygon of the conductors, joined where JOINS says they touch."""
    conductors = dict(regions, diffusion=diffusion(regions))
    polygons = {layer: list(conductors[layer].each()) for pair in JOINS for layer in pair}
    parent = {(layer, index): (layer, index) for layer, found in polygons.items() for index in range(len(found))}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for lower, upper in JOINS:
        for i, first in enumerate(polygons[lower]):
            for j, second in enumerate(polygons[upper]):
                if touching(first, second):
                    parent[root((lower, i))] = root((upper, j))
    return {key: root(key) for key in parent}, polygons


def trace(path, names):
    """{name: Region} of the source and drain diffusion on the net of each node's Metal1 label."""
    regions, texts, _ = read(path)
    return trace_read(regions, texts, names, path)


def trace_read(regions, texts, names, path):
    """trace() on a layout already read from path.

    NodeError where the answer is not clear: a node without a label, a label
    on no Metal1, a name on two nets, two labels on one net, or a node net
    without diffusion.
    """
    net, polygons = nets(regions)

    labels = {}
    for text, point in texts:
        on = [index for index, polygon in enumerate(polygons["Metal1"]) if polygon.inside(point)]
        if not on:
            if text in names:
                raise NodeError(f"{path}: label {text} at {point.x / 1000:.3f}, {point.y / 1000:.3f} um lies on no Metal1")
            continue
        labels.setdefault(text, set()).add(net["Metal1", on[0]])

    found = {}
    for name in names:
        if name not in labels:
            raise NodeError(f"{path}: no Metal1 label {name}")
        if len(labels[name]) > 1:
            raise NodeError(f"{path}: label {name} lies on {len(labels[name])} nets")
        found[name] = next(iter(labels[name]))
    for name in names:
        others = sorted(text for text, held in labels.items() if text != name and found[name] in held)
        if others:
            raise NodeError(f"{path}: the net of {name} also carries the label {', '.join(others)}")

    diffusions = {}
    for name in names:
        held = [polygon for index, polygon in enumerate(polygons["diffusion"]) if net["diffusion", index] == found[name]]
        if not held:
            raise NodeError(f"{path}: label {name} lies on a net without source or drain diffusion")
        diffusions[name] = db.Region(held)
    return diffusions

# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

def foot(point, edge):
    """The point of the edge nearest to the point, as (x, y) floats."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return edge.p1.x + t * dx, edge.p1.y + t * dy


def point_to_edge(point, edge):
    x, y = foot(point, edge)
    return math.hypot(point.x - x, point.y - y)


def nearest(first, second):
    """(nm, point of first, point of second): the smallest edge-to-edge distance and where it lies.

    Where the regions touch, the distance is 0 and both points are the centre
    of the touching part of the first region.
    """
    met = first.interacting(second)
    if not met.is_empty():
        middle = met.bbox().center()
        return 0.0, middle, middle
    best = (math.inf, None, None)
    for one in first.edges().each():
        for other in second.edges().each():
            if one.intersects(other):
                point = one.p1
                return 0.0, point, point
            for point, edge, on_first in ((one.p1, other, True), (one.p2, other, True),
                                          (other.p1, one, False), (other.p2, one, False)):
                distance = point_to_edge(point, edge)
                if distance < best[0]:
                    x, y = foot(point, edge)
                    there = db.Point(round(x), round(y))
                    best = (distance, point, there) if on_first else (distance, there, point)
    return best


def spacing(first, second):
    """Smallest edge-to-edge distance between two regions in nm, 0 where they touch."""
    return nearest(first, second)[0]


def same_value(names):
    """Pairs of nodes in ring order that hold the same value: an even number of places apart."""
    return {frozenset((a, b)) for (i, a), (j, b) in itertools.combinations(enumerate(names), 2) if (j - i) % 2 == 0}


def spacings(path, names):
    """[(first, second, nm, same)] for every pair of the nodes, in the order given."""
    if len(names) < 2 or len(set(names)) != len(names):
        raise NodeError(f"the nodes {' '.join(names)} are not two or more different names")
    diffusions = trace(path, names)
    same = same_value(names)
    return [(a, b, spacing(diffusions[a], diffusions[b]), frozenset((a, b)) in same)
            for a, b in itertools.combinations(names, 2)]


def closest(pairs):
    """The pair with the least spacing."""
    return min(pairs, key=lambda pair: pair[2])


def farthest(pairs):
    """The pair with the greatest spacing."""
    return max(pairs, key=lambda pair: pair[2])


def report(pairs):
    """The table of pairs, then the closest pair and the nearest same-value pair beside the farthest other."""
    lines = ["pair     spacing (um)"]
    lines += [f"{a} {b}  {nm / 1000:10.3f}{'  same value' if same else ''}" for a, b, nm, same in pairs]
    a, b, nm, _ = closest(pairs)
    lines.append(f"closest: {a} {b} {nm / 1000:.3f} um")
    same = [pair for pair in pairs if pair[3]]
    other = [pair for pair in pairs if not pair[3]]
    if same and other:
        a, b, nm, _ = closest(same)
        c, d, far, _ = farthest(other)
        lines.append(f"nearest same-value pair: {a} {b} {nm / 1000:.3f} um; farthest other pair: {c} {d} {far / 1000:.3f} um")
    return lines

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avrel.qa.nodes",
                                     description="spacing of the source and drain diffusions of labelled storage nodes")
    parser.add_argument("gds")
    parser.add_argument("--nodes", nargs="+", required=True, help="node labels in ring order")
    args = parser.parse_args(argv)
    try:
        pairs = spacings(args.gds, args.nodes)
    except NodeError as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(pairs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
