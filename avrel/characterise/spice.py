# ==============================================================================
# spice.py  Corners, decks and ngspice runs of the characteriser
# ==============================================================================

import dataclasses
import os
import pathlib
import re
import tomllib

import numpy as np

from avrel import ngspice

ROOT   = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "avrel.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI   = "ihp-sg13g2/libs.tech/ngspice/osdi"

# transient options of signoff's arcs check; the second set is its fallback
# after a failed run, with forty times the time points
OPTIONS  = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
FALLBACK = "method=gear itl4=100 vntol=1e-5 chgtol=1e-16"
POINTS   = 20
RETRIES  = 2

# Operating points for leakage take the smallest gmin of signoff's two, so
# that no gmin current to ground is counted as the cell's.
LEAKAGE          = "klu abstol=1e-12 vntol=1e-6 itl1=1000"
LEAKAGE_FALLBACK = "abstol=1e-8 vntol=1e-3 reltol=4e-3 itl1=500"
SWEEP            = 10   # steps from the writing inputs to a hold state's own

# the load and least settling time by which signoff times its edges
LOAD      = 2e-15
LEAST     = 2e-9
QUICKEST  = 50e-12

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|undefined parameter|"
                   r"unable to open|cannot open|could not find|unknown (subckt|model)|"
                   r"too (few|many) parameters for subcircuit", re.I | re.M)


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    vddh:    float

    def volts(self, supply):
        return {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}[supply]


def corners(path=LIMITS):
    """The corners of the locked limits, in their order."""
    try:
        entries = tomllib.loads(pathlib.Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    found = []
    for entry in entries:
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                float(entry["params"]["vddh"])))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks name, process, vdd, temp or params.vddh") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


