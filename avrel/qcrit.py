# ==============================================================================
# qcrit.py  Critical-charge searches on storage cells
# ==============================================================================

import dataclasses
import itertools
import math
import pathlib
import re

import numpy as np

from avrel import ngspice
from avrel.characterise import spice
from avrel.qa import hardening

# ------------------------------------------------------------------------------
# Pulse, stimulus and levels
# ------------------------------------------------------------------------------

RISE      = 5e-12       # time constants of the double-exponential pulse
FALL      = 50e-12
QMIN      = 0.1e-15
QMAX      = 1e-12
TOLERANCE = 0.05        # the search stops when its bracket is this share of its top
STEPS     = 8           # or after this many runs between the ends

SLEW        = 50e-12    # 20 % to 80 % of the input edge
RAMP        = SLEW / 0.6
LOAD        = 5e-15     # on every output
SET_AT      = 1e-9      # the inputs move from the writing levels to the state's own
STRIKE_AT   = 3e-9
SETTLE      = 5e-9      # the levels are read this long after the pulse starts
STRIKE_STEP = 10e-12

# a node is at its level when it lies within this share of VDD of the rail
SHARE = 0.1

# the capacitance of a node is read at this frequency from an AC run
FREQUENCY = 1e9

OPTIONS  = ".option klu method=gear"
END      = ngspice.END
SUPPLIES = ("VDD", "VSS")

# senses of a strike: a charge collected on an NMOS drain pulls its node down,
# one collected on a PMOS drain pulls it up
DOWN, UP = 1, -1
SENSES   = {DOWN: "down", UP: "up"}


class QcritError(Exception):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Search:
    """A search between two ends from a start; written to the deck with six significant digits."""

    low:       float
    high:      float
    start:     float
    tolerance: float = TOLERANCE
    steps:     int   = STEPS

    def __post_init__(self):
        if not 0 < self.low < self.high:
            raise QcritError(f"no search between {self.low:g} and {self.high:g}")
        if self.steps < 1 or not 0 < self.tolerance < 1:
            raise QcritError("a search needs at least one step and a tolerance between 0 and 1")

    @property
    def first(self):
        """The start, or the middle of the ends where the start lies outside them."""
        return self.start if self.low < self.start < self.high else (self.low + self.high) / 2


def rounded(value):
    return float(f"{value:.6e}")


def searched(low, high, start, tolerance=TOLERANCE, steps=STEPS):
    """A search with its values as the deck writes them."""
    return Search(rounded(low), rounded(high), rounded(start), tolerance, steps)


def converged(low, high, tolerance=TOLERANCE):
    return high - low <= tolerance * high


def bracket(search, history):
    """(lo, hi, below, above) after the ends and steps of history; below and above while lo and hi are still ends."""
    lo, hi, below, above = search.low, search.high, True, True
    for value, fails in history[2:]:
        if fails:
            hi, above = value, False
        else:
            lo, below = value, False
    return lo, hi, below, above


def following(search, history):
    """The next value to run after history [(value, fails)], or None when the search is over.

    Both ends run first. Between them the search starts at search.first,
    halves while nothing has held, doubles while nothing has failed, and
    then bisects.
    """
    if not history:
        return search.low
    if len(history) == 1:
        return None if history[0][1] else search.high
    if not history[1][1]:
        return None
    if len(history) == 2:
        return None if converged(search.low, search.high, search.tolerance) else search.first
    lo, hi, below, above = bracket(search, history)
    if converged(lo, hi, search.tolerance) or len(history) - 2 >= search.steps:
        return None
    if below and hi / 2 > lo:
        return hi / 2
    if above and 2 * lo < hi:
        return 2 * lo
    return (lo + hi) / 2


@dataclasses.dataclass(frozen=True)
class Outcome:
    kind:      str     # low fails, high holds, bracket
    low:       float   # greatest value that held (the low end where none did)
    high:      float   # least value that failed (the high end where none did)
    steps:     int     # runs between the ends
    converged: bool


def outcome(search, history):
    """The outcome of a finished search; QcritError where history does not follow the search's rule."""
    for k, (value, _) in enumerate(history):
        wanted = following(search, history[:k])
        if wanted is None:
            raise QcritError(f"the search ran {value:g} after it had ended")
        if not math.isclose(value, wanted, rel_tol=1e-4):
            raise QcritError(f"the search ran {value:g} where its rule gives {wanted:g}")
    if not history or following(search, history) is not None:
        raise QcritError("the search stopped before its end")
    if history[0][1]:
        return Outcome("low fails", search.low, search.low, 0, True)
    if not history[1][1]:
        return Outcome("high holds", search.high, search.high, 0, True)
    lo, hi, _, _ = bracket(search, history)
    if lo > hi:
        raise QcritError(f"the search held at {lo:g} above a failure at {hi:g}, so its figure is not monotonic")
    return Outcome("bracket", lo, hi, len(history) - 2, converged(lo, hi, search.tolerance))


