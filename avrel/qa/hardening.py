# ==============================================================================
# hardening.py  Hardening rules HR.1 to HR.4 over cell layouts
# ==============================================================================

import argparse
import dataclasses
import itertools
import pathlib
import sys
import tomllib

import klayout.db as db

from avrel import template as T
from avrel.cells import CELLS
from avrel.qa import nodes
from avrel.tech import RULES as R

# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------

NODE_SPACE    = 2000                        # HR.1, between state-node diffusions of one group
RUN           = T.RING                      # HR.2, Activ height of a ring run
GRID_FIRST    = T.RING_FIRST                # HR.2, first grid site from a run's left end
GRID_PITCH    = T.RING_PITCH
SITE_FIRST    = T.M2_OFFSET                 # HR.2, site centres under a rail
SITE_PITCH    = T.SITE
CONTACT_HALF  = R["Cnt.a"] // 2
CONTACT_METAL = CONTACT_HALF + R["M1.c1"]   # half length of a contact's Metal1 along its run
WIRE_SPACE    = R["M1.b"]

RAILS    = ("VDD", "VSS")                   # Metal1 labels of the rails over the runs
SUPPLIES = {"VDD", "VSS", "VDDH"}           # nets that close no loop in a schematic


class HardeningError(Exception):
    pass


@dataclasses.dataclass
class Violation:
    rule: str
    cell: str
    text: str
    x: int | None = None                    # nm; None for the whole cell
    y: int | None = None

    def line(self):
        where = "cell" if self.x is None else f"x = {self.x / 1000:.3f} um, y = {self.y / 1000:.3f} um"
        return f"{self.rule}  {self.cell}  {where}  {self.text}"


@dataclasses.dataclass
class Result:
    cell: str
    summary: dict                           # rule: one line of what was counted or measured
    violations: list
    pairs: list = dataclasses.field(default_factory=list)   # HR.1 (first, second, nm, same value)

    def lines(self):
        lines = [self.cell]
        lines += [f"  {rule}  {text}" for rule, text in sorted(self.summary.items())]
        lines += [f"  violation {violation.line()}" for violation in self.violations]
        return lines

# ------------------------------------------------------------------------------
# Storage list
# ------------------------------------------------------------------------------

def read_list(path):
    """{cell: {'nodes': [...]} or {'unhardened': reason}} from the storage list."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HardeningError(f"{path}: no such file")
    try:
        entries = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HardeningError(f"{path}: not readable as TOML ({error})") from None
    for cell, entry in entries.items():
        if not isinstance(entry, dict):
            raise HardeningError(f"{path}: {cell} is not a table")
        if unknown := sorted(set(entry) - {"nodes", "unhardened"}):
            raise HardeningError(f"{path}: {cell} has the unknown key {', '.join(unknown)}")
        if len(entry) != 1:
            raise HardeningError(f"{path}: {cell} must give either nodes or unhardened")
        if "nodes" in entry:
            names = entry["nodes"]
            if (not isinstance(names, list) or len(names) < 2 or len(set(names)) != len(names)
                    or not all(isinstance(name, str) and name for name in names)):
                raise HardeningError(f"{path}: the nodes of {cell} are not two or more different names")
        elif not isinstance(entry["unhardened"], str):
            raise HardeningError(f"{path}: the unhardened reason of {cell} is not a string")
    return entries

# ------------------------------------------------------------------------------
# Schematic loops
# ------------------------------------------------------------------------------

def read_text(path):
    """The text of a netlist file; HardeningError where it is missing or not text."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HardeningError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError as error:
        raise HardeningError(f"{path}: not readable ({error})") from None


def logical_lines(text):
    """[(number, line)] of a SPICE text, each + continuation joined to the line it continues."""
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_cdl(path, cell):
    """[(name, drain, gate, source)] of the MOS devices of the cell's subcircuit."""
    lines = logical_lines(read_text(path))

    # Every line is read, also those of other subcircuits, so that a garbled
    # file fails wherever it is garbled.
    devices, inside, found = [], None, False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and inside is None:
            inside = words[1]
            found = found or inside == cell
        elif keyword == ".ends" and inside is not None:
            inside = None
        elif inside is not None and keyword.startswith("m") and len(words) >= 6:
            if inside == cell:
                devices.append((words[0], words[1], words[2], words[3]))
        else:
            raise HardeningError(f"{path}, line {number}: not read as a subcircuit line or a MOS device: {line.strip()}")
    if not found:
        raise HardeningError(f"{path}: no subcircuit {cell}")
    return devices


