# ==============================================================================
# c2_study.py  Topology study of the interlocked C-element avr_c2_x1
# ==============================================================================

import argparse
import dataclasses
import datetime
import math
import pathlib
import re
import shlex
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lsup_compare as compare  # noqa: E402
import lsup_study as study  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from avrel import ngspice, qcrit  # noqa: E402
from avrel.characterise import spice  # noqa: E402

CELL      = ROOT / "cells" / "avr_c2_x1.cdl"
PLAIN     = ROOT / "benches" / "c2_plain.sp"
BUILD     = ROOT / "build" / "c2_study"
REPORT    = ROOT / "doc" / "c2_study.rst"
PLOT      = "c2_study_strike.png"
GENERATOR = "benches/c2_study.py"
WORKERS   = 2

# files whose changes change the figures, for the commit that the report names
INPUTS = ("benches/c2_study.py", "benches/c2_plain.sp", "benches/lsup_study.py", "benches/lsup_compare.py",
          "cells/avr_c2_x1.cdl", "avrel", "signoff/avrel.limits.toml")

StudyError = study.StudyError
QcritError = qcrit.QcritError
END        = study.END

# ------------------------------------------------------------------------------
# Cells, levels and limits
# ------------------------------------------------------------------------------

INTERLOCKED = "avr_c2_x1"
REFERENCE   = "c2_plain"
PORTS       = ("A", "B", "Y", "VDD", "VSS")
STATE_NODES = {INTERLOCKED: ("N1", "N2", "N3", "N4"), REFERENCE: ("Z",)}

# state nodes that hold !Y; the others hold Y
INVERTED = frozenset({"N1", "N3", "Z"})

# a node is at its level when it lies within this share of VDD of the rail
SHARE = qcrit.SHARE

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

SLEW   = qcrit.SLEW     # 20 % to 80 % of the input edge
RAMP   = qcrit.RAMP     # the straight ramp from rail to rail
LOAD   = qcrit.LOAD     # on Y in every deck
PERIOD = 2e-9           # of each function vector
STEP   = 5e-12          # largest time step of the function run

# (A, B) of the function run. From (0, 0) the sequence takes each of the
# twelve transitions of the C-element at least once, and each of the four
# arcs that move Y exactly once.
VECTORS = ((0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (1, 1),
           (0, 1), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0))

# (A, B, Y) of the hold states
HOLD_STATES = ((0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1))

# ------------------------------------------------------------------------------
# Strikes and searches
# ------------------------------------------------------------------------------

# the pulse, the search and its timing are those of the critical-charge bench
RISE, FALL, QMIN, QMAX  = qcrit.RISE, qcrit.FALL, qcrit.QMIN, qcrit.QMAX
TOLERANCE, STEPS        = qcrit.TOLERANCE, qcrit.STEPS
SET_AT, STRIKE_AT       = qcrit.SET_AT, qcrit.STRIKE_AT
SETTLE, STRIKE_STEP     = qcrit.SETTLE, qcrit.STRIKE_STEP

# nodes struck or searched per cell; Y only on the plain cell
STRUCK = {INTERLOCKED: ("N1", "N2", "N3", "N4"), REFERENCE: ("Z", "Y")}

# the hand calculation's switching voltage, as a share of VDD
SWITCHING = 0.5

# the capacitance of a node is read at this frequency from an AC run
FREQUENCY = 1e9

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# the sweep must hold the schematic's own length
KEEPERS_N      = ("MK1N", "MK2N", "MK3N", "MK4N")
KEEPER_LENGTHS = (0.13, 0.20, 0.30)

# overhead goal of the library, tPLH + tPHL over the plain cell's
GOAL = 1.3

# a second figure agrees with the first within this factor either way
AGREEMENT = 2.0

OPTIONS = ".option klu method=gear"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"X?(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)((?:\s+\w+=\S+)+)", re.I)


@dataclasses.dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    params: tuple   # (key, value) pairs as written

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def param(self, key):
        return dict(self.params).get(key)

    @property
    def on_high(self):
        """An NMOS conducts with its gate high, a PMOS with its gate low."""
        return self.model.endswith("nmos")


@dataclasses.dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise StudyError(f"{self.name} has no device {name}")

    @property
    def nets(self):
        return {net for device in self.devices for net in device.nets}


