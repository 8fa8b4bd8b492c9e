# ==============================================================================
# c2_overhead.py  Delay and energy overhead of the C-elements
# ==============================================================================

import dataclasses
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import c2_study  # noqa: E402
from avrel import qcrit  # noqa: E402
from avrel.characterise import liberty_read, spice  # noqa: E402

QcritError = qcrit.QcritError

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

EXTRACTED = "extracted"
SCHEMATIC = "schematic"
PLAIN     = "plain"

# cell: (netlist, subcircuit in it); each is named for its cell in the deck
SOURCES = {
    EXTRACTED: (ROOT / "build" / "extracted" / "avr_c2_x1.spice", "avr_c2_x1"),
    SCHEMATIC: (ROOT / "cells" / "avr_c2_x1.cdl",                 "avr_c2_x1"),
    PLAIN:     (ROOT / "benches" / "c2_plain.sp",                 "c2_plain"),
}
CELLS = tuple(SOURCES)
PORTS = c2_study.PORTS

LIBERTY      = ROOT / "lib" / "avrel_typ_1p2V_3p3V_25C.lib"
LIBERTY_CELL = "avr_c2_x1"

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

SLEW   = qcrit.SLEW     # 20 % to 80 % of each input edge
RAMP   = qcrit.RAMP
LOAD   = qcrit.LOAD     # on each Y
PERIOD = 4e-9           # from one input edge to the next
STEP   = 5e-12          # largest time step

# (A, B) from (0, 0) with Y at 0; four of the eight edges move Y, one on
# each arc
VECTORS = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0))
ARCS    = tuple(c2_study.arcs(VECTORS))

# ------------------------------------------------------------------------------
# Comparison with the Liberty
# ------------------------------------------------------------------------------

# a second figure agrees with the first within this factor either way
AGREEMENT = 1.2

# Liberty units
NS, PF, PJ = 1e-9, 1e-12, 1e-12

# a point this share beyond the grid's end, by the rounding of the units, is on it
ROUNDING = 1e-9


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def read_cells(cells=CELLS):
    """{cell: Netlist} read from SOURCES, each subcircuit renamed to its cell."""
    found = {}
    for cell in cells:
        path, name = SOURCES[cell]
        netlist = qcrit.read_netlist(path, name)
        if sorted(port.upper() for port in netlist.ports) != sorted(PORTS):
            raise QcritError(f"{path}: {name} has the ports {' '.join(netlist.ports)}, not {' '.join(PORTS)}")
        found[cell] = dataclasses.replace(netlist, name=cell)
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge(k):
    """The time at which the inputs of vector k cross half their swing."""
    return k * PERIOD


def window(arc):
    """(start, end) of an arc: from the start of its input edge to that of the next."""
    return edge(arc.vector) - RAMP, edge(arc.vector + 1) - RAMP