def loop_nets(devices):
    """Nets of the schematic that lie on a feedback loop, sorted.

    Nets joined by channels form one stage. A device leads from the stage of
    its gate to the stage of its channel, and a loop is a stage that leads
    back to itself. A diode, whose gate is one of its own channel terminals,
    leads nowhere.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, drain, _, source in devices:
        if drain not in SUPPLIES and source not in SUPPLIES:
            parent[root(drain)] = root(source)
        for net in (drain, source):
            if net not in SUPPLIES:
                root(net)

    edges = {}
    for _, drain, gate, source in devices:
        if gate in SUPPLIES or gate in (drain, source):
            continue
        for net in (drain, source):
            if net not in SUPPLIES:
                edges.setdefault(root(gate), set()).add(root(net))

    def reaches(start):
        seen, stack = set(), list(edges.get(start, ()))
        while stack:
            stage = stack.pop()
            if stage == start:
                return True
            if stage not in seen:
                seen.add(stage)
                stack.extend(edges.get(stage, ()))
        return False

    looped = {stage for stage in edges if reaches(stage)}
    return sorted(net for net in parent if root(net) in looped)

def extracted_groups(path, listing):
    """{cell: nodes} of the listed groups found on loops of an extracted netlist's subcircuits.

    An extracted device is an X or M line whose model name starts with sg13_,
    and net names are compared in upper case, as SPICE reads them.
    HardeningError where the netlist holds no listed group, or a group's node
    is not a net on a loop of its cell.
    """
    text = read_text(path)

    circuits, cell = {}, None
    for _, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            cell = words[1]
            circuits[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell is not None and keyword[0] in "xm":
            model = next((word for word in words[1:] if word.lower().startswith("sg13_")), None)
            if model is not None:
                drain, gate, source = (word.upper() for word in words[1:4])
                circuits[cell].append((words[0], drain, gate, source))

    found = {}
    for cell, devices in circuits.items():
        names = listing.get(cell, {}).get("nodes")
        if not names:
            continue
        loops = loop_nets(devices)
        if missing := [name for name in names if name.upper() not in loops]:
            raise HardeningError(f"{path}: the extracted {cell} has no net {' '.join(missing)} on a loop")
        found[cell] = names
    if not found:
        raise HardeningError(f"{path}: no subcircuit of a cell with an interlocked group in the storage list")
    return found

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Cell:
    name: str
    regions: dict
    texts: list
    boundary: db.Box


def read_cell(path):
    regions, texts, name = nodes.read(path)
    if regions["prBoundary"].is_empty():
        raise HardeningError(f"{path}: no prBoundary")
    return Cell(name, regions, texts, regions["prBoundary"].bbox())


def centre(box):
    return box.center().x, box.center().y


def run_bands(polygon):
    """The runs of one tap polygon: its lower and upper bands, or the polygon itself where it is one run."""
    box = polygon.bbox()
    if box.height() <= RUN:
        return [box]
    return [db.Box(box.left, box.bottom, box.right, box.bottom + RUN),
            db.Box(box.left, box.top - RUN, box.right, box.top)]


def crossings(foreign, band):
    """(left, right) of each Metal1 piece that crosses the band from below it to above it.

    Metal1 that ends inside the band, such as the pad of a contact whose
    neighbours were left out, crosses nothing and exempts no site.
    """
    tall = db.Box(band.left, band.bottom - 1, band.right, band.top + 1)
    pieces = [piece.bbox() for piece in (foreign & db.Region(tall)).each()]
    return sorted((box.left, box.right) for box in pieces if box.bottom == tall.bottom and box.top == tall.top)


def near_wire(x, wires):
    """True where a contact's Metal1 centred on x comes within M1.b of a wire (left, right)."""
    return any(max(left - (x + CONTACT_METAL), (x - CONTACT_METAL) - right) < WIRE_SPACE for left, right in wires)

# ------------------------------------------------------------------------------
# HR.2 ring contacts
# ------------------------------------------------------------------------------