def parse(text, name):
    """The one subcircuit name of a CDL or SPICE netlist of MOS devices; StudyError on anything else."""
    ports, devices, ended = None, [], False
    for row, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != name:
                raise StudyError(f"line {row}: a second subcircuit or one that is not {name}: {stripped}")
            ports = tuple(word.upper() for word in words[2:])
            continue
        if words[0].lower() == ".ends":
            if ports is None or ended:
                raise StudyError(f"line {row}: .ends without its .subckt")
            ended = True
            continue
        if ports is None or ended:
            raise StudyError(f"line {row} lies outside the subcircuit {name}: {stripped}")
        match = DEVICE.fullmatch(stripped)
        if not match:
            raise StudyError(f"line {row} of {name} is not a MOS device: {stripped}")
        params = tuple(tuple(word.split("=", 1)) for word in match[7].lower().split())
        if not {"w", "l"} <= {key for key, _ in params}:
            raise StudyError(f"line {row} of {name} gives no width or no length: {stripped}")
        devices.append(Device(match[1].upper(), *(net.upper() for net in match.groups()[1:5]), match[6].lower(),
                              params))

    if ports is None or not ended:
        raise StudyError(f"the netlist holds no complete subcircuit {name}")
    if sorted(ports) != sorted(PORTS):
        raise StudyError(f"{name} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not devices:
        raise StudyError(f"{name} holds no device")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise StudyError(f"{name} names a device twice")
    return Cell(name, ports, tuple(devices))


def subckt(cell, exposed=(), changes=None):
    """The cell for ngspice: X calls of the kit's models, the exposed nets as added ports and the changed parameters."""
    changes = changes or {}
    for name in changes:
        cell.device(name)
    for net in exposed:
        if net not in cell.nets or net in cell.ports:
            raise StudyError(f"{cell.name} has no inner net {net}")
    lines = [f".subckt {cell.name} {' '.join(cell.ports + tuple(exposed))}"]
    for device in cell.devices:
        params = dict(device.params) | changes.get(device.name, {})
        lines.append(" ".join(["X" + device.name, *device.nets, device.model,
                               *(f"{key}={value}" for key, value in params.items())]))
    return "\n".join(lines + [".ends"])


def instance(cell, name="xdut", nets=None, exposed=()):
    """A call of the cell with its ports and exposed nets on deck nets of the same names, or on the nets given."""
    nets = nets or {}
    names = [nets.get(port, port.lower()) for port in cell.ports + tuple(exposed)]
    return f"{name} {' '.join(names)} {cell.name}"


def keeper_lengths(length):
    """Changes of the interlocked cell with every NMOS keeper at length um."""
    return {name: {"l": f"{length:g}u"} for name in KEEPERS_N}


def drawn_length(cell, lengths=KEEPER_LENGTHS):
    """The length in um that the schematic gives every NMOS keeper, which must be one of the sweep's."""
    found = set()
    for name in KEEPERS_N:
        text = cell.device(name).param("l")
        match = re.fullmatch(r"([0-9.]+)u", text or "")
        if not match:
            raise StudyError(f"{name} has the length {text}, not a number of um")
        found.add(round(float(match[1]), 6))
    if len(found) != 1:
        raise StudyError(f"the NMOS keepers have the lengths {' '.join(f'{l:g}' for l in sorted(found))} um, not one")
    length = found.pop()
    if not any(math.isclose(length, other) for other in lengths):
        raise StudyError(f"the NMOS keepers are {length:g} um long, which the sweep does not hold")
    return length


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def c_element(a, b, y):
    return (a & b) | (y & (a | b))


def stored(node, y):
    """The level of a state node or Y while the cell holds y."""
    return 1 - y if node in INVERTED else y


off_level = qcrit.off_level


def transitions(vectors=VECTORS):
    """The set of ((A, B, Y), (A, B, Y)) steps that a vector sequence takes from (0, 0) with Y at 0."""
    if vectors[0] != (0, 0):
        raise StudyError("the vectors must begin at (0, 0)")
    found, y = set(), 0
    for before, after in zip(vectors, vectors[1:]):
        if sum(p != q for p, q in zip(before, after)) != 1:
            raise StudyError(f"the step from {before} to {after} does not move exactly one input")
        following = c_element(*after, y)
        found.add(((*before, y), (*after, following)))
        y = following
    return found


def every_transition():
    """Each step of the C-element from every reachable state to each input neighbour."""
    states = [(0, 0, 0), (1, 1, 1), *HOLD_STATES]
    steps = set()
    for a, b, y in states:
        for after in ((1 - a, b), (a, 1 - b)):
            steps.add(((a, b, y), (*after, c_element(*after, y))))
    return steps


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

Search, searched, following, outcome = qcrit.Search, qcrit.searched, qcrit.following, qcrit.outcome
coulombs, charge_text, middle       = qcrit.coulombs, qcrit.charge_text, qcrit.middle


def agrees(first, second, factor=AGREEMENT):
    """Two figures lie within factor of each other."""
    if first is None or second is None or first <= 0 or second <= 0:
        return False
    return 1 / factor <= second / first <= factor


# ------------------------------------------------------------------------------
# Switching margin
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Write:
    """A stack that writes a node against the keeper that holds it, with both gates at their levels."""

    label:       str
    cell:        str
    node:        str
    stack:       tuple
    stack_gate:  int     # level of the stack's gates while it writes
    keeper:      str
    keeper_gate: int     # level of the keeper's gate before the write
    widened:     tuple   # keepers widened together in the transient check
    before:      int     # Y before the write
    length:      float = None   # NMOS keeper length, um, where it is not the schematic's

    @property
    def key(self):
        return self.label if self.length is None else f"{self.label} at L {self.length:g} um"


PMOS_ON_N1  = Write("PMOS stack on N1 against MK1N", INTERLOCKED, "N1", ("MPA1", "MPB1"), 0, "MK1N", 1,
                    ("MK1N", "MK3N"), 1)
PLAIN_UP    = Write("NMOS stack on Z against MKP", REFERENCE, "Z", ("MNA", "MNB"), 1, "MKP", 0, ("MKP",), 0)
PLAIN_DOWN  = Write("PMOS stack on Z against MKN", REFERENCE, "Z", ("MPA", "MPB"), 0, "MKN", 1, ("MKN",), 1)

WRITES = (
    Write("NMOS stack on N1 against MK1P", INTERLOCKED, "N1", ("MNA1", "MNB1"), 1, "MK1P", 0, ("MK1P", "MK3P"), 0),
    Write("NMOS stack on N3 against MK3P", INTERLOCKED, "N3", ("MNA3", "MNB3"), 1, "MK3P", 0, ("MK1P", "MK3P"), 0),
    PMOS_ON_N1,
    Write("PMOS stack on N3 against MK3N", INTERLOCKED, "N3", ("MPA3", "MPB3"), 0, "MK3N", 1, ("MK1N", "MK3N"), 1),
    Write("guard PMOS pair on Y against MFN", INTERLOCKED, "Y", ("MGP1", "MGP3"), 0, "MFN", 1, ("MFN",), 0),
    Write("guard NMOS pair on Y against MFP", INTERLOCKED, "Y", ("MGN1", "MGN3"), 1, "MFP", 0, ("MFP",), 1),
    PLAIN_UP,
    PLAIN_DOWN,
)


def length_writes(drawn):
    """The PMOS write on N1 against MK1N at each length of the sweep other than the drawn one."""
    return tuple(dataclasses.replace(PMOS_ON_N1, length=length) for length in KEEPER_LENGTHS
                 if not math.isclose(length, drawn))


def length_write(length, drawn):
    return PMOS_ON_N1 if math.isclose(length, drawn) else dataclasses.replace(PMOS_ON_N1, length=length)


def fixture(cell, devices, node, gate, index, vdd, changes=None):
    """Deck lines of devices alone with node held at VDD/2 by the source vf<index> and every gate at level gate."""
    changes = changes or {}
    supplies = {"VDD": "vdd", "VSS": "0"}
    lines = []
    for name in devices:
        device = cell.device(name)
        if device.gate == node:
            raise StudyError(f"{name} has its gate on {node}")
        if device.bulk not in supplies:
            raise StudyError(f"{name} has its bulk on {device.bulk}, not on a supply")
        if bool(gate) != device.on_high:
            raise StudyError(f"{name} is off with its gate {'high' if gate else 'low'}")
        ends = [f"f{index}" if net == node else supplies.get(net, f"f{index}_{net.lower()}")
                for net in (device.drain, device.source)]
        params = dict(device.params) | changes.get(name, {})
        lines.append(" ".join([f"X{name}_{index}", ends[0], "vdd" if gate else "0", ends[1], supplies[device.bulk],
                               device.model, *(f"{key}={value}" for key, value in params.items())]))
    if not any(node in (cell.device(name).drain, cell.device(name).source) for name in devices):
        raise StudyError(f"none of {' '.join(devices)} reaches {node}")
    return lines + [f"vf{index} f{index} 0 {vdd / 2:.9g}"]


def margin_deck(corner, cells, writes):
    """Operating points of each write's stack and keeper alone: {index: (write, part, model)} and the deck."""
    lines = [f"* c2_study switching margins at {corner.name}", spice.header(corner), f"vdd vdd 0 {corner.vdd:.9g}"]
    parts, prints = {}, []
    for write in writes:
        cell = cells[write.cell]
        changes = {} if write.length is None else {write.keeper: {"l": f"{write.length:g}u"}}
        for part, devices, gate in (("stack", write.stack, write.stack_gate),
                                    ("keeper", (write.keeper,), write.keeper_gate)):
            index = len(parts)
            parts[index] = (write, part, cell.device(devices[0]).model)
            lines += fixture(cell, devices, write.node, gate, index, corner.vdd, changes)
            prints += [f"let amps{index} = i(vf{index})", f'echo "point fixture = {index} amps = $&amps{index}"']
    lines += [OPTIONS, ".control", "op", *prints, f'echo "{END}"', ".endc", ".end"]
    return parts, "\n".join(lines) + "\n"


def margins(text, parts):
    """{write: {"stack": A, "keeper": A, "ratio": r}} from a margin log."""
    found = {}
    for line in study.points(text, ("fixture", "amps"), set()):
        index = int(line["fixture"])
        if index not in parts or index in found:
            raise StudyError(f"fixture {index} is unknown or printed twice")
        found[index] = line["amps"]
    if sorted(found) != sorted(parts):
        raise StudyError(f"the log gives {len(found)} of {len(parts)} fixtures")

    results = {}
    for index, (write, part, model) in parts.items():
        amps = found[index]
        pulls_up = model.endswith("pmos")

        # The fixture's source takes in what a pull-up drives into the node.
        if amps == 0 or (amps > 0) != pulls_up:
            raise StudyError(f"the {part} of '{write.key}' drives {amps:g} A into the node, which its "
                             f"{model} should pull {'up' if pulls_up else 'down'}")
        results.setdefault(write, {})[part] = abs(amps)
    for write, values in results.items():
        values["ratio"] = values["stack"] / values["keeper"]
    return results


def least(rows, key):
    """The row with the least value of key."""
    if not rows:
        raise StudyError(f"no row to take the least {key} from")
    return min(rows, key=lambda row: row[key])


def greatest(rows, key):
    """The row with the greatest value of key."""
    if not rows:
        raise StudyError(f"no row to take the greatest {key} from")
    return max(rows, key=lambda row: row[key])


# ------------------------------------------------------------------------------
# Function and delay deck
# ------------------------------------------------------------------------------

def edge(k):
    """The time at which the inputs of vector k cross half their swing."""
    return k * PERIOD


def input_source(pin, vectors, vdd):
    column = "AB".index(pin)
    points = [(0.0, vectors[0][column])]
    for k in range(1, len(vectors)):
        if vectors[k][column] != vectors[k - 1][column]:
            points += [(edge(k) - RAMP / 2, vectors[k - 1][column]), (edge(k) + RAMP / 2, vectors[k][column])]
    pairs = " ".join(f"{t:.12g} {level * vdd:.9g}" for t, level in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({pairs})"


@dataclasses.dataclass(frozen=True)
class Arc:
    vector: int
    pin:    str
    rising: bool   # of the pin and of Y

    @property
    def name(self):
        return f"{self.pin}{'rise' if self.rising else 'fall'}"


def arcs(vectors=VECTORS):
    """The steps of the sequence that move Y, each with the input that moved."""
    found, y = [], 0
    for k in range(1, len(vectors)):
        following = c_element(*vectors[k], y)
        if following != y:
            pin = "A" if vectors[k][0] != vectors[k - 1][0] else "B"
            found.append(Arc(k, pin, bool(following)))
        y = following
    return found


# wave columns of the function run, after time
FUNCTION_PROBES = ("a", "b", "y", "yp", "n1", "n2", "n3", "n4", "z")


def function_deck(corner, cells, length=None):
    """Both cells on the same inputs through every vector, each with LOAD on its output."""
    if transitions() != every_transition():
        raise StudyError("the vectors do not take every transition of the C-element")
    vdd, half = corner.vdd, corner.vdd / 2
    length = drawn_length(cells[INTERLOCKED]) if length is None else length
    changes = keeper_lengths(length)
    interlocked, plain = cells[INTERLOCKED], cells[REFERENCE]
    stop = len(VECTORS) * PERIOD
    lines = [f"* c2_study function and delays at {corner.name}, NMOS keepers at L {length:g} um",
             spice.header(corner), subckt(interlocked, STATE_NODES[INTERLOCKED], changes),
             subckt(plain, STATE_NODES[REFERENCE]),
             f"vdd vdd 0 {vdd:.9g}", "vss vss 0 0", input_source("A", VECTORS, vdd), input_source("B", VECTORS, vdd),
             instance(interlocked, "xc", exposed=STATE_NODES[INTERLOCKED]),
             instance(plain, "xp", {"Y": "yp"}, STATE_NODES[REFERENCE]),
             f"cy y 0 {LOAD:g}", f"cyp yp 0 {LOAD:g}", OPTIONS,
             ".control", "set wr_singlescale", f"tran {STEP:g} {stop:.12g} 0 {STEP:g}"]

    for k in range(len(VECTORS)):
        at = (k + 1) * PERIOD - 0.1e-9
        names = [f"m{k}_{net}" for net in FUNCTION_PROBES[2:]]
        lines += [f"meas tran {name} find v({net}) at={at:.12g}" for name, net in zip(names, FUNCTION_PROBES[2:])]
        values = " ".join(f"{net} = $&{name}" for name, net in zip(names, FUNCTION_PROBES[2:]))
        lines.append(f'echo "point vector = {k} {values}"')

    for arc in arcs():
        word = "rise" if arc.rising else "fall"
        after = edge(arc.vector) - RAMP
        for cell, out in (("c2", "y"), ("plain", "yp")):
            lines += [f"meas tran d_{cell}_{arc.vector} trig v({arc.pin.lower()}) val={half:.9g} td={after:.12g} "
                      f"{word}=1 targ v({out}) val={half:.9g} td={after:.12g} {word}=1",
                      f"let ps_{cell}_{arc.vector} = d_{cell}_{arc.vector} * 1e12"]
        lines.append(f'echo "point arc = {arc.vector} c2_ps = $&ps_c2_{arc.vector} '
                     f'plain_ps = $&ps_plain_{arc.vector}"')

    probes = " ".join(f"v({net})" for net in FUNCTION_PROBES)
    lines += [f"wrdata waves.txt {probes}", f'echo "{END}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def function_results(text, folder, vdd):
    """Levels, function verdicts, delays and their numpy check from a function run."""
    vectors, delays = {}, {}
    level_keys = tuple(FUNCTION_PROBES[2:])
    for line in study.points(text, ("vector", "arc", "c2_ps", "plain_ps") + level_keys, set()):
        if "vector" in line:
            vectors[int(line["vector"])] = line
        elif "arc" in line:
            delays[int(line["arc"])] = line
        else:
            raise StudyError(f"a point line is neither a vector nor an arc: {line}")
    if sorted(vectors) != list(range(len(VECTORS))):
        raise StudyError(f"the log gives {len(vectors)} of {len(VECTORS)} vectors")
    if sorted(delays) != [arc.vector for arc in arcs()]:
        raise StudyError("the log does not give every arc")

    worst = {INTERLOCKED: 0.0, REFERENCE: 0.0}
    failures = {INTERLOCKED: [], REFERENCE: []}
    y = 0
    for k, (a, b) in enumerate(VECTORS):
        y = c_element(a, b, y)
        levels = vectors[k]
        for cell, nets in ((INTERLOCKED, {"Y": "y", **{n: n.lower() for n in STATE_NODES[INTERLOCKED]}}),
                           (REFERENCE, {"Y": "yp", "Z": "z"})):
            for node, net in nets.items():
                distance = abs(levels[net] - stored(node, y) * vdd)
                worst[cell] = max(worst[cell], distance)
                if off_level(levels[net], stored(node, y), vdd):
                    failures[cell].append(f"vector {k}, {node} at {levels[net]:.3f} V")

    waves = read_waves(pathlib.Path(folder) / "waves.txt", FUNCTION_PROBES, len(VECTORS) * PERIOD)
    table, checked = {}, []
    for arc in arcs():
        line = delays[arc.vector]
        for cell, out in ((INTERLOCKED, "y"), (REFERENCE, "yp")):
            meas = line["c2_ps" if cell == INTERLOCKED else "plain_ps"] * 1e-12
            if not 0 < meas < PERIOD:
                raise StudyError(f"the {arc.name} delay of {cell} is {meas:g} s")
            after = edge(arc.vector) - RAMP
            start = crossing(waves["time"], waves[f"v({arc.pin.lower()})"], vdd / 2, after, arc.rising)
            finish = crossing(waves["time"], waves[f"v({out})"], vdd / 2, after, arc.rising)
            table[(cell, arc.name)] = meas
            checked.append({"cell": cell, "arc": arc.name, "meas": meas, "waves": finish - start,
                            "difference": abs(finish - start - meas)})
    return {"worst": worst, "failures": failures, "delays": table, "checked": checked}


def crossing(time, volts, level, after, rising):
    """The first time after after at which volts crosses level in the direction given, linearly interpolated."""
    time, volts = np.asarray(time), np.asarray(volts)
    side = volts >= level if rising else volts <= level
    candidates = np.nonzero((time[1:] > after) & side[1:] & ~side[:-1])[0]
    if not candidates.size:
        raise StudyError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    k = candidates[0]
    t0, t1, v0, v1 = time[k], time[k + 1], volts[k], volts[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def overhead(delays, pins=("A", "B")):
    """tPLH + tPHL of the interlocked cell over the plain cell's, over the pins given."""
    sums = {cell: sum(delays[(cell, f"{pin}{word}")] for pin in pins for word in ("rise", "fall"))
            for cell in (INTERLOCKED, REFERENCE)}
    return sums[INTERLOCKED] / sums[REFERENCE]


# ------------------------------------------------------------------------------
# Node capacitance deck
# ------------------------------------------------------------------------------

def capacitance_deck(corner, cells):
    """One copy of a cell per hold state and node, each in its state by nodeset, with 1 A AC into the node."""
    vdd = corner.vdd
    lines = [f"* c2_study node capacitance at {corner.name}", spice.header(corner),
             subckt(cells[INTERLOCKED], STATE_NODES[INTERLOCKED]), subckt(cells[REFERENCE], STATE_NODES[REFERENCE]),
             f"vdd vdd 0 {vdd:.9g}"]
    copies, prints, cap = {}, [], []
    for name, cell in cells.items():
        for state in HOLD_STATES:
            a, b, y = state
            for node in STRUCK[name]:
                k = len(copies)
                copies[k] = (name, state, node)
                inner = {n: f"s{k}_{n.lower()}" for n in STATE_NODES[name]}
                nets = {"A": "vdd" if a else "0", "B": "vdd" if b else "0", "Y": f"y{k}", "VDD": "vdd", "VSS": "0"}
                held = inner | {"Y": f"y{k}"}
                lines += [instance(cell, f"x{k}", nets | inner, STATE_NODES[name]), f"c{k} y{k} 0 {LOAD:g}",
                          f"iac{k} 0 {held[node]} dc 0 ac 1",
                          ".nodeset " + " ".join(f"v({net})={stored(n, y) * vdd:.9g}" for n, net in held.items())]
                prints += [f"let l{k}_{n.lower()} = v({net})" for n, net in held.items()]
                prints.append(f'echo "point copy = {k} ' +
                              " ".join(f"{n.lower()} = $&l{k}_{n.lower()}" for n in held) + '"')
                cap += [f"let c{k} = imag(1 / v({held[node]})) / (2 * pi * {FREQUENCY:g})",
                        f'echo "point copy = {k} farads = $&c{k}"']
    lines += [OPTIONS, ".control", "op", *prints, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *cap, f'echo "{END}"',
              ".endc", ".end"]
    return copies, "\n".join(lines) + "\n"


def capacitances(text, copies, vdd):
    """{(cell, state, node): farads} from a capacitance log; StudyError where a copy is not in its state."""
    levels, farads = {}, {}
    for line in study.points(text, ("copy", "farads"), set()):
        k = int(line.pop("copy"))
        if k not in copies:
            raise StudyError(f"copy {k} is unknown")
        if "farads" in line:
            farads[k] = line["farads"]
        else:
            levels[k] = line
    if sorted(farads) != sorted(copies) or sorted(levels) != sorted(copies):
        raise StudyError("the log does not give every copy")
    found = {}
    for k, (name, state, node) in copies.items():
        for net, volts in levels[k].items():
            if off_level(volts, stored(net.upper(), state[2]), vdd):
                raise StudyError(f"copy {k} of {name} at {net} = {volts:.3f} V is not in the hold state {state}")
        if not 0 < farads[k] < 1e-12:
            raise StudyError(f"copy {k} gives a node capacitance of {farads[k]:g} F")
        found[(name, state, node)] = farads[k]
    return found


# ------------------------------------------------------------------------------
# Search decks: strikes and widened keepers
# ------------------------------------------------------------------------------

Block, pulse, search_results = qcrit.Block, qcrit.pulse, qcrit.search_results


def search_deck(title, corner, netlists, calls, param, blocks, check_at, probes, extra=(), params=None):
    """The critical-charge bench's search deck on A and B with LOAD on y."""
    body = [*netlists, *calls, f"cload y 0 {LOAD:g}", *extra]
    return qcrit.search_deck(title, spice.header(corner), corner.vdd, body, ("a", "b"), param, blocks, check_at,
                             probes, params)


def strike_blocks(cell, node, start):
    """One block per hold state; the pulse pulls the node away from its level, and every state node and Y is checked."""
    blocks = []
    for a, b, y in HOLD_STATES:
        level = stored(node, y)
        checks = tuple((n, stored(n, y)) for n in STATE_NODES[cell] + ("Y",))
        blocks.append(Block((y, y), (a, b), checks, searched(QMIN, QMAX, start[(a, b, y)]), (1 if level else -1,)))
    return blocks


def strike_deck(corner, cells, cell, node, start):
    """The strike searches on one node of one cell in every hold state; start is {state: charge}."""
    exposed = STATE_NODES[cell]
    call = instance(cells[cell], exposed=exposed)
    blocks = strike_blocks(cell, node, start)
    probes = tuple(dict.fromkeys([node.lower(), "y", *(n.lower() for n in exposed), "a", "b"]))
    text = search_deck(f"c2_study strikes on {node} of {cell} at {corner.name}", corner,
                       [subckt(cells[cell], exposed)], [call], "charge", blocks, STRIKE_AT + SETTLE, probes,
                       [pulse(node.lower())])
    return blocks, probes, text


def write_blocks(write, ratio):
    """One block: the write with the widened keepers at a factor from 1 to four times the ratio."""
    after = 1 - write.before
    checks = tuple((n, stored(n, after)) for n in STATE_NODES[write.cell] + ("Y",))
    return [Block((write.before, write.before), (after, after), checks, searched(1.0, 4 * max(ratio, 1.0), ratio))]


def write_deck(corner, cells, write, ratio):
    """The write of write with its widened keepers at m = keeper, searched for the least factor that stops it."""
    cell = cells[write.cell]
    exposed = STATE_NODES[write.cell]
    changes = {name: {"m": "{keeper}"} for name in write.widened}
    call = instance(cell, exposed=exposed)
    blocks = write_blocks(write, ratio)
    probes = tuple(dict.fromkeys(["y", *(n.lower() for n in exposed), "a", "b"]))
    text = search_deck(f"c2_study write of {write.key} with widened keepers at {corner.name}", corner,
                       [subckt(cell, exposed, changes)], [call], "keeper", blocks, SET_AT + SETTLE, probes)
    return blocks, probes, text


# ------------------------------------------------------------------------------
# Strike figures
# ------------------------------------------------------------------------------

Glitch, glitch, top_run = qcrit.Glitch, qcrit.glitch, qcrit.top_run


def read_waves(path, probes, stop):
    """qcrit.read_waves with its error as a StudyError."""
    try:
        return qcrit.read_waves(path, probes, stop)
    except QcritError as error:
        raise StudyError(str(error)) from None


def strike_waves(folder, index, run, probes, stop):
    return read_waves(pathlib.Path(folder) / f"block{index}_run{run}.txt", probes, stop)


def top_run(runs, value):
    """The point line of the run at value."""
    for line in runs:
        if math.isclose(line["value"], value, rel_tol=1e-4):
            return line
    raise StudyError(f"no run at {value:g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_one(folder, text, limit=ngspice.POINTS):
    """Runs one deck in its own folder with one thread and the kit's OSDI models; returns its log."""
    for old in pathlib.Path(folder).glob("*.txt"):
        old.unlink()
    try:
        return qcrit.run_one(folder, text, limit, init=True)
    except QcritError as error:
        raise StudyError(str(error)) from None


def run_all(jobs, workers=WORKERS, limit=ngspice.POINTS):
    """Runs {key: (folder, deck)} with at most workers ngspice processes at once; returns {key: log}."""
    return study.run_all(jobs, workers, limit, runner=run_one)


def parsed(key, reader, *args):
    """reader(*args) with key named in its error."""
    try:
        return reader(*args)
    except (StudyError, QcritError) as error:
        raise StudyError(f"{key}: {error}") from None


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def slow_corner(corners):
    """The corner of the lowest VDD."""
    return min(corners, key=lambda corner: corner.vdd)


def first_stage(corners, cells, folder):
    """Jobs of the function, margin and capacitance runs with the reader of each."""
    jobs, readers = {}, {}
    for corner in corners:
        for length in KEEPER_LENGTHS:
            key = ("function", corner.name, length)
            place = folder / "function" / f"{corner.name}_l{length:g}"
            jobs[key] = (place, function_deck(corner, cells, length))
            readers[key] = (function_results, place, corner.vdd)
        parts, text = margin_deck(corner, cells, WRITES + length_writes(drawn_length(cells[INTERLOCKED])))
        jobs[("margin", corner.name)] = (folder / "margin" / corner.name, text)
        readers[("margin", corner.name)] = (margins, parts)
        copies, text = capacitance_deck(corner, cells)
        jobs[("cap", corner.name)] = (folder / "capacitance" / corner.name, text)
        readers[("cap", corner.name)] = (capacitances, copies, corner.vdd)
    return jobs, readers


def strike_rows(found, blocks, probes, place, corner, node):
    """{state: figures} of one struck node, with Y's glitch and the node's excursion at QMAX."""
    rows = {}
    for index, block in enumerate(blocks):
        result, runs = found[index]
        state = HOLD_STATES[index]
        top = top_run(runs, QMAX)
        waves = strike_waves(place, index, int(top["run"]), probes, STRIKE_AT + SETTLE)
        bump = glitch(waves["time"], waves["v(y)"], state[2], corner.vdd, STRIKE_AT, STRIKE_AT + SETTLE)
        excursion = np.abs(waves[f"v({node.lower()})"] - stored(node, state[2]) * corner.vdd)
        rows[state] = {"outcome": result, "restored": not top["fails"], "glitch": bump,
                       "node_peak": float(excursion.max()), "runs": len(runs), "start": block.search.first,
                       "waves": place / f"block{index}_run{int(top['run'])}.txt", "probes": probes}
    return rows


def study_run(corners, cells, folder, workers=WORKERS):
    """Every run of the study: {figure kind: figures}, with the count of ngspice runs and of transients."""
    folder = pathlib.Path(folder)
    results = {"function": {}, "margin": {}, "cap": {}, "strike": {}, "write": {},
               "drawn": drawn_length(cells[INTERLOCKED])}

    # functions, delays, margins and node capacitance
    jobs, readers = first_stage(corners, cells, folder)
    for key, log in run_all(jobs, workers).items():
        reader, *args = readers[key]
        found = parsed(key, reader, log, *args)
        if key[0] == "function":
            results["function"][key[1:]] = found
        else:
            results[key[0]][key[1]] = found
    runs, transients = len(jobs), sum(1 for key in jobs if key[0] == "function")

    # the write of least margin at the slow corner gets the second figure
    slow = slow_corner(corners)
    rows = [{"write": write, **values} for write, values in results["margin"][slow.name].items()
            if write.cell == INTERLOCKED and write.length is None]
    chosen = least(rows, "ratio")["write"]
    results["chosen"] = chosen

    # strikes on every node, and the write against widened keepers
    jobs, plans = {}, {}
    for corner in corners:
        caps = results["cap"][corner.name]
        for cell in (INTERLOCKED, REFERENCE):
            for node in STRUCK[cell]:
                start = {state: caps[(cell, state, node)] * corner.vdd for state in HOLD_STATES}
                blocks, probes, text = strike_deck(corner, cells, cell, node, start)
                place = folder / "strike" / corner.name / f"{cell}_{node}"
                jobs[("strike", corner.name, cell, node)] = (place, text)
                plans[("strike", corner.name, cell, node)] = (blocks, probes, place, corner)
        blocks, probes, text = write_deck(corner, cells, chosen, results["margin"][corner.name][chosen]["ratio"])
        jobs[("write", corner.name)] = (folder / "write" / corner.name, text)
        plans[("write", corner.name)] = (blocks, probes, folder / "write" / corner.name, corner)
    for key, log in run_all(jobs, workers).items():
        blocks, probes, place, corner = plans[key]
        found = parsed(key, search_results, log, blocks, corner.vdd)
        transients += sum(len(history) for _, history in found.values())
        if key[0] == "write":
            results["write"][key[1]] = found[0][0]
        else:
            results["strike"][key[1:]] = parsed(key, strike_rows, found, blocks, probes, place, corner, key[3])
    results["runs"] = runs + len(jobs)
    results["transients"] = transients
    return results


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def restoring_write(y):
    """The write whose keeper restores Z of the plain cell while it holds y."""
    return PLAIN_DOWN if y else PLAIN_UP


def hand_charge(capacitance, vdd, keeper_amps, fall=FALL, switching=SWITCHING):
    """Critical charge by hand: the node charged to the switching voltage plus the restoring current over the fall."""
    return capacitance * switching * vdd + keeper_amps * fall


def hand_rows(results, corners):
    """The hand calculation of the upset charge on Z of the plain cell beside the search's, per corner and state."""
    rows = []
    for corner in corners:
        for state in HOLD_STATES:
            capacitance = results["cap"][corner.name][(REFERENCE, state, "Z")]
            amps = results["margin"][corner.name][restoring_write(state[2])]["keeper"]
            hand = hand_charge(capacitance, corner.vdd, amps)
            found = results["strike"][(corner.name, REFERENCE, "Z")][state]["outcome"]
            simulated = middle(found)
            rows.append({"corner": corner, "state": state, "capacitance": capacitance, "amps": amps, "hand": hand,
                         "simulated": simulated, "agrees": agrees(simulated, hand),
                         "keeper": restoring_write(state[2]).keeper})
    return rows


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(results, corner, state, path):
    """The struck node and Y during QMAX on N1 of avr_c2_x1 and on Z of the plain cell."""
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.6), dpi=100, sharey=True)
    for axis, (cell, node) in zip(axes, ((INTERLOCKED, "N1"), (REFERENCE, "Z"))):
        row = results["strike"][(corner.name, cell, node)][state]
        waves = read_waves(row["waves"], row["probes"], STRIKE_AT + SETTLE)
        shown = waves["time"] >= STRIKE_AT - 0.5e-9
        axis.plot(waves["time"][shown] * 1e9, waves[f"v({node.lower()})"][shown], linewidth=1.0, label=node)
        axis.plot(waves["time"][shown] * 1e9, waves["v(y)"][shown], linewidth=1.0, label="Y")
        axis.set_title(f"{cell}, {coulombs(QMAX)} on {node}", fontsize=8)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_ylabel("V", fontsize=8)
    figure.text(0.99, 0.01, f"generated by {GENERATOR}", fontsize=5, ha="right", va="bottom", color="grey")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR, "Description": f"Generated by {GENERATOR}"})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def state_text(state):
    return f"{state[0]}, {state[1]}, {state[2]}"


def femto(value, form=".3g"):
    return "-" if value is None else format(value * 1e15, form)


def micro(value, form=".1f"):
    return format(value * 1e6, form)


def pico(value, form=".1f"):
    return format(value * 1e12, form)


def corner_text(corner):
    return f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"


def write_text(write, outcome_, ratio):
    """The widened-keeper figure of a write in words."""
    keepers = compare.plain_list(write.widened)
    if outcome_.kind == "low fails":
        return f"the write fails with {keepers} as drawn"
    if outcome_.kind == "high holds":
        return f"the write still succeeds with {keepers} widened by {outcome_.high:.3g}"
    text = f"succeeds at {outcome_.low:.3g} and fails at {outcome_.high:.3g}"
    return text if outcome_.converged else text + f" (wider than {TOLERANCE * 100:g} % after {outcome_.steps} steps)"


def report(results, run, corners):
    """The text of the report; run holds command, commit, date, minutes, workers, runs, transients and folder."""
    slow = slow_corner(corners)
    drawn = results["drawn"]
    table = compare.list_table
    out = ["..",
           "   " + "=" * 78,
           "   c2_study.rst  Topology study of the interlocked C-element",
           "   " + "=" * 78,
           f"   Generated by {GENERATOR}; edit the generator, not this file.",
           "",
           "==============================================",
           "avr_c2_x1 topology study on the hand netlist",
           "==============================================",
           "",
           "avr_c2_x1 holds its state on four interlocked nodes (N1 to N4) and drives Y through a guard gate from "
           "N1 and N3. The study simulates its schematic netlist (cells/avr_c2_x1.cdl) beside a plain weak-feedback "
           "C-element (c2_plain, benches/c2_plain.sp) with the same input stacks, an output inverter of "
           "avr_inv_x1's sizes and a minimum keeper inverter. Both cells drive "
           f"{LOAD * 1e15:g} fF on Y in every run, at the corners "
           f"{compare.plain_list(corner_text(corner) for corner in corners)} of the locked limits. Every figure "
           f"comes from the run of section 8 at commit {run['commit']} on {run['date']}.",
           ""]

    # 1. function
    out += ["", "1. Function", "===========", ""]
    sequence = " ".join(f"{a}{b}" for a, b in VECTORS)
    out += [f"Both cells are driven by the same inputs through the vectors (A B) {sequence}, each held for "
            f"{PERIOD * 1e9:g} ns, with edges of {SLEW * 1e12:g} ps from 20 % to 80 %. From Y at 0 the sequence "
            f"takes each of the {len(every_transition())} transitions of the C-element at least once. Y and every "
            "state node must lie within 10 % of VDD of the level that the C-element's function gives at the end "
            "of each vector. Table 1 gives the largest distance found.", ""]
    rows = []
    for corner in corners:
        found = results["function"][(corner.name, drawn)]
        for cell in (INTERLOCKED, REFERENCE):
            rows.append([corner.name, cell, f"{found['worst'][cell] * 1e3:.2f}",
                         "pass" if not found["failures"][cell] else "fail: " + "; ".join(found["failures"][cell][:3])])
    out += [table("Table 1. Function", ["Corner", "Cell", "Largest distance from the rail (mV)", "Result"], rows,
                  [26, 14, 30, 30]), ""]

    # 2. switching margin
    chosen = results["chosen"]
    out += ["", "2. Switching margin", "===================", ""]
    out += ["The switching margin of a write is the current of the conducting stack over the current of the "
            "keeper that opposes it. Both are taken from operating points of the devices alone, with the written "
            "node held at VDD/2, the stack's gates at the level that turns it on and the keeper's gate at the "
            "level it holds before the write. Table 2 gives every write of both cells at each corner. The plain "
            "cell's rows are given for comparison.", ""]
    rows = []
    for write in WRITES:
        cells_ = [write.cell, write.label]
        for corner in corners:
            values = results["margin"][corner.name][write]
            cells_ += [f"{micro(values['stack'])} / {micro(values['keeper'])}", f"{values['ratio']:.2f}"]
        rows.append(cells_)
    header = ["Cell", "Write"]
    for corner in corners:
        header += [f"Stack / keeper at {corner.process} (uA)", f"Margin at {corner.process}"]
    out += [table("Table 2. Switching margins", header, rows, [12, 30] + [18, 10] * len(corners)), ""]
    least_row = {corner.name: least([{"write": w, **v} for w, v in results["margin"][corner.name].items()
                                     if w.cell == INTERLOCKED and w.length is None], "ratio") for corner in corners}
    out += [f"The least margin of avr_c2_x1 at the slow corner is {least_row[slow.name]['ratio']:.2f}, that of the "
            f"{chosen.label}. " + " ".join(f"At {corner.name} it is {least_row[corner.name]['ratio']:.2f} "
                                           f"({least_row[corner.name]['write'].label})."
                                           for corner in corners if corner is not slow), ""]
    out += [f"A second figure comes from transients of the whole cell. {compare.plain_list(chosen.widened)} "
            f"{'is' if len(chosen.widened) == 1 else 'are'} given the multiplier m, and both inputs move from "
            f"{chosen.before} to {1 - chosen.before} at {SET_AT * 1e9:g} ns. "
            f"The write succeeds when every state node and Y lie within 10 % of VDD of their new levels "
            f"{SETTLE * 1e9:g} ns later. The factor at which the write begins to fail is searched between 1 and four "
            f"times the margin in the same way as the upset charge (section 4). Table 3 gives the result beside "
            f"the margin of Table 2.", ""]
    rows = []
    for corner in corners:
        ratio = results["margin"][corner.name][chosen]["ratio"]
        found = results["write"][corner.name]
        figure = middle(found)
        rows.append([corner.name, f"{ratio:.2f}", write_text(chosen, found, ratio),
                     "-" if figure is None else f"{figure / ratio:.2f}",
                     "yes" if agrees(ratio, figure) else "no"])
    out += [table(f"Table 3. Write of the {chosen.label} with the keeper widened",
                  ["Corner", "Margin", "Keeper factor of the transient write", "Factor over margin",
                   "Within a factor of 2"], rows, [26, 10, 34, 14, 16]), ""]

    # 3. strikes on avr_c2_x1
    out += ["", "3. Single-node strikes on avr_c2_x1", "===================================", ""]
    out += [f"Each strike is a double-exponential current pulse, I0 (exp(-t/{FALL * 1e12:g} ps) - "
            f"exp(-t/{RISE * 1e12:g} ps)), whose charge is I0 times {(FALL - RISE) * 1e12:g} ps. It pulls a node "
            f"that holds a high level down and a node that holds a low level up. The cell is set to Y by (Y, Y) "
            f"and moved to its hold state at {SET_AT * 1e9:g} ns, and the pulse starts at {STRIKE_AT * 1e9:g} ns. "
            f"The cell is restored when every state node and Y lie within 10 % of VDD of their stored levels "
            f"{SETTLE * 1e9:g} ns after the start of the pulse. Table 4 gives the {coulombs(QMAX)} strike on each "
            "state node in each hold state (A, B, Y). The node's excursion is its largest distance from its "
            "stored level. Y's glitch is its largest distance from its rail, and its time off is the time for "
            "which that distance exceeds 10 % of VDD.", ""]
    rows, glitches = [], []
    for corner in corners:
        for node in STRUCK[INTERLOCKED]:
            for state, row in results["strike"][(corner.name, INTERLOCKED, node)].items():
                rows.append([corner.process, node, state_text(state), "yes" if row["restored"] else "no",
                             f"{row['node_peak']:.2f}", f"{row['glitch'].peak * 1e3:.1f}", pico(row["glitch"].width)])
                glitches.append({"corner": corner, "node": node, "state": state, "peak": row["glitch"].peak,
                                 "off": row["glitch"].width, "restored": row["restored"]})
    out += [table(f"Table 4. {coulombs(QMAX)} on each state node of avr_c2_x1",
                  ["Corner", "Node", "A, B, Y", "Restored", "Node excursion (V)", "Y glitch (mV)",
                   "Y time off (ps)"], rows, [10, 8, 10, 10, 18, 14, 14]), ""]
    upsets = [g for g in glitches if not g["restored"]]
    worst = greatest(glitches, "peak")
    longest = greatest(glitches, "off")
    out += [(f"Every one of the {len(glitches)} strikes is restored. " if not upsets else
             f"{len(upsets)} of the {len(glitches)} strikes upset the cell. ") +
            f"Y's largest glitch is {worst['peak'] * 1e3:.1f} mV, with {coulombs(QMAX)} on {worst['node']} in "
            f"the state {state_text(worst['state'])} at {worst['corner'].name}, and its longest time off is "
            f"{pico(longest['off'])} ps ({longest['node']}, {state_text(longest['state'])}, "
            f"{longest['corner'].name}).", ""]
    state = (0, 1, 1)
    out += [f"Figure 1 shows the struck node and Y at {slow.name} in the state {state_text(state)} for "
            f"{coulombs(QMAX)} on N1 of avr_c2_x1, which is restored, and on Z of the plain cell, which is upset.",
            "", f".. figure:: {PLOT}", "",
            f"   Figure 1. {coulombs(QMAX)} on N1 of avr_c2_x1 and on Z of c2_plain at {slow.name}", ""]

    # 4. plain reference
    out += ["", "4. Plain reference", "==================", ""]
    out += [f"The same {coulombs(QMAX)} pulses on Z of the plain cell give the results of Table 5.", ""]
    rows = []
    for corner in corners:
        for state, row in results["strike"][(corner.name, REFERENCE, "Z")].items():
            rows.append([corner.process, state_text(state), "yes" if row["restored"] else "no",
                         f"{row['node_peak']:.2f}", f"{row['glitch'].peak * 1e3:.0f}"])
    out += [table(f"Table 5. {coulombs(QMAX)} on Z of c2_plain", ["Corner", "A, B, Y", "Restored",
                                                                   "Z excursion (V)", "Y glitch (mV)"], rows), ""]
    out += [f"The upset charge of each node and state is searched in one ngspice run per node and corner. The "
            f"search runs both ends first, Qmin = {coulombs(QMIN)} and Qmax = {coulombs(QMAX)}. It reports "
            "an upset at Qmin or no upset up to Qmax where an end decides. Otherwise it starts from the node's "
            "capacitance times VDD, halves the charge while every run upsets and doubles it while none does, and "
            f"then bisects. It stops when the bracket is within {TOLERANCE * 100:g} % of its upper end or after "
            f"{STEPS} runs between the ends. The node capacitance comes from an AC run of the cell held in the "
            f"state at {FREQUENCY / 1e9:g} GHz. Table 6 gives the bracket, between the largest charge that was "
            "restored and the smallest that upset the cell.", ""]
    rows, charges = [], []
    for corner in corners:
        for node in STRUCK[REFERENCE]:
            for state, row in results["strike"][(corner.name, REFERENCE, node)].items():
                capacitance = results["cap"][corner.name][(REFERENCE, state, node)]
                rows.append([corner.process, node, state_text(state), femto(capacitance, ".2f"),
                             femto(row["start"], ".2f"), charge_text(row["outcome"]), str(row["runs"])])
                if row["outcome"].kind == "bracket":
                    charges.append({"corner": corner, "node": node, "state": state, "low": row["outcome"].low,
                                    "high": row["outcome"].high})
    out += [table("Table 6. Upset charge of c2_plain", ["Corner", "Node", "A, B, Y", "Node capacitance (fF)",
                                                       "Start (fC)", "Upset charge (fC)", "Runs"], rows,
                  [8, 6, 10, 14, 10, 34, 8]), ""]
    for corner in corners:
        mine = [c for c in charges if c["corner"] is corner]
        if mine:
            low = least(mine, "low")
            out.append(f"At {corner.name} the least upset charge is {femto(low['low'])} to {femto(low['high'])} fC, "
                       f"on {low['node']} in the state {state_text(low['state'])}.")
    out += ["", "Table 7 compares each upset charge on Z with a hand calculation. The charge must bring Z to the "
            f"output inverter's switching voltage, taken as {SWITCHING:g} VDD, and must also outlast the keeper's "
            f"restoring current for about the pulse's fall time constant ({FALL * 1e12:g} ps). The hand figure is "
            "therefore the node capacitance times the switching voltage plus the keeper's current at VDD/2 "
            "(Table 2) times the time constant. Both input stacks are off in every hold state, so the keeper is "
            "the only restoring device. The simulated figure is the middle of the bracket of Table 6.", ""]
    rows = []
    hands = hand_rows(results, corners)
    for row in hands:
        corner = row["corner"]
        rows.append([corner.process, state_text(row["state"]), femto(row["capacitance"], ".2f"),
                     femto(row["capacitance"] * SWITCHING * corner.vdd, ".2f"), f"{row['keeper']} {micro(row['amps'])}",
                     femto(row["amps"] * FALL, ".2f"), femto(row["hand"], ".2f"), femto(row["simulated"], ".2f"),
                     "-" if row["simulated"] is None else f"{row['hand'] / row['simulated']:.2f}"])
    out += [table("Table 7. Upset charge on Z by hand", ["Corner", "A, B, Y", "C (fF)", "C x Vsw (fC)",
                                                        "Keeper (uA)", "I x tau (fC)", "Hand (fC)", "Simulated (fC)",
                                                        "Hand over simulated"], rows), ""]
    agreed = sum(row["agrees"] for row in hands)
    out += [(f"All {len(hands)}" if agreed == len(hands) else f"{agreed} of the {len(hands)}") +
            " hand figures lie within a factor of 2 of the simulated ones.", ""]

    # 5. delays
    out += ["", "5. Delays and overhead", "======================", ""]
    out += [f"The delays come from the function run of section 1 ({SLEW * 1e12:g} ps input edges from 20 % to 80 %, "
            f"straight ramps, {LOAD * 1e15:g} fF on Y). Each is taken from the input at VDD/2 to Y at VDD/2 with "
            "ngspice's measure. Table 8 gives each arc and Table 9 the overhead, tPLH + tPHL of avr_c2_x1 over "
            f"that of the plain cell, for each input and for both. The library's goal is at most {GOAL:g}.", ""]
    rows = []
    for corner in corners:
        delays = results["function"][(corner.name, drawn)]["delays"]
        for arc in arcs():
            rows.append([corner.process, f"{arc.pin} {'rise' if arc.rising else 'fall'}",
                         pico(delays[(INTERLOCKED, arc.name)]), pico(delays[(REFERENCE, arc.name)])])
    out += [table("Table 8. Delays", ["Corner", "Input and Y edge", "avr_c2_x1 (ps)", "c2_plain (ps)"], rows), ""]
    rows = []
    for corner in corners:
        delays = results["function"][(corner.name, drawn)]["delays"]
        rows.append([corner.name, f"{overhead(delays, ('A',)):.2f}", f"{overhead(delays, ('B',)):.2f}",
                     f"{overhead(delays):.2f}"])
    out += [table("Table 9. Overhead, tPLH + tPHL over the plain cell's", ["Corner", "A", "B", "A and B"], rows),
            ""]
    checked = [c for corner in corners for c in results["function"][(corner.name, drawn)]["checked"]]
    largest = greatest(checked, "difference")
    out += [f"Every delay was also read back from the run's waveform with numpy, by linear interpolation between "
            f"the points that ngspice wrote. The largest difference from ngspice's measure is "
            f"{largest['difference'] * 1e15:.3g} fs ({largest['cell']}, {largest['arc']}).", ""]

    # 6. keeper length
    out += ["", "6. NMOS keeper length", "=====================", ""]
    out += ["A longer NMOS keeper (MK1N to MK4N) is weaker against the PMOS stack that raises N1 or N3, so it "
            "raises the PMOS write margin and shortens the falling delay of Y. Table 10 gives the overhead of "
            "Table 9 and the margin of the PMOS stack on N1 against MK1N for each length of the sweep, with all "
            "four NMOS keepers at that length and every other size as drawn.", ""]
    rows = []
    for length in KEEPER_LENGTHS:
        cells_ = [f"{length:.2f}"]
        for corner in corners:
            delays = results["function"][(corner.name, length)]["delays"]
            write = length_write(length, drawn)
            cells_ += [f"{overhead(delays):.2f}", f"{results['margin'][corner.name][write]['ratio']:.2f}"]
        rows.append(cells_)
    header = ["L (um)"]
    for corner in corners:
        header += [f"Overhead at {corner.process}", f"PMOS write margin at {corner.process}"]
    out += [table("Table 10. NMOS keeper length", header, rows), ""]

    # 7. method
    out += ["", "7. Method", "=========", ""]
    out += ["benches/c2_study.py reads both netlists, turns each MOS device into a call of the kit's model and "
            "adds the state nodes to the ports of each subcircuit, so that they can be struck and read. The "
            "netlist files themselves are not changed. Every deck loads the kit's model sections at the corner's "
            "process as signoff loads them, with seed 1, the kit's OSDI files and one thread. Table 11 lists the "
            "decks.", ""]
    rows = [["function", "both cells on the same inputs through the vectors of section 1, steps of at most "
                         f"{STEP * 1e12:g} ps", f"{len(corners) * len(KEEPER_LENGTHS)}"],
            ["margin", "operating points of each stack and keeper alone", f"{len(corners)}"],
            ["capacitance", "operating point and AC run of one copy of a cell per state and node, each held in "
                            "its state by nodeset", f"{len(corners)}"],
            ["strike", f"the search of section 4 on one node of one cell in the four hold states, steps of at most "
                       f"{STRIKE_STEP * 1e12:g} ps", f"{len(corners) * sum(len(n) for n in STRUCK.values())}"],
            ["write", "the search of the keeper factor of section 2", f"{len(corners)}"]]
    out += [table("Table 11. Decks", ["Deck", "Content", "ngspice runs"], rows, [14, 70, 16]), ""]
    out += ["Each search runs in a control loop of its deck, and the driver replays every run of the log through "
            "its own copy of the search's rule and its own reading of the levels. A run fails when ngspice "
            "reports an error, when a value is missing or garbled, when the log does not reach its end, when a "
            "decision or a step differs from the driver's, or when an analysis reaches "
            f"{compare.grouped(ngspice.POINTS)} time points.", ""]

    # 8. runs
    out += ["", "8. Runs", "=======", ""]
    out += ["Table 12 names the run behind every figure of this document.", ""]
    rows = [[f"``{run['command']}``", run["commit"], run["date"],
             f"{run['runs']} ngspice runs ({run['transients']} transients) with {run['workers']} workers, "
             f"{run['minutes']:.1f} min in all"]]
    out += [table("Table 12. Runs", ["Command, from the repository root", "Commit", "Date", "Runs"], rows,
                  [40, 14, 12, 34]), ""]
    out += [f"The run folders are under {compare.shown(run['folder'])}.", ""]
    return "\n".join(compare.wrapped(line) for line in out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def commit():
    """The short commit, with -dirty where the study's inputs differ from it or are not committed yet."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git could not name the commit: {error}") from None
    return head + ("-dirty" if changed else "")


def command(argv):
    python = ".venv/bin/python" if sys.executable.startswith(str(ROOT)) else "python3"
    return shlex.join([python, GENERATOR, *argv])


def load_cells(cell=CELL, plain=PLAIN):
    try:
        return {INTERLOCKED: parse(pathlib.Path(cell).read_text(), INTERLOCKED),
                REFERENCE: parse(pathlib.Path(plain).read_text(), REFERENCE)}
    except OSError as error:
        raise StudyError(f"{error.filename}: {error.strerror}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Topology study of the interlocked C-element avr_c2_x1")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes at once")
    parser.add_argument("--folder", type=pathlib.Path, default=BUILD)
    parser.add_argument("--report", type=pathlib.Path, default=REPORT)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        corners = spice.corners()
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    cells = load_cells()

    # the commit is read before the runs, which the tree may move past
    made_by = commit()
    started = time.monotonic()
    results = study_run(corners, cells, args.folder, args.workers)
    minutes = (time.monotonic() - started) / 60
    run = {"command": command(argv), "commit": made_by, "date": datetime.date.today().isoformat(),
           "minutes": minutes, "workers": min(args.workers, results["runs"]), "runs": results["runs"],
           "transients": results["transients"], "folder": args.folder}

    args.report.parent.mkdir(parents=True, exist_ok=True)
    plot(results, slow_corner(corners), (0, 1, 1), args.report.parent / PLOT)
    args.report.write_text(report(results, run, corners))
    print(f"wrote {compare.shown(args.report)} after {minutes:.1f} min with {run['workers']} workers, "
          f"{run['runs']} ngspice runs and {run['transients']} transients")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, QcritError) as error:
        print(f"c2_study: {error}", file=sys.stderr)
        sys.exit(1)