def coulombs(value):
    """A charge in pC from 1 pC up, else in fC."""
    return f"{value * 1e12:g} pC" if value >= 1e-12 else f"{value * 1e15:g} fC"


def charge_text(found):
    """A critical charge in fC, never an end value given as the charge itself."""
    if found.kind == "low fails":
        return f"upset at Qmin ({coulombs(found.low)})"
    if found.kind == "high holds":
        return f"no upset up to Qmax ({coulombs(found.high)})"
    text = f"{found.low * 1e15:.3g} to {found.high * 1e15:.3g}"
    return text if found.converged else text + f" (wider than {TOLERANCE * 100:g} % after {found.steps} steps)"


def middle(found):
    """The middle of a bracket, None where the search ended at an end."""
    return (found.low + found.high) / 2 if found.kind == "bracket" else None


def restored(found):
    """The greatest charge that was run and restored, None where the low end upset the cell."""
    return None if found.kind == "low fails" else found.low


# ------------------------------------------------------------------------------
# Search decks
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Block:
    """One search of a deck: the input levels before and after SET_AT, the checked levels and the search."""

    before: tuple    # input levels up to SET_AT, in the deck's order of inputs
    after:  tuple    # input levels from SET_AT
    checks: tuple    # (net, level) read at the check time
    search: Search
    signs:  tuple = (DOWN,)   # of each strike source, DOWN or UP
    params: tuple = ()        # (name, value) set for this block alone


def pulse(node, index=0, rise=RISE, fall=FALL, at=STRIKE_AT):
    """Strike source index on node: its charge in coulombs is the parameter charge, its sense sign<index>."""
    return (f"istrike{index} {node} 0 exp(0 {{sign{index}*charge/{fall - rise:.6g}}} {at:.12g} {rise:.6g} "
            f"{at:.12g} {fall:.6g})")


def input_source(pin):
    """A straight ramp of pin from <pin>set to <pin>hold at SET_AT."""
    return (f"v{pin} {pin} 0 pwl(0 {{{pin}set}} {SET_AT - RAMP / 2:.12g} {{{pin}set}} "
            f"{SET_AT + RAMP / 2:.12g} {{{pin}hold}})")