def check_contacts(cell):
    regions = cell.regions
    taps = nodes.taps(regions)
    cuts = regions["Cont"]
    held = {centre(polygon.bbox()) for polygon in cuts.each()
            if polygon.is_box() and polygon.bbox().width() == polygon.bbox().height() == R["Cnt.a"]}
    metal = regions["Metal1"]
    rails = db.Region([polygon for polygon in metal.each()
                       if any(text in RAILS and polygon.inside(point) for text, point in cell.texts)])

    violations, counts = [], dict(rail_runs=0, inner_runs=0, sites=0, contacts=0, cut=0, crossings=0)
    for kind in ("ptap", "ntap"):
        for polygon in taps[kind].each():
            ring = db.Region(polygon)
            own_metal = metal.interacting(cuts.interacting(ring))
            foreign = metal - own_metal
            for band in run_bands(polygon):
                y = band.center().y
                if not db.Region(band).inside(rails).is_empty():
                    counts["rail_runs"] += 1
                    sites = range(cell.boundary.left + SITE_FIRST, cell.boundary.right, SITE_PITCH)
                    sites = [x for x in sites
                             if band.left + RUN // 2 <= x <= band.right - RUN // 2]
                    wires = []
                else:
                    counts["inner_runs"] += 1
                    sites = range(band.left + GRID_FIRST, band.right - GRID_FIRST + 1, GRID_PITCH)
                    wires = crossings(foreign, band)
                    counts["crossings"] += len(wires)
                for x in sites:
                    counts["sites"] += 1
                    if near_wire(x, wires):
                        counts["cut"] += 1
                    elif (x, y) in held:
                        counts["contacts"] += 1
                    else:
                        violations.append(Violation("HR.2", cell.name, f"no contact at a {kind} ring site", x, y))
    summary = (f"{counts['rail_runs']} runs under rails and {counts['inner_runs']} inside, "
               f"{counts['sites']} sites, {counts['contacts']} contacts, "
               f"{counts['cut']} sites cut by {counts['crossings']} crossing wires, "
               f"{len(violations)} missing; side legs not checked")
    return summary, violations

# ------------------------------------------------------------------------------
# HR.3 closed rings
# ------------------------------------------------------------------------------

def gaps(polygon):
    """Pieces missing from the frame of the polygon's bounding box."""
    box = polygon.bbox()
    frame = db.Region(box)
    if box.width() > 2 * RUN and box.height() > 2 * RUN:
        frame -= db.Region(box.enlarged(-RUN, -RUN))
    return list((frame - db.Region(polygon)).each())


def check_rings(cell):
    regions = cell.regions
    taps = nodes.taps(regions)
    gates = ((regions["Activ"] & regions["GatPoly"]) - taps["ptap"] - taps["ntap"]).merged()
    if gates.is_empty():
        return "no devices, rings not checked", []

    violations, closed = [], 0
    inside = {"ptap": db.Region(), "ntap": db.Region()}
    for kind in ("ptap", "ntap"):
        for polygon in taps[kind].each():
            if polygon.holes():
                closed += 1
                inside[kind] += db.Region(polygon).holes()
                continue
            for gap in gaps(polygon) or [polygon]:
                x, y = centre(gap.bbox())
                violations.append(Violation("HR.3", cell.name, f"{kind} ring open", x, y))

    count = 0
    for gate in gates.each():
        count += 1
        kind = "ntap" if not db.Region(gate).inside(regions["pSD"]).is_empty() else "ptap"
        if db.Region(gate).inside(inside[kind]).is_empty():
            device = "PMOS" if kind == "ntap" else "NMOS"
            x, y = centre(gate.bbox())
            violations.append(Violation("HR.3", cell.name, f"{device} gate outside a closed {kind} ring", x, y))
    summary = f"{closed} closed rings, {count} gates, {len(violations)} violations"
    return summary, violations

# ------------------------------------------------------------------------------
# HR.4 storage listing and HR.1 node spacing
# ------------------------------------------------------------------------------

def check_storage(cell, path, devices, listing):
    """HR.4 and HR.1 of one cell; returns ({rule: summary}, violations, pairs)."""
    loops = loop_nets(devices)
    entry = listing.get(cell.name)
    if not loops:
        note = "no loop in the schematic" + ("; its listing is not used" if entry else "")
        return {"HR.4": note}, [], []
    where = f"loop through {' '.join(loops)}"
    if entry is None:
        return {"HR.4": where}, [Violation("HR.4", cell.name, "storage cell neither labelled nor listed")], []
    if "unhardened" in entry:
        reason = entry["unhardened"].strip()
        if not reason:
            return {"HR.4": where}, [Violation("HR.4", cell.name, "listed as unhardened without a reason")], []
        return {"HR.4": f"{where}; listed as unhardened", "HR.1": "no interlocked group"}, [], []

    names = entry["nodes"]
    if stray := [name for name in names if name not in loops]:
        return {"HR.4": where}, [Violation("HR.4", cell.name, f"listed node {' '.join(stray)} lies on no loop of the schematic")], []
    try:
        diffusions = nodes.trace_read(cell.regions, cell.texts, names, path)
    except nodes.NodeError as error:
        return {"HR.4": where}, [Violation("HR.4", cell.name, str(error).removeprefix(f"{path}: "))], []

    same = nodes.same_value(names)
    pairs, violations = [], []
    for a, b in itertools.combinations(names, 2):
        nm, one, other = nodes.nearest(diffusions[a], diffusions[b])
        pairs.append((a, b, nm, frozenset((a, b)) in same, (one.x + other.x) // 2, (one.y + other.y) // 2))
    for a, b, nm, _, x, y in pairs:
        if nm < NODE_SPACE:
            violations.append(Violation("HR.1", cell.name, f"{a} and {b} lie {nm / 1000:.3f} um apart", x, y))
    others = [pair for pair in pairs if not pair[3]]
    if others:
        c, d, far, *_ = max(others, key=lambda pair: pair[2])
        for a, b, nm, is_same, x, y in pairs:
            if is_same and nm < far:
                violations.append(Violation("HR.1", cell.name, f"same-value pair {a} {b} at {nm / 1000:.3f} um "
                                            f"lies nearer than {c} {d} at {far / 1000:.3f} um", x, y))
    measured = ", ".join(f"{a} {b} {nm / 1000:.3f}{' (same value)' if is_same else ''}" for a, b, nm, is_same, *_ in pairs)
    summary = {"HR.4": f"{where}; labels {' '.join(names)} present",
               "HR.1": f"{len(pairs)} pairs in um: {measured}"}
    return summary, violations, [pair[:4] for pair in pairs]

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def check(name, gds, cdl, listing):
    """The Result of one cell from its GDS, its schematic and the storage list."""
    cell = read_cell(gds)
    if cell.name != name:
        raise HardeningError(f"{gds}: the top cell is {cell.name}, not {name}")
    devices = read_cdl(cdl, name)
    summary, violations = {}, []
    summary["HR.2"], found = check_contacts(cell)
    violations += found
    summary["HR.3"], found = check_rings(cell)
    violations += found
    more, found, pairs = check_storage(cell, gds, devices, listing)
    summary.update(more)
    summary.setdefault("HR.1", "no interlocked group")
    violations += found
    return Result(name, summary, violations, pairs)


def check_library(names, gds_dir, cdl_dir, list_path):
    """[Result] of each named cell, from GDS_DIR/NAME.gds and CDL_DIR/NAME.cdl."""
    if not names:
        raise HardeningError("no cells to check")
    listing = read_list(list_path)
    return [check(name, pathlib.Path(gds_dir) / f"{name}.gds", pathlib.Path(cdl_dir) / f"{name}.cdl", listing)
            for name in names]


def report(results):
    lines = []
    for result in results:
        lines += result.lines()
    lines.append(f"violations = {sum(len(result.violations) for result in results)}")
    return lines

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avrel.qa.hardening",
                                     description="hardening rules HR.1 to HR.4 over cell layouts")
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to check (default: the library)")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--cdl", default="cells", help="folder of CELL.cdl")
    parser.add_argument("--list", default="avrel/qa/storage.toml", help="storage list")
    parser.add_argument("--report", help="file for the report, besides the output")
    args = parser.parse_args(argv)
    try:
        lines = report(check_library(args.cells, args.gds, args.cdl, args.list))
    except (HardeningError, nodes.NodeError) as error:
        print(f"hardening: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if args.report:
        pathlib.Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(args.report).write_text("\n".join(lines) + "\n")
    return 0 if lines[-1] == "violations = 0" else 1


if __name__ == "__main__":
    sys.exit(main())