def models(process):
    """The kit's model sections at a process, as signoff loads them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT must name the folder of the process kits")
    folder = f"{root}/{MODELS}"
    diode = process if process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", "res_typ"),
                ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections] + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner):
    """The kit's models, seed, temperature and supplies of a corner."""
    lines = models(corner.process) + [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                                      f".param vddh={corner.vddh:g}"]
    return "\n".join(lines)


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT must name the folder of the process kits")
    osdi = sorted(pathlib.Path(root, OSDI).glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no compiled device models in {root}/{OSDI}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def ports(netlist, cell):
    """The ports of the cell's .subckt line, as written."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"{netlist}: {error.strerror}") from None
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if len(found) != 1:
        raise SpiceError(f"{netlist}: {len(found)} .subckt lines of {cell}, not one")
    return found[0].split()


def node(port):
    return port.lower()


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Trial:
    """One input edge timed as signoff times it, from the operating point of its levels or of the vector that writes its state."""

    levels:  dict   # input: level before the edge
    moved:   str
    slew:    float  # 20 % to 80 %
    load:    float
    step:    float  # settling time after the edge
    written: dict = None   # input levels whose operating point writes the stored state

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def start(self):
        """The time at which the part that signoff times begins."""
        return self.ramp + self.step if self.written else 0.0

    @property
    def watch(self):
        return self.start + 0.02 * self.step

    @property
    def edge(self):
        """The time at which the moved input crosses half its swing."""
        return self.watch + self.ramp

    @property
    def end(self):
        return self.edge + self.ramp + self.step


def pwl(trial, pin, volts):
    """The points of an input source."""
    level = trial.levels[pin]
    points = [(0.0, level * volts)]

    # A stored state is written at the operating point, and the inputs then
    # ramp to their levels one settling time before the timed part.
    if trial.written and trial.written[pin] != level:
        points = [(0.0, trial.written[pin] * volts), (trial.ramp, level * volts)]
    if pin != trial.moved:
        return points + [(1e3, level * volts)]
    low, high = trial.edge - trial.ramp / 2, trial.edge + trial.ramp / 2
    return points + [(low, level * volts), (high, (1 - level) * volts), (1e3, (1 - level) * volts)]


def deck(title, corner, netlist, cell, trials, supplies, rails, settle, fallback=False):
    """A deck that runs every trial in turn and writes each one's waves to trialN.txt; settle is the cell's step at LOAD."""
    order = ports(netlist, cell.name)
    inputs, outputs = list(cell.inputs), list(cell.outputs)
    fixed = [port for port in order if port in supplies]
    strangers = [port for port in order if port not in fixed + inputs + outputs]
    if strangers:
        raise SpiceError(f"{netlist}: {cell.name} has ports that are no pin and no supply: {' '.join(strangers)}")

    amperes = LOAD * corner.vdd / settle
    options = f"{FALLBACK} abstol={amperes / 100:.3g}" if fallback else f"{OPTIONS} abstol={amperes / 1000:.3g}"
    points = POINTS * 40 if fallback else POINTS
    probes = [f"v({node(pin)})" for pin in inputs + outputs] + [f"i(v{node(port)})" for port in inputs + fixed]

    lines = [f"* {title}", header(corner), f'.include "{pathlib.Path(netlist).resolve()}"',
             f"xdut {' '.join(map(node, order))} {cell.name}"]
    lines += [f"v{node(port)} {node(port)} 0 {supplies[port]:.9g}" for port in fixed]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1000 0)" for pin in inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in outputs]
    lines += [f".option noinit {options}", ".control", "set wr_singlescale", f"save {' '.join(probes)}"]
    for at, trial in enumerate(trials):
        for pin in inputs:
            pairs = " ".join(f"{time:.12g} {round(volts, 12):.9g}" for time, volts in pwl(trial, pin, rails[pin]))
            lines.append(f"alter @v{node(pin)}[pwl] = [ {pairs} ]")
        lines += [f"alter cload_{node(pin)} = {trial.load:.9g}" for pin in outputs]
        longest = (trial.end - trial.watch) / points
        lines += [f"tran {longest / 10:.6g} {trial.end:.12g} {max(0, trial.watch - longest):.12g} {longest:.6g}",
                  f"wrdata trial{at}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def leakage_deck(title, corner, netlist, cell, states, supplies, rails, fallback=False):
    """A deck with one copy of the cell for each state, whose operating point prints its supplies' power and outputs."""
    order = ports(netlist, cell.name)
    fixed = [port for port in order if port in supplies]

    # A plain operating point may settle a cell that stores state in either
    # state. The deck therefore sweeps the inputs of each hold state from the
    # vector that writes it to its own levels, and each point of the sweep
    # starts from the solution before it, so the written state is carried to
    # the last point. Only the cell's ports are driven, so no internal net is
    # named.
    swept = any(state.written for state in states)
    lines = [f"* {title}", header(corner), f'.include "{pathlib.Path(netlist).resolve()}"']
    lines += ["vsweep sweep 0 0"] * swept
    prints = ["let last = length(v(sweep)) - 1"] * swept
    for at, state in enumerate(states):
        lines += [f".subckt state{at}" + " sweep" * swept, f"xdut {' '.join(map(node, order))} {cell.name}"]
        lines += [f"v{node(port)} {node(port)} 0 {supplies[port]:.9g}" for port in fixed]
        for pin, level in state.levels.items():
            start = (state.written or state.levels)[pin]
            if start == level:
                lines.append(f"v{node(pin)} {node(pin)} 0 {level * rails[pin]:.9g}")
            else:
                lines.append(f"b{node(pin)} {node(pin)} 0 v = {start * rails[pin]:.9g} + ({(level - start) * rails[pin]:.9g}) * v(sweep)")
        lines += [".ends", f"x{at}" + " sweep" * swept + f" state{at}"]
        power = " ".join(f"- ({supplies[port]:.9g}) * i(v.x{at}.v{node(port)})" for port in fixed)
        if swept:
            prints += [f"let supply{at} = {power}", f"let power{at} = supply{at}[last]", f"print power{at}"]
            prints += [line for pin in state.outputs
                       for line in (f"let out{at}_{node(pin)} = v(x{at}.{node(pin)})[last]", f"print out{at}_{node(pin)}")]
        else:
            prints += [f"let power{at} = {power}", f"print power{at}"]
            prints += [line for pin in state.outputs
                       for line in (f"let out{at}_{node(pin)} = v(x{at}.{node(pin)})", f"print out{at}_{node(pin)}")]
    analysis = f"dc vsweep 0 1 {1 / SWEEP:g}" if swept else "op"
    lines += [f".option {LEAKAGE_FALLBACK if fallback else LEAKAGE} gmin=1e-15", ".control", analysis, *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def errors(text):
    return [match.group(0).strip()[:200] for match in re.finditer(r"(?m)^.*$", text) if ERROR.search(match.group(0))]


def run(folder, text):
    """Runs one deck in its own folder with one thread; returns the log, or SpiceError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("trial*.txt"):
        old.unlink()
    try:
        log = ngspice.run(folder, text, folder.name, init=spiceinit().splitlines())
    except ngspice.RunError as error:
        raise SpiceError(str(error)) from None
    if found := errors(log):
        raise SpiceError(f"ngspice reported in {folder}/run.log: {found[0]}")
    return log


def waves(path, columns, end):
    """{column: values} of one trial's wrdata file, which must reach the trial's end."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no waves")
    words = path.read_text().split()
    try:
        data = np.array(words, float)
    except ValueError:
        raise SpiceError(f"{path}: a value is not a number") from None
    width = 1 + len(columns)
    if not data.size or data.size % width:
        raise SpiceError(f"{path}: {data.size} values do not make rows of {width} columns")
    data = data.reshape(-1, width).T
    if not np.isfinite(data).all():
        raise SpiceError(f"{path}: a value is not finite")
    if (np.diff(data[0]) <= 0).any():
        raise SpiceError(f"{path}: time does not rise")
    if data[0, -1] < end * (1 - 1e-4):
        raise SpiceError(f"{path}: the waves end at {data[0, -1]:.4g} s, before {end:.4g} s")
    return {"time": data[0]} | dict(zip(columns, data[1:]))