def search_deck(title, header, vdd, body, inputs, param, blocks, check_at, probes, params=None):
    """A deck that runs each block's search of param in a control loop and prints every run.

    body holds the cells, their calls, loads and strike sources; inputs are
    the deck nets that input_source drives, whose levels each block sets.
    """
    stop = check_at + 0.1e-9
    strikes = max(len(block.signs) for block in blocks)
    defaults = ({param: blocks[0].search.low} | {f"sign{k}": DOWN for k in range(strikes)}
                | {f"{pin}{phase}": 0 for pin in inputs for phase in ("set", "hold")} | (params or {}))
    lines = [f"* {title}", header, ".param " + " ".join(f"{k}={v:g}" for k, v in defaults.items()),
             f"vdd vdd 0 {vdd:.9g}", "vss vss 0 0", *(input_source(pin) for pin in inputs), *body,
             OPTIONS, ".control", "set wr_singlescale", "set run = 0"]

    limit = SHARE * vdd
    for index, block in enumerate(blocks):
        search = block.search
        if len(block.before) != len(inputs) or len(block.after) != len(inputs):
            raise QcritError(f"block {index} gives {len(block.before)} and {len(block.after)} levels for "
                             f"{len(inputs)} inputs")
        measures = [f"m_{node.lower()}" for node, _ in block.checks]
        pairs = list(zip(measures, block.checks))
        fails = " or ".join(f"abs({m} - {level * vdd:.9g}) gt {limit:.9g}" for m, (_, level) in pairs)
        values = " ".join(f"{m} = $&{m}" for m in measures)
        begin = ["        set phase = 2", f"        set value = {search.first:.6e}"]
        if converged(search.low, search.high, search.tolerance):
            begin = ["        set done = 1"]
        lines += [
            f"* block {index}: inputs {block.before} then {block.after}",
            *(f"alterparam {pin}set = {level * vdd:.9g}" for pin, level in zip(inputs, block.before)),
            *(f"alterparam {pin}hold = {level * vdd:.9g}" for pin, level in zip(inputs, block.after)),
            *(f"alterparam sign{k} = {sign}" for k, sign in enumerate(block.signs)),
            *(f"alterparam {name} = {value:.9g}" for name, value in block.params),
            f"set value = {search.low:.6e}", f"set lo = {search.low:.6e}", f"set hi = {search.high:.6e}",
            "set phase = 0", "set step = 0", "set below = 1", "set above = 1", "set done = 0",
            "while $done = 0",
            f"  alterparam {param} = $value",
            "  reset",
            f"  tran {STRIKE_STEP:g} {stop:.12g} 0 {STRIKE_STEP:g}",
            *(f"  meas tran {m} find v({node.lower()}) at={check_at:.12g}" for m, (node, _) in pairs),
            f"  let fails = {fails}",
            f"  wrdata block{index}_run{{$run}}.txt {' '.join(f'v({p})' for p in probes)}",
            f'  echo "point block = {index} run = $run value = $value fails = $&fails {values}"',
            "  let run = $run + 1",
            '  set run = "$&run"',
            "  let lo = $lo",
            "  let hi = $hi",
            "  let value = $value",
            "  let phase = $phase",
            "  let below = $below",
            "  let above = $above",
            "  if phase eq 0",
            "    if fails",
            "      set done = 1",
            "    else",
            f"      set value = {search.high:.6e}",
            "      set phase = 1",
            "    end",
            "  else",
            "    if phase eq 1",
            "      if fails",
            *begin,
            "      else",
            "        set done = 1",
            "      end",
            "    else",
            "      let step = $step + 1",
            '      set step = "$&step"',
            "      if fails",
            "        let hi = value",
            "        let above = 0",
            "        set above = 0",
            "      else",
            "        let lo = value",
            "        let below = 0",
            "        set below = 0",
            "      end",
            '      set lo = "$&lo"',
            '      set hi = "$&hi"',
            f"      if (hi - lo le {search.tolerance:g} * hi) or (step ge {search.steps})",
            "        set done = 1",
            "      else",
            "        if below and (hi / 2 gt lo)",
            "          let next = hi / 2",
            "        else",
            "          if above and (2 * lo lt hi)",
            "            let next = 2 * lo",
            "          else",
            "            let next = (lo + hi) / 2",
            "          end",
            "        end",
            '        set value = "$&next"',
            "      end",
            "    end",
            "  end",
            "  destroy all",
            "end"]
    lines += [f'echo "{END}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def off_level(volts, level, vdd):
    """The node lies more than SHARE of VDD from the rail of its level."""
    return abs(volts - level * vdd) > SHARE * vdd


def points(text, keys):
    """ngspice.points with its error as a QcritError."""
    try:
        return ngspice.points(text, keys)
    except ngspice.RunError as error:
        raise QcritError(str(error)) from None


def search_results(text, blocks, vdd):
    """{block: (outcome, runs)} of a search log, where runs are its point lines; QcritError where a run's
    decision differs from the driver's or the runs do not follow the search's rule."""
    runs = {}
    for line in points(text, ("block", "run", "value", "fails")):
        index = int(line["block"])
        if not 0 <= index < len(blocks):
            raise QcritError(f"block {index} is unknown")
        runs.setdefault(index, []).append(line)
    numbers = [int(line["run"]) for index in sorted(runs) for line in runs[index]]
    if numbers != list(range(len(numbers))):
        raise QcritError("the runs are not numbered in order")
    found = {}
    for index, block in enumerate(blocks):
        if index not in runs:
            raise QcritError(f"the log gives no run of block {index}")
        history = []
        for line in runs[index]:
            if line["fails"] not in (0, 1):
                raise QcritError(f"fails = {line['fails']:g} in run {line['run']:g}")
            try:
                mine = any(off_level(line[f"m_{node.lower()}"], level, vdd) for node, level in block.checks)
            except KeyError as error:
                raise QcritError(f"run {line['run']:g} of block {index} gives no {error.args[0]}") from None
            if mine != bool(line["fails"]):
                raise QcritError(f"run {line['run']:g} of block {index}: ngspice decided fails = {line['fails']:g}, "
                                 f"the levels give {int(mine)}")
            history.append((line["value"], mine))
        found[index] = (outcome(block.search, history), runs[index])
    return found


def top_run(runs, value):
    """The point line of the run at value."""
    for line in runs:
        if math.isclose(line["value"], value, rel_tol=1e-4):
            return line
    raise QcritError(f"no run at {value:g}")


# ------------------------------------------------------------------------------
# Waves and glitches
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Glitch:
    peak:  float   # V, the greatest distance of the node from its rail
    width: float   # s, the time the node spends more than SHARE of VDD from its rail


def glitch(time, volts, level, vdd, start, end):
    """A node's excursion from its rail between start and end, with the time off linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise QcritError(f"the waves hold fewer than two points between {start:g} s and {end:g} s")
    t, distance = time[inside], np.abs(volts[inside] - level * vdd)
    limit = SHARE * vdd
    d0, d1, span = distance[:-1], distance[1:], np.diff(t)
    whole = (d0 > limit) & (d1 > limit)
    part = (d0 > limit) != (d1 > limit)
    high, low = np.maximum(d0, d1), np.minimum(d0, d1)
    share = np.where(part, (high - limit) / np.where(part, high - low, 1.0), 0.0)
    return Glitch(float(distance.max()), float(np.sum(span * whole) + np.sum(span * share * part)))


def read_waves(path, probes, stop):
    """{column: values} of a wrdata file that reaches stop; QcritError where it is missing, short or garbled."""
    try:
        return spice.waves(path, [f"v({p})" for p in probes], stop)
    except spice.SpiceError as error:
        raise QcritError(str(error)) from None


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

MOS     = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
NAME    = re.compile(r"[a-z][a-z0-9_]*")
PASSIVE = re.compile(r"[CR]\S*\s+\S+\s+\S+\s+\S+.*", re.I)


@dataclasses.dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    params: tuple = ()   # the words after the model, as written

    @property
    def sense(self):
        """The sense of a strike on this device's drain or source."""
        return DOWN if self.model.lower().endswith("nmos") else UP


@dataclasses.dataclass(frozen=True)
class Netlist:
    """One flat subcircuit of MOS devices, capacitors and resistors; nets in lower case."""

    name:    str
    ports:   tuple   # as written
    body:    tuple   # element lines, continuations joined, MOS devices as calls of the kit's subcircuits
    devices: tuple

    @property
    def nets(self):
        return {net for device in self.devices for net in (device.drain, device.gate, device.source, device.bulk)}

    @property
    def inner(self):
        """The nets of the devices that are no port."""
        ports = {port.lower() for port in self.ports}
        return self.nets - ports

    def junctions(self):
        """{net: senses} of every net but the supplies that holds a drain or source diffusion."""
        supplies = {supply.lower() for supply in SUPPLIES}
        found = {}
        for device in self.devices:
            for net in (device.drain, device.source):
                if net not in supplies:
                    found.setdefault(net, set()).add(device.sense)
        return {net: tuple(sorted(senses)) for net, senses in sorted(found.items())}

    def text(self, exposed=()):
        """The subcircuit for ngspice with the exposed inner nets as added ports."""
        for net in exposed:
            if net not in self.inner:
                raise QcritError(f"{self.name} has no inner net {net}")
        return "\n".join([f".subckt {self.name} {' '.join(self.ports + tuple(exposed))}", *self.body,
                          f".ends {self.name}"])


def read_netlist(path, name):
    """The subcircuit name of a CDL or SPICE file, flat, of the kit's MOS devices, capacitors and resistors."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QcritError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    ports, body, devices, ended = None, [], [], False
    for number, line in hardening.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1].lower() == name.lower():
                if ports is not None:
                    raise QcritError(f"{path}: line {number} opens {name} a second time")
                ports = tuple(words[2:])
            continue
        if ports is None or ended:
            continue
        if keyword == ".ends":
            ended = True
            continue
        if keyword[0] in "xm" and len(words) >= 6 and MOS.fullmatch(words[5]):
            # A CDL device becomes a call of the kit's subcircuit, and keeps
            # the name of that call.
            called = ("X" + line.strip()) if keyword[0] == "m" else line.strip()
            nets = [net.lower() for net in words[1:5]]
            devices.append(Device(called.split()[0].upper(), *nets, words[5].lower(), tuple(words[6:])))
            body.append(called)
        elif PASSIVE.fullmatch(line.strip()):
            body.append(line.strip())
        else:
            raise QcritError(f"{path}: line {number} of {name} is no MOS device, capacitor or resistor: "
                             f"{line.strip()[:80]}")
    if ports is None:
        raise QcritError(f"{path}: no subcircuit {name}")
    if not ended:
        raise QcritError(f"{path}: the subcircuit {name} has no .ends")
    if not devices:
        raise QcritError(f"{path}: {name} holds no MOS device")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise QcritError(f"{path}: {name} names a device twice")
    if bad := sorted(net for net in {d.drain for d in devices} | {d.source for d in devices} if not NAME.fullmatch(net)):
        raise QcritError(f"{path}: {name} has nets that a deck cannot name: {' '.join(bad)}")
    return Netlist(name, ports, tuple(body), tuple(devices))


# ------------------------------------------------------------------------------
# Storage cells and their states
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class State:
    before:  tuple   # input levels up to SET_AT, which write the stored state
    after:   tuple   # input levels from SET_AT
    outputs: tuple   # output levels that the cell's function gives
    held:    bool    # the inputs leave the stored state to the cell

    def text(self, storage):
        pins = [f"{pin} = {level}" for pin, level in zip(storage.inputs + storage.outputs, self.after + self.outputs)]
        return ", ".join(pins)


@dataclasses.dataclass(frozen=True)
class Storage:
    """A storage cell as the bench drives it: pins, state nodes and states."""

    name:    str
    inputs:  tuple
    outputs: tuple
    group:   tuple   # state nodes whose levels hold the state, in lower case
    states:  tuple

    @property
    def checked(self):
        """The nets whose flip is an upset: the state nodes and the outputs."""
        return self.group + tuple(pin.lower() for pin in self.outputs)


def c_element(name, group, inputs=("A", "B"), output="Y"):
    """A two-input C-element in its four hold states and its two driven states."""
    states = []
    for a, b, y in ((0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)):
        states.append(State((y, y), (a, b), (y,), True))
    for level in (0, 1):
        states.append(State((level, level), (level, level), (level,), False))
    return Storage(name, tuple(inputs), (output,), tuple(net.lower() for net in group), tuple(states))


def check_ports(netlist, storage):
    """The netlist's ports must be the storage cell's pins and the supplies."""
    wanted = sorted(pin.upper() for pin in storage.inputs + storage.outputs + SUPPLIES)
    if sorted(port.upper() for port in netlist.ports) != wanted:
        raise QcritError(f"{netlist.name} has the ports {' '.join(netlist.ports)}, not {' '.join(wanted)}")
    if stray := [net for net in storage.group if net not in netlist.inner]:
        raise QcritError(f"{netlist.name} has no state node {' '.join(stray)}")


def cell_lines(netlist, storage, exposed):
    """The cell with its exposed inner nets as added ports, its call and its loads; every net keeps its name."""
    check_ports(netlist, storage)
    order = " ".join(port.lower() for port in netlist.ports)
    return [netlist.text(exposed), f"xdut {order} {' '.join(exposed)} {netlist.name}",
            *(f"cload_{pin.lower()} {pin.lower()} 0 {LOAD:g}" for pin in storage.outputs)]


def state_params(storage, state, vdd):
    inputs = [pin.lower() for pin in storage.inputs]
    return ([f"alterparam {pin}set = {level * vdd:.9g}" for pin, level in zip(inputs, state.before)]
            + [f"alterparam {pin}hold = {level * vdd:.9g}" for pin, level in zip(inputs, state.after)])


# ------------------------------------------------------------------------------
# Levels and capacitance
# ------------------------------------------------------------------------------

LEVELS_AT = STRIKE_AT - 0.1e-9


def levels_deck(title, header, vdd, netlist, storage):
    """Each state written and held up to the strike time; prints every net of the cell just before it."""
    exposed = sorted(netlist.inner)
    nets = exposed + [pin.lower() for pin in storage.outputs]
    inputs = [pin.lower() for pin in storage.inputs]
    params = " ".join(f"{pin}{phase}=0" for pin in inputs for phase in ("set", "hold"))
    lines = [f"* {title}", header, f".param {params}", f"vdd vdd 0 {vdd:.9g}", "vss vss 0 0",
             *(input_source(pin) for pin in inputs), *cell_lines(netlist, storage, exposed), OPTIONS, ".control"]
    for index, state in enumerate(storage.states):
        lines += [*state_params(storage, state, vdd), "reset",
                  f"tran {STRIKE_STEP:g} {STRIKE_AT:.12g} 0 {STRIKE_STEP:g}",
                  *(f"meas tran l_{net} find v({net}) at={LEVELS_AT:.12g}" for net in nets),
                  f'echo "point state = {index} ' + " ".join(f"{net} = $&l_{net}" for net in nets) + '"',
                  "destroy all"]
    lines += [f'echo "{END}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(text, netlist, storage, vdd):
    """[{net: volts}] of each state from a levels log; QcritError where a checked net lies off its rails or an
    output off the level that the function gives."""
    found = {}
    nets = sorted(netlist.inner) + [pin.lower() for pin in storage.outputs]
    for line in points(text, ("state", *nets)):
        index = int(line.pop("state"))
        if index in found or not 0 <= index < len(storage.states):
            raise QcritError(f"state {index} is unknown or printed twice")
        if sorted(line) != sorted(nets):
            raise QcritError(f"state {index} gives the nets {' '.join(sorted(line))}")
        found[index] = line
    if sorted(found) != list(range(len(storage.states))):
        raise QcritError(f"the log gives {len(found)} of {len(storage.states)} states")
    for index, state in enumerate(storage.states):
        for pin, level in zip(storage.outputs, state.outputs):
            if off_level(found[index][pin.lower()], level, vdd):
                raise QcritError(f"{storage.name} gives {pin} = {found[index][pin.lower()]:.3f} V in the state "
                                 f"{state.text(storage)}")
        for net in storage.group:
            volts = found[index][net]
            if off_level(volts, 0, vdd) and off_level(volts, 1, vdd):
                raise QcritError(f"{storage.name} holds {net} at {volts:.3f} V in the state {state.text(storage)}")
    return [found[index] for index in range(len(storage.states))]


def rail(volts, vdd):
    """0 or 1, the rail nearer to volts."""
    return int(volts > vdd / 2)


def capacitance_deck(title, header, vdd, netlist, storage, held, nodes):
    """One copy of the cell for each state and node, held in its levels by nodeset, with 1 A AC into the node.

    held is the list of levels of each state; returns ({copy: (state, node)}, deck).
    """
    check_ports(netlist, storage)
    exposed = sorted(netlist.inner)
    order = [port.lower() for port in netlist.ports]
    lines = [f"* {title}", header, netlist.text(exposed), f"vdd vdd 0 {vdd:.9g}", "vss vss 0 0"]
    copies, prints, caps = {}, [], []
    for index, state in enumerate(storage.states):
        for pin, level in zip(storage.inputs, state.after):
            lines.append(f"v{pin.lower()}_s{index} {pin.lower()}_s{index} 0 {level * vdd:.9g}")
        for node in nodes:
            k = len(copies)
            copies[k] = (index, node)
            names = {net: f"{net}_c{k}" for net in exposed + [pin.lower() for pin in storage.outputs]}
            ports = [f"{port}_s{index}" if port in [pin.lower() for pin in storage.inputs]
                     else names.get(port, port) for port in order]
            lines += [f"x{k} {' '.join(ports)} {' '.join(names[net] for net in exposed)} {netlist.name}",
                      *(f"cl{k}_{pin.lower()} {names[pin.lower()]} 0 {LOAD:g}" for pin in storage.outputs),
                      f"iac{k} 0 {names[node]} dc 0 ac 1",
                      ".nodeset " + " ".join(f"v({names[net]})={held[index][net]:.9g}" for net in names)]
            checked = storage.checked
            prints += [f"let k{k}_{net} = v({names[net]})" for net in checked]
            prints.append(f'echo "point copy = {k} ' + " ".join(f"{net} = $&k{k}_{net}" for net in checked) + '"')
            caps += [f"let c{k} = imag(1 / v({names[node]})) / (2 * pi * {FREQUENCY:g})",
                     f'echo "point copy = {k} farads = $&c{k}"']
    lines += [OPTIONS, ".control", "op", *prints, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *caps, f'echo "{END}"',
              ".endc", ".end"]
    return copies, "\n".join(lines) + "\n"


def capacitances(text, copies, storage, held, vdd):
    """{(state, node): farads} from a capacitance log; QcritError where a copy is not in its state."""
    found_levels, farads = {}, {}
    for line in points(text, ("copy", "farads")):
        k = int(line.pop("copy"))
        if k not in copies:
            raise QcritError(f"copy {k} is unknown")
        if "farads" in line:
            farads[k] = line["farads"]
        else:
            found_levels[k] = line
    if sorted(farads) != sorted(copies) or sorted(found_levels) != sorted(copies):
        raise QcritError("the log does not give every copy")
    found = {}
    for k, (index, node) in copies.items():
        for net in storage.checked:
            if net not in found_levels[k]:
                raise QcritError(f"copy {k} gives no level of {net}")
            wanted = rail(held[index][net], vdd)
            if off_level(found_levels[k][net], wanted, vdd):
                raise QcritError(f"copy {k} holds {net} at {found_levels[k][net]:.3f} V, off its level in the "
                                 f"state {storage.states[index].text(storage)}")
        if not 0 < farads[k] < 1e-12:
            raise QcritError(f"copy {k} gives a node capacitance of {farads[k]:g} F")
        found[(index, node)] = farads[k]
    return found


# ------------------------------------------------------------------------------
# Strikes
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Strike:
    """The search of one struck node, or of two struck together, in one state and sense."""

    nodes:       tuple    # struck nodes
    signs:       tuple    # DOWN or UP of each
    state:       int      # index in the storage cell's states
    capacitance: float    # of the first node, F
    outcome:     Outcome
    runs:        int
    glitches:    dict     # {output: Glitch} at the greatest restored charge, None where none was restored
    excursion:   float    # V, the first struck node's greatest distance from its level at that charge

    @property
    def upset(self):
        """An upset at or below the search's top."""
        return self.outcome.kind != "high holds"


def single_targets(netlist, nodes=None):
    """[(node, sense)] of the nodes given, by default every net with a drain or source but the supplies."""
    junctions = netlist.junctions()
    nodes = list(junctions) if nodes is None else [node.lower() for node in nodes]
    targets = []
    for node in nodes:
        if node not in junctions:
            raise QcritError(f"{netlist.name} has no net {node} with a drain or source to strike")
        targets += [(node, sense) for sense in junctions[node]]
    return targets


def single_blocks(storage, node, senses, held, caps, vdd):
    """One block for each state and sense of a node: the checked levels are those held before the strike."""
    blocks, plans = [], []
    for index, state in enumerate(storage.states):
        checks = tuple((net, rail(held[index][net], vdd)) for net in storage.checked)
        for sense in senses:
            start = caps[(index, node)] * vdd
            blocks.append(Block(state.before, state.after, checks, searched(QMIN, QMAX, start), (sense,)))
            plans.append((index, (node,), (sense,)))
    return blocks, plans


def pair_blocks(storage, pair, held, caps, vdd):
    """One block for each hold state: both nodes struck at once, each away from its level."""
    blocks, plans = [], []
    for index, state in enumerate(storage.states):
        if not state.held:
            continue
        checks = tuple((net, rail(held[index][net], vdd)) for net in storage.checked)
        signs = tuple(DOWN if rail(held[index][node], vdd) else UP for node in pair)
        start = min(caps[(index, node)] for node in pair) * vdd
        blocks.append(Block(state.before, state.after, checks, searched(QMIN, QMAX, start), signs))
        plans.append((index, tuple(pair), signs))
    return blocks, plans


def strike_deck(title, header, vdd, netlist, storage, nodes, blocks):
    """The searches of blocks with a strike source on each node; returns (probes, deck)."""
    ports = {port.lower() for port in netlist.ports}
    exposed = sorted(set(storage.group) | (set(nodes) - ports))
    probes = tuple(dict.fromkeys([*nodes, *(pin.lower() for pin in storage.outputs), *storage.group]))
    body = cell_lines(netlist, storage, exposed) + [pulse(node, k) for k, node in enumerate(nodes)]
    text = search_deck(title, header, vdd, body, [pin.lower() for pin in storage.inputs], "charge", blocks,
                       STRIKE_AT + SETTLE, probes)
    return probes, text


def strike_rows(found, blocks, plans, probes, folder, storage, held, caps, vdd):
    """[Strike] of one deck, with the outputs' glitches and the node's excursion at the greatest restored charge."""
    rows = []
    for index, (state, nodes, signs) in enumerate(plans):
        result, runs = found[index]
        glitches, excursion = None, math.nan
        charge = restored(result)
        if charge is not None:
            top = top_run(runs, charge)
            waves = read_waves(pathlib.Path(folder) / f"block{index}_run{int(top['run'])}.txt", probes,
                               STRIKE_AT + SETTLE)
            glitches = {pin: glitch(waves["time"], waves[f"v({pin.lower()})"], level, vdd, STRIKE_AT,
                                    STRIKE_AT + SETTLE)
                        for pin, level in zip(storage.outputs, storage.states[state].outputs)}
            node = nodes[0]
            level = held[state][node]
            after = waves["time"] >= STRIKE_AT
            excursion = float(np.abs(waves[f"v({node})"][after] - level).max())
        rows.append(Strike(nodes, signs, state, caps[(state, nodes[0])], result, len(runs), glitches, excursion))
    return rows


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_one(folder, text, limit=ngspice.POINTS, init=None):
    """Runs one deck in its own folder with one thread; init None keeps the caller's start-up file, as under
    signoff, and True writes the kit's OSDI models."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("block*_run*.txt"):
        old.unlink()
    try:
        if init is True:
            init = spice.spiceinit().splitlines()
        return ngspice.run(folder, text, folder.name, limit, init=init)
    except (ngspice.RunError, spice.SpiceError) as error:
        raise QcritError(str(error)) from None


def run_all(jobs, workers=None, init=None):
    """Runs {key: (folder, deck)} with at most workers ngspice processes at once; returns {key: log}."""
    try:
        return ngspice.pool(jobs, lambda folder, text, limit: run_one(folder, text, limit, init), workers,
                            catch=(QcritError,))
    except ngspice.RunError as error:
        raise QcritError(str(error)) from None


def parsed(key, reader, *args):
    """reader(*args) with key named in its error."""
    try:
        return reader(*args)
    except QcritError as error:
        raise QcritError(f"{key}: {error}") from None


@dataclasses.dataclass
class Campaign:
    """Every search on one storage cell at one corner."""

    storage: Storage
    vdd:     float
    held:    list     # {net: volts} of each state
    caps:    dict     # {(state, node): F}
    single:  list     # [Strike] of each node, state and sense
    pairs:   list     # [Strike] of each pair of state nodes in each hold state
    decks:   int      # ngspice processes
    runs:    int      # transients of the searches

    @property
    def upsets(self):
        return [strike for strike in self.single if strike.upset]


def campaign(storage, netlist, header, vdd, folder, workers=None, init=None, nodes=None, pairs=True):
    """Levels, capacitances and every search of one storage cell at one corner, in folder."""
    folder = pathlib.Path(folder)
    check_ports(netlist, storage)
    targets = single_targets(netlist, nodes)
    struck = list(dict.fromkeys(node for node, _ in targets))
    couples = list(itertools.combinations(storage.group, 2)) if pairs else []
    name = storage.name

    # levels of every net in each state
    log = run_all({"levels": (folder / "levels", levels_deck(f"{name} levels", header, vdd, netlist, storage))},
                  workers, init)["levels"]
    held = parsed("levels", levels, log, netlist, storage, vdd)

    # capacitance of every struck node in each state
    wanted = list(dict.fromkeys(struck + list(storage.group)))
    copies, text = capacitance_deck(f"{name} node capacitance", header, vdd, netlist, storage, held, wanted)
    log = run_all({"capacitance": (folder / "capacitance", text)}, workers, init)["capacitance"]
    caps = parsed("capacitance", capacitances, log, copies, storage, held, vdd)

    # one deck for each struck node and each pair
    jobs, plans = {}, {}
    for node in struck:
        senses = [sense for other, sense in targets if other == node]
        blocks, plan = single_blocks(storage, node, senses, held, caps, vdd)
        probes, text = strike_deck(f"{name} strikes on {node}", header, vdd, netlist, storage, (node,), blocks)
        jobs[("single", node)] = (folder / "single" / node, text)
        plans[("single", node)] = (blocks, plan, probes)
    for pair in couples:
        blocks, plan = pair_blocks(storage, pair, held, caps, vdd)
        probes, text = strike_deck(f"{name} strikes on {' and '.join(pair)}", header, vdd, netlist, storage, pair,
                                   blocks)
        jobs[("pair", pair)] = (folder / "pair" / "_".join(pair), text)
        plans[("pair", pair)] = (blocks, plan, probes)

    single, double, runs = [], [], 0
    for key, log in run_all(jobs, workers, init).items():
        blocks, plan, probes = plans[key]
        found = parsed(key, search_results, log, blocks, vdd)
        runs += sum(len(history) for _, history in found.values())
        rows = parsed(key, strike_rows, found, blocks, plan, probes, jobs[key][0], storage, held, caps, vdd)
        (single if key[0] == "single" else double).extend(rows)
    return Campaign(storage, vdd, held, caps, single, double, 2 + len(jobs), runs)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

HAND_ROUNDS = 50


def hand_charge(capacitance, swing, amps, rise=RISE, fall=FALL, rounds=HAND_ROUNDS):
    """The critical charge by hand: the node's capacitance times the switching swing plus the restoring current
    over the pulse.

    The node keeps moving while the pulse's current exceeds the restoring
    current, which it does until t_m = fall ln(I0 / amps) with the peak
    I0 = Q / (fall - rise). The charge that arrives after t_m is about
    amps times fall. So Q = C swing + amps (t_m + fall), which is solved by
    repeated substitution from Q = C swing + amps fall.
    """
    if capacitance <= 0 or swing <= 0 or amps <= 0:
        raise QcritError("the hand calculation needs a positive capacitance, swing and current")
    charge = capacitance * swing + amps * fall
    for _ in range(rounds):
        peak = charge / (fall - rise)
        outrun = fall * math.log(peak / amps) if peak > amps else 0.0
        following_ = capacitance * swing + amps * (outrun + fall)
        if math.isclose(following_, charge, rel_tol=1e-9):
            return following_
        charge = following_
    raise QcritError(f"the hand calculation did not settle in {rounds} rounds")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def sense_text(signs):
    return " ".join(SENSES[sign] for sign in signs)


def glitch_text(strike, pin):
    if strike.glitches is None:
        return "none restored"
    found = strike.glitches[pin]
    return f"{found.peak * 1e3:.0f} mV, {found.width * 1e12:.1f} ps"


def report(found, corner):
    """Text lines of one campaign: one per search, then the counts."""
    storage = found.storage
    lines = [f"{storage.name} at {corner}, VDD {found.vdd:g} V: Qmin {coulombs(QMIN)}, Qmax {coulombs(QMAX)}, "
             f"pulse time constants {RISE * 1e12:g} ps and {FALL * 1e12:g} ps"]
    for kind, rows in (("single", found.single), ("pair", found.pairs)):
        for strike in rows:
            state = storage.states[strike.state]
            glitches = "; ".join(f"{pin} glitch {glitch_text(strike, pin)}" for pin in storage.outputs)
            lines.append(f"  {kind:6} {' '.join(strike.nodes):8} {sense_text(strike.signs):9} "
                         f"{state.text(storage):22} C {strike.capacitance * 1e15:6.2f} fF  "
                         f"{charge_text(strike.outcome)}; {glitches}; {strike.runs} runs")
    lines.append(f"  {len(found.single)} single-node searches, {len(found.upsets)} upset at or below "
                 f"{coulombs(QMAX)}; {len(found.pairs)} two-node searches; {found.decks} ngspice processes, "
                 f"{found.runs} strike transients")
    return lines