def source(pin, vdd):
    """An ideal straight ramp of pin at each change of its level."""
    column = "AB".index(pin)
    points = [(0.0, VECTORS[0][column])]
    for k in range(1, len(VECTORS)):
        before, after = VECTORS[k - 1][column], VECTORS[k][column]
        if before != after:
            points += [(edge(k) - RAMP / 2, before), (edge(k) + RAMP / 2, after)]
    pairs = " ".join(f"{time:.12g} {level * vdd:.9g}" for time, level in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({pairs})"


def deck(corner, netlists):
    """The deck of one corner: each cell of netlists ({cell: Netlist}) on a, b, with its own vdd_<cell>."""
    vdd, half = corner.vdd, corner.vdd / 2
    supplies = {"A": "a", "B": "b", "VSS": "0"}
    stop = edge(len(VECTORS))
    lines = [f"* c2_overhead delay and energy at {corner.name}", spice.header(corner), source("A", vdd),
             source("B", vdd)]

    # cells, supplies and loads
    for cell, netlist in netlists.items():
        nets = {"Y": f"y_{cell}", "VDD": f"vdd_{cell}"} | supplies
        lines += [netlist.text(), f"vdd_{cell} vdd_{cell} 0 {vdd:.9g}",
                  f"x_{cell} {' '.join(nets[port.upper()] for port in netlist.ports)} {netlist.name}",
                  f"cy_{cell} y_{cell} 0 {LOAD:g}"]
    lines += [qcrit.OPTIONS, ".control", f"tran {STEP:g} {stop:.12g} 0 {STEP:g}"]

    # Energy is what VDD delivers over the window less the current at its end
    # times the window. That current is still a falling tail of a few to some
    # tens of nA, not yet the DC leakage, but it moves the energy by under 1 %.
    for arc in ARCS:
        word = "rise" if arc.rising else "fall"
        start, end = window(arc)
        for cell in netlists:
            key = f"{cell}_{arc.name.lower()}"
            lines += [f"meas tran d_{key} trig v({arc.pin.lower()}) val={half:.9g} td={start:.12g} {word}=1 "
                      f"targ v(y_{cell}) val={half:.9g} td={start:.12g} {word}=1",
                      f"meas tran q_{key} integ i(vdd_{cell}) from={start:.12g} to={end:.12g}",
                      f"meas tran i_{key} find i(vdd_{cell}) at={end:.12g}",
                      f"let e_{key} = -{vdd:.9g} * (q_{key} - i_{key} * {end - start:.12g})",
                      f'echo "point delay_{key} = $&d_{key} energy_{key} = $&e_{key}"']
    lines += [f'echo "{qcrit.END}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def results(log, cells=CELLS):
    """({cell: {arc: s}}, {cell: {arc: J}}) of a log; QcritError on an error, a missing, garbled or
    doubled value, a cut log, a delay outside its window or an energy that is not positive."""
    keys = [f"{kind}_{cell}_{arc.name.lower()}" for cell in cells for arc in ARCS for kind in ("delay", "energy")]
    merged = {}
    for line in qcrit.points(log, keys):
        for key, value in line.items():
            if key in merged or key not in keys:
                raise QcritError(f"{key} is printed twice or unknown")
            merged[key] = value

    delays, energies = {}, {}
    for cell in cells:
        delays[cell], energies[cell] = {}, {}
        for arc in ARCS:
            start, end = window(arc)
            delay = merged[f"delay_{cell}_{arc.name.lower()}"]
            energy = merged[f"energy_{cell}_{arc.name.lower()}"]
            if not 0 < delay < end - edge(arc.vector):
                raise QcritError(f"the {arc.name} delay of {cell} is {delay:g} s")
            if not energy > 0:
                raise QcritError(f"the {arc.name} energy of {cell} is {energy:g} J")
            delays[cell][arc.name], energies[cell][arc.name] = delay, energy
    return delays, energies


def measure(corner, netlists, folder):
    """Deck, run in folder and results of one corner."""
    log = qcrit.run_one(folder, deck(corner, netlists), init=True)
    return results(log, tuple(netlists))


# ------------------------------------------------------------------------------
# Overhead
# ------------------------------------------------------------------------------

def per_transition(energies):
    """The mean energy of the four Y edges of one cell, {arc: J}."""
    return sum(energies[arc.name] for arc in ARCS) / len(ARCS)


def overheads(delays, energies, cell, reference=PLAIN):
    """tPLH + tPHL of cell over reference's for A, B and both, and the energy per transition over reference's."""
    paired = ({(c2_study.INTERLOCKED, arc): delay for arc, delay in delays[cell].items()}
              | {(c2_study.REFERENCE, arc): delay for arc, delay in delays[reference].items()})
    return {"A":      c2_study.overhead(paired, ("A",)),
            "B":      c2_study.overhead(paired, ("B",)),
            "both":   c2_study.overhead(paired),
            "energy": per_transition(energies[cell]) / per_transition(energies[reference])}


# ------------------------------------------------------------------------------
# Liberty tables
# ------------------------------------------------------------------------------

def read_liberty(path=LIBERTY):
    """The library group; QcritError where it cannot be read or its units are not ns, pF and V."""
    try:
        library = liberty_read.read(path)
    except liberty_read.LibertyError as error:
        raise QcritError(str(error)) from None
    units = (library.attributes.get("time_unit"), library.attributes.get("capacitive_load_unit"),
             library.attributes.get("voltage_unit"))
    if units != ("1ns", ["1", "pf"], "1V"):
        raise QcritError(f"{path}: the units are {units}, not 1ns, (1,pf) and 1V")
    return library


def numbers(given, where):
    try:
        values = [float(word) for word in ",".join(given).split(",")]
    except (TypeError, ValueError):
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise QcritError(f"{where} is no list of numbers")
    return values


def liberty_table(library, kind, related, when, cell=LIBERTY_CELL, pin="Y"):
    """(slews in s, loads in F, values in ns or pJ) of the one table kind (cell_rise, cell_fall, rise_power,
    fall_power) of cell's pin with related_pin related and condition when."""
    group = "internal_power" if kind.endswith("power") else "timing"
    tables = [table
              for found in library.children("cell") if found.args == [cell]
              for output in found.children("pin") if output.args == [pin]
              for arc in output.children(group)
              if arc.attributes.get("related_pin") == related and arc.attributes.get("when") == when
              for table in arc.children(kind)]
    where = f"{kind} of {cell} {pin} from {related} when {when}"
    if len(tables) != 1:
        raise QcritError(f"the Liberty holds {len(tables)} {where}, not one")
    table = tables[0]
    templates = {found.args[0]: found for found in library.groups
                 if found.kind in ("lu_table_template", "power_lut_template") and found.args}
    template = templates.get(table.args[0] if table.args else "")
    axes = []
    for key in ("index_1", "index_2"):
        given = table.attributes.get(key, template.attributes.get(key) if template else None)
        axes.append(np.array(numbers(given, f"{key} of {where}")))
    values = np.array(numbers(table.attributes.get("values"), f"values of {where}"))
    if values.size != axes[0].size * axes[1].size or np.any(np.diff(axes[0]) <= 0) or np.any(np.diff(axes[1]) <= 0):
        raise QcritError(f"{where} holds {values.size} values on index_1 by index_2 of {axes[0].size} by "
                         f"{axes[1].size}, or an index that does not ascend")
    return axes[0] * NS, axes[1] * PF, values.reshape(axes[0].size, axes[1].size)


def bilinear(slews, loads, values, slew, load):
    """The table at (slew, load), linear in each between its grid points; QcritError outside the grid."""
    for axis, value in ((slews, slew), (loads, load)):
        if not axis[0] * (1 - ROUNDING) <= value <= axis[-1] * (1 + ROUNDING):
            raise QcritError(f"{slew:g} s and {load:g} F lie outside the table")
    across = np.array([np.interp(load, loads, row) for row in values])
    return float(np.interp(slew, slews, across))


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparison:
    what:    str
    deck:    float
    liberty: float
    factor:  float = AGREEMENT

    @property
    def agrees(self):
        """The deck's figure lies within factor of the Liberty's either way."""
        return c2_study.agrees(self.liberty, self.deck, self.factor)


def condition(arc):
    """The Liberty's when of an arc: the other input at Y's new level."""
    other = "B" if arc.pin == "A" else "A"
    return other if arc.rising else f"!{other}"


def find_arc(name):
    for arc in ARCS:
        if arc.name == name:
            return arc
    raise QcritError(f"no arc {name}")


def same_corner(library, corner):
    found = library.attributes.get("default_operating_conditions")
    if found != corner.name:
        raise QcritError(f"the Liberty is of {found}, the deck of {corner.name}")


def delay_check(delays, library, corner, name="Arise", cell=EXTRACTED, factor=AGREEMENT):
    """The deck's delay of arc name against the Liberty's cell_rise or cell_fall at SLEW and LOAD."""
    same_corner(library, corner)
    arc = find_arc(name)
    kind = "cell_rise" if arc.rising else "cell_fall"
    table = liberty_table(library, kind, arc.pin, condition(arc))
    return Comparison(f"{name} delay", delays[cell][name], bilinear(*table, SLEW, LOAD) * NS, factor)


def energy_check(energies, library, corner, pin="A", cell=EXTRACTED, factor=AGREEMENT):
    """(rise, fall): the deck's energy of the Y edges from pin against the Liberty's internal energy, with
    LOAD VDD^2 added to the rising edge's."""
    same_corner(library, corner)
    found = []
    for rising in (True, False):
        arc = find_arc(f"{pin}{'rise' if rising else 'fall'}")
        table = liberty_table(library, "rise_power" if rising else "fall_power", arc.pin, condition(arc))
        internal = bilinear(*table, SLEW, LOAD) * PJ
        found.append(Comparison(f"{arc.name} energy", energies[cell][arc.name],
                                internal + (LOAD * corner.vdd ** 2 if rising else 0.0), factor))
    return tuple(found)
