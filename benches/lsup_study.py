# ==============================================================================
# lsup_study.py  Order, sizing, power and VDD-loss runs of avr_lsup_x1
# ==============================================================================

import argparse
import dataclasses
import math
import pathlib
import re
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from avrel import ngspice  # noqa: E402
from avrel.characterise import spice  # noqa: E402

CELL    = ROOT / "cells" / "avr_lsup_x1.cdl"
SIZING  = ROOT / "benches" / "lsup_sizing.sp"
POWER   = ROOT / "benches" / "powerup_study.sp"
LOSS    = ROOT / "benches" / "lsup_study_loss.sp"
BUILD   = ROOT / "build" / "lsup_study"
WORKERS = 6

# ------------------------------------------------------------------------------
# Corners and limits
# ------------------------------------------------------------------------------

# VDD of each process: the specification's 1.20 V at tt, its 1.08 V elsewhere
VDD        = {"tt": 1.20, "ss": 1.08, "sf": 1.08, "ff": 1.08, "fs": 1.08}
PROCESSES  = ("tt", "ss", "sf", "ff", "fs")
TEMPS      = (-40, 125)
VDDH       = (3.0, 3.3, 3.6)

ORDER_PROCESSES = ("ss", "sf")
ORDER_VDDH      = (3.0, 3.6)
POWER_VDDH      = (3.0, 3.6)
POWER_TYPICAL   = ("tt", 25, 3.3)

# MN1 and MN2 width of the schematic, and the widths tried, in um. Widths
# below 0.30 um are simulated although the template draws no NMOS that narrow.
CHOSEN_WIDTH = 1.50
COARSE       = [round(0.15 + 0.05 * k, 2) for k in range(28)]
FINE_STEPS   = 4
FINE_STEP    = 0.01

# X within this share of each rail 20 ns after each edge of A
SHARE = 0.1

SIZING_KEYS = ("w_um", "x_rise", "x_fall", "x_again", "tphl_ns", "tplh_ns")
POWER_KEYS  = ("up_x", "up_q", "up_qb", "up_clr", "up_na", "fast_x", "fast_qb", "fast_na",
               "up0_x", "up0_na", "up1_x", "up1_na", "up1_vlim", "first0_x", "first1_x",
               "loss_x0", "loss_x", "loss_na", "cleared", "clear_ns", "vdd_x")
LOSS_KEYS   = ("x_before", "x_a0", "x_a1", "na_a0", "na_a1", "cleared", "clear_ns", "slow", "x_end")

# measures that may fail, each of which then prints its sentinel -1
MAY_FAIL = {"tphl", "tplh", "t_x", "vdd_x"}

# gates of the loss study: X below 10 % of VDDH within this time of VDD
# falling through 0.3 V, and this static VDDH current at the typical point
CLEAR_LIMIT_NS  = 10000
STATIC_LIMIT_NA = 100

END = ngspice.END


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ways to a safe state on loss of VDD
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Way:
    kind:   str            # detector, bias or clrh
    about:  str
    gate:   str   = ""     # gate net of the bias PMOS
    w:      float = 0.0    # bias PMOS width, um
    l:      float = 0.0    # bias PMOS length, um
    vth:    float = 0.3    # VDD below which CLRH rises, V
    td:     float = 0.0    # delay of CLRH after that, s
    inside: bool  = True   # needs nothing outside the cell


# The on bias PMOS is 200 um long, so that it draws about 100 nA at tt and 25 C.
WAYS = {
    "detector": Way("detector", "VDD detector in VDDH, as built"),
    "bias_off": Way("bias", "PMOS 10/0.4 from VDDH to QB, gate at VDDH", "VDDH", 10.0, 0.4),
    "bias_on":  Way("bias", "PMOS 0.15/200 from VDDH to QB, gate at VSS", "VSS", 0.15, 200.0),
    "clrh":     Way("clrh", "MNC gate at CLRH, rising as VDD falls through 0.3 V", inside=False),
}

# the devices of the built detector
DETECTOR = ("MD1", "MD2", "MPD", "MND", "MNC", "MCR")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"M(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+=\S+)*)\s*$", re.I)

# the latch PMOS and the input PMOS of each series pair
PAIRS = (("MP3", "MP1"), ("MP4", "MP2"))


def netlist(cdl, order="chosen", clear=True, way="detector", port=False):
    """The CDL subcircuit with X calls for the kit's models, and MN1 and MN2 at width {wn} um.

    order "swapped" puts the input PMOS at VDDH and the latch PMOS at Q and QB,
    and clear=False ties the gate of MNC to VSS. A way other than the detector
    drops the detector and adds its own devices, and port=True adds the port
    CLRH, which only the clrh way uses.
    """
    if order not in ("chosen", "swapped"):
        raise StudyError(f"order is chosen or swapped, not {order!r}")
    if way not in WAYS:
        raise StudyError(f"no way {way!r}")
    kind = WAYS[way].kind
    if kind == "clrh" and not port:
        raise StudyError("the clrh way needs the port CLRH")
    lines, devices = [], {}
    for row, line in enumerate(cdl.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or re.match(r"\.(subckt|ends)\b", stripped, re.I):
            lines.append(stripped)
            continue
        match = DEVICE.fullmatch(stripped)
        if not match:
            raise StudyError(f"line {row} of the schematic is not a MOS device: {stripped}")
        name = "M" + match[1].upper()
        devices[name] = len(lines)
        lines.append(list(match.groups()[1:6]) + [match[7].split()])

    for name in ("MN1", "MN2") + DETECTOR + sum(PAIRS, ()):
        if name not in devices:
            raise StudyError(f"the schematic has no {name}")
    headers = [k for k, line in enumerate(lines) if isinstance(line, str) and re.match(r"\.subckt\b", line, re.I)]
    if len(headers) != 1:
        raise StudyError(f"the schematic holds {len(headers)} subcircuits, not one")

    for name in ("MN1", "MN2"):
        parameters = lines[devices[name]][5]
        if not any(p.lower().startswith("w=") for p in parameters):
            raise StudyError(f"{name} has no width")
        lines[devices[name]][5] = ["w={wn*1e-6}" if p.lower().startswith("w=") else p for p in parameters]

    if order == "swapped":
        for latch, data in PAIRS:
            one, two = lines[devices[latch]], lines[devices[data]]
            one[0], one[2], two[0], two[2] = two[0], two[2], one[0], one[2]

    if not clear:
        lines[devices["MNC"]][1] = "VSS"

    # ways without the detector
    dropped = set()
    if kind == "bias":
        dropped = {devices[name] for name in DETECTOR}
    if kind == "clrh":
        dropped = {devices[name] for name in DETECTOR if name != "MNC"}
        lines[devices["MNC"]][1] = "CLRH"
    if port:
        lines[headers[0]] += " CLRH"

    names = {index: name for name, index in devices.items()}
    text = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if isinstance(line, str):
            if kind == "bias" and re.match(r"\.ends\b", line, re.I):
                bias = WAYS[way]
                text.append(f"XMPB QB {bias.gate} VDDH VDDH sg13_hv_pmos w={bias.w:g}u l={bias.l:g}u ng=1 m=1")
            text.append(line)
        else:
            text.append(" ".join(["X" + names[index], *line[:5], *line[5]]))
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    temp:    float
    vddh:    float
    order:   str  = "chosen"
    clear:   bool = True
    way:     str  = "detector"

    @property
    def vdd(self):
        return VDD[self.process]

    @property
    def name(self):
        parts = [self.process, f"{self.temp:g}C", f"vddh{self.vddh:.1f}", self.order]
        parts += [] if self.clear else ["noclear"]
        return "_".join(parts + ([] if self.way == "detector" else [self.way]))

    def __str__(self):
        text = f"{self.process}, VDD {self.vdd:.2f} V, VDDH {self.vddh:.1f} V, {self.temp:g} C, {self.order} order"
        text += "" if self.clear else ", MNC gate at VSS"
        return text + ("" if self.way == "detector" else f", way {self.way}")


def models(process):
    """The model lines as signoff writes them for the kit at this process."""
    try:
        return spice.models(process)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def body(bench):
    """The bench without its title line and .end."""
    lines = pathlib.Path(bench).read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise StudyError(f"{bench} does not end with .end")
    return "\n".join(lines[:-1])


def deck(bench, point, widths=None, params=None):
    """One run deck: title, models, the point's parameters, the cell, widths and the bench."""
    lines = [f"* {pathlib.Path(bench).stem} at {point}", *models(point.process), ".option seed=1",
             f".temp {point.temp:g}", f".param vdd={point.vdd:g}", f".param vddh={point.vddh:g}",
             f".param wn={CHOSEN_WIDTH:g}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines.append(".include cell.spice")
    if widths:
        lines += [".control", "set widths = ( " + " ".join(f"{w:.2f}" for w in widths) + " )", ".endc"]
    return "\n".join(lines + [body(bench), ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

ERROR  = ngspice.ERROR
FAILED = ngspice.FAILED


def errors(text, may_fail=MAY_FAIL):
    """The lines of a log that make its results worthless; failed measures of may_fail aside."""
    return ngspice.errors(text, may_fail)


def points(text, keys, may_fail=MAY_FAIL):
    """The point lines of a log as dicts of floats; StudyError on an error, a missing or garbled value or a cut log."""
    try:
        return ngspice.points(text, keys, may_fail)
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None


def parsed(point, text, keys, may_fail=MAY_FAIL):
    """points() with the point named in its error."""
    try:
        return points(text, keys, may_fail)
    except StudyError as error:
        raise StudyError(f"{point}: {error}") from None


def run(folder, text, cell, limit=ngspice.POINTS):
    """Runs one deck with ngspice in its own folder, beside its cell as cell.spice, and returns its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell)
    try:
        output = ngspice.run(folder, text, folder.name, limit)
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    return output


def run_all(jobs, workers=None, limit=ngspice.POINTS, runner=None):
    """Runs {key: job} in a pool, by default of one worker per core, and returns {key: output}.

    Each job is the arguments of runner before the limit, by default (folder, deck, cell) of run.
    """
    try:
        return ngspice.pool(jobs, runner or run, workers, limit, catch=(StudyError,))
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def converts(values, vddh):
    """X within SHARE of each rail 20 ns after each edge of A."""
    high, low = (1 - SHARE) * vddh, SHARE * vddh
    return values["x_rise"] >= high and values["x_fall"] <= low and values["x_again"] >= high


def delay(value):
    """A delay in ns, or None where the bench printed its sentinel for no crossing."""
    return None if value < 0 else value


@dataclasses.dataclass(frozen=True)
class Smallest:
    width:  float   # None where the widest width tried does not convert
    bottom: bool    # the narrowest width tried converts, so width is an upper bound
    stray:  tuple   # narrower widths that convert again below a failing one


def smallest(results):
    """The smallest width from which every wider width tried converts, from {width: converts}."""
    widths = sorted(results)
    if not widths:
        raise StudyError("no width was run")
    found = None
    for width in reversed(widths):
        if not results[width]:
            break
        found = width
    stray = tuple(w for w in widths if results[w] and (found is None or w < found))
    return Smallest(found, found == widths[0], stray)


def margin(found):
    """Chosen width over the smallest converting width, a lower bound where found.bottom; None where none converts."""
    return None if found.width is None else CHOSEN_WIDTH / found.width


def least(rows, key):
    """The row with the least value of key. A row without a value (no width converts) is the least."""
    if not rows:
        raise StudyError(f"no row to take the least {key} from")
    return min(rows, key=lambda row: (row[key] is not None, row[key] or 0))


# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

def sweep(points_, cell, folder, workers=WORKERS, widths=None, params=None):
    """Conversion against width at each point, with a fine pass below each coarse result.

    cell gives the subcircuit text of a point. Returns {point: row} with the
    smallest converting width, the margin and the delays at the chosen width.
    Given widths, only those are run.
    """
    coarse = widths or COARSE
    results = {point: {} for point in points_}
    delays = {}

    def jobs(plan, tag):
        return {point: (pathlib.Path(folder) / tag / point.name, deck(SIZING, point, tried, params), cell(point))
                for point, tried in plan.items()}

    def collect(outputs):
        for point, text in outputs.items():
            for values in parsed(point, text, SIZING_KEYS):
                width = round(values["w_um"], 3)
                results[point][width] = converts(values, point.vddh)
                if math.isclose(width, CHOSEN_WIDTH):
                    delays[point] = (delay(values["tphl_ns"]), delay(values["tplh_ns"]))

    collect(run_all(jobs({point: coarse for point in points_}, "coarse"), workers))

    fine = {}
    for point in points_:
        found = smallest(results[point])
        if found.width is not None and not found.bottom and widths is None:
            fine[point] = [round(found.width - FINE_STEP * k, 2) for k in range(FINE_STEPS, 0, -1)]
    if fine:
        collect(run_all(jobs(fine, "fine"), workers))

    rows = {}
    for point in points_:
        found = smallest(results[point])
        tphl, tplh = delays.get(point, (None, None))
        rows[point] = {"point": point, "smallest": found, "width": found.width, "margin": margin(found),
                       "tphl": tphl, "tplh": tplh, "results": results[point]}
    return rows


def power(points_, cell, folder, workers=WORKERS):
    """Power-up, supply order and loss of VDD at each point: {point: values}."""
    jobs = {point: (pathlib.Path(folder) / "power" / point.name, deck(POWER, point), cell(point)) for point in points_}
    found = {}
    for point, text in run_all(jobs, workers).items():
        values = {}
        for line in parsed(point, text, POWER_KEYS):
            values.update(line)
        if values["cleared"] not in (0, 1):
            raise StudyError(f"cleared = {values['cleared']} at {point}")
        if not values["cleared"]:
            values["clear_ns"] = values["vdd_x"] = None
        found[point] = values
    return found


def loss(points_, cell, folder, workers=WORKERS):
    """Loss of VDD and static VDDH current at each point of each way: {point: values}."""
    jobs = {}
    for point in points_:
        way = WAYS[point.way]
        params = {"vth": f"{way.vth:g}", "td": f"{way.td:g}"}
        jobs[point] = (pathlib.Path(folder) / "loss" / point.name, deck(LOSS, point, params=params), cell(point))
    found = {}
    for point, text in run_all(jobs, workers).items():
        values = {}
        for line in parsed(point, text, LOSS_KEYS):
            values.update(line)
        found[point] = figures(point, values)
    return found


def figures(point, values):
    """The loss figures of one point: clear time None where X never fell, and whether the cell held its state."""
    for flag in ("cleared", "slow"):
        if values[flag] not in (0, 1):
            raise StudyError(f"{flag} = {values[flag]} at {point}")
    values = dict(values)
    if not values["cleared"]:
        values["clear_ns"] = None
    high, low = (1 - SHARE) * point.vddh, SHARE * point.vddh
    values["holds"] = values["x_before"] >= high and values["x_a1"] >= high and values["x_a0"] <= low
    values["static_na"] = max(values["na_a0"], values["na_a1"])
    return values


# ------------------------------------------------------------------------------
# Choice of a way
# ------------------------------------------------------------------------------

def clear_key(ns):
    """Sort key of a clear time in ns; X never falling is the longest."""
    return math.inf if ns is None else ns


def clear_meets(ns):
    return ns is not None and ns <= CLEAR_LIMIT_NS


def static_meets(na):
    return na <= STATIC_LIMIT_NA


def slowest(rows):
    """The row with the longest clear time; a row where X never fell is the longest."""
    if not rows:
        raise StudyError("no row to take the longest clear time from")
    return max(rows, key=lambda row: clear_key(row["clear_ns"]))


def hungriest(rows):
    """The row with the greatest static VDDH current, the higher of A = 0 and A = 1."""
    if not rows:
        raise StudyError("no row to take the greatest static current from")
    return max(rows, key=lambda row: row["static_na"])


def verdict(rows, typical):
    """Both gates for one way: rows are {point: values} at every point run, typical the point of the current gate."""
    if typical not in rows:
        raise StudyError(f"the typical point {typical} was not run")
    listed = [dict(values, point=point) for point, values in rows.items()]
    worst = slowest(listed)
    typical_na = rows[typical]["static_na"]
    held = all(row["holds"] for row in listed)
    return {"worst": worst, "typical_na": typical_na, "held": held,
            "meets": held and clear_meets(worst["clear_ns"]) and static_meets(typical_na)}


def choose(verdicts):
    """The way to use: the detector, unless a way that needs nothing outside the cell meets both gates with
    less static current at the typical point and no longer worst clear time. None where no way meets both."""
    if "detector" not in verdicts:
        raise StudyError("the detector was not run")
    candidates = [name for name, v in verdicts.items() if v["meets"] and WAYS[name].inside]
    base = verdicts["detector"]
    if base["meets"]:
        candidates = [name for name in candidates if name == "detector" or
                      (verdicts[name]["typical_na"] < base["typical_na"] and
                       clear_key(verdicts[name]["worst"]["clear_ns"]) <= clear_key(base["worst"]["clear_ns"]))]
        others = [name for name in candidates if name != "detector"]
        candidates = others or ["detector"]
    if not candidates:
        return None
    return min(candidates, key=lambda name: verdicts[name]["typical_na"])


def featured(rows, typical):
    """The points worth a line of the document: for each way the typical point, and for each process the point
    with the longest clear time and the one with the greatest static current."""
    chosen = []
    for way in WAYS:
        mine = {point: values for point, values in rows.items() if point.way == way}
        if not mine:
            continue
        picks = [Point(*typical, way=way)] if Point(*typical, way=way) in mine else []
        for process in PROCESSES:
            listed = [dict(values, point=point) for point, values in mine.items() if point.process == process
                      and (point.process, point.temp, point.vddh) != typical]
            if listed:
                picks += [slowest(listed)["point"], hungriest(listed)["point"]]
        chosen += [point for k, point in enumerate(picks) if point not in picks[:k]]
    return chosen


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value, form):
    return "-" if value is None else format(value, form)


def width_text(found):
    if found.width is None:
        return "none"
    return ("<=" if found.bottom else "") + f"{found.width:.2f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [header, *rows]]
    return "\n".join([lines[0], "  ".join("-" * width for width in widths), *lines[1:]])


def sizing_table(rows):
    header = ("process", "VDD", "VDDH", "temp", "smallest um", "margin", "tphl ns", "tplh ns", "stray")
    lines = []
    for row in rows:
        point, found = row["point"], row["smallest"]
        bound = ">=" if found.bottom else ""
        lines.append((point.process, f"{point.vdd:.2f}", f"{point.vddh:.1f}", f"{point.temp:g}", width_text(found),
                      bound + number(row["margin"], ".2f"), number(row["tphl"], ".2f"), number(row["tplh"], ".2f"),
                      " ".join(f"{w:.2f}" for w in found.stray) or "-"))
    return table(header, lines)


def order_table(rows):
    header = ("process", "VDDH", "temp", "chosen um", "swapped um", "chosen tphl", "swapped tphl",
              "chosen tplh", "swapped tplh")
    lines = []
    keys = sorted({(p.process, p.vddh, p.temp) for p in rows}, key=lambda k: (PROCESSES.index(k[0]), k[1], k[2]))
    for process, vddh, temp in keys:
        chosen = rows[Point(process, temp, vddh, "chosen")]
        swapped = rows[Point(process, temp, vddh, "swapped")]
        lines.append((process, f"{vddh:.1f}", f"{temp:g}", width_text(chosen["smallest"]),
                      width_text(swapped["smallest"]), number(chosen["tphl"], ".2f"), number(swapped["tphl"], ".2f"),
                      number(chosen["tplh"], ".2f"), number(swapped["tplh"], ".2f")))
    return table(header, lines)


def power_tables(found):
    up, order, loss = [], [], []
    for point, v in found.items():
        where = (point.process, f"{point.vddh:.1f}", f"{point.temp:g}", "yes" if point.clear else "no")
        share = lambda name: f"{v[name] / point.vddh:.3f}"
        up.append(where + (share("up_x"), share("up_qb"), share("up_q"), f"{v['up_clr']:.2f}",
                           f"{v['up_na']:.3f}", share("fast_x"), share("fast_qb"), f"{v['fast_na']:.3f}"))
        order.append(where + (share("up0_x"), share("up1_x"), share("first0_x"), share("first1_x"),
                              f"{v['up0_na']:.2f}", f"{v['up1_na']:.2f}", f"{v['up1_vlim']:.2f}"))
        loss.append(where + (share("loss_x0"), number(v["clear_ns"], ".1f"), number(v["vdd_x"], ".2f"),
                             share("loss_x"), f"{v['loss_na']:.3f}"))
    where = ("process", "VDDH", "temp", "clear")
    return "\n\n".join([
        table(where + ("X/VDDH", "QB/VDDH", "Q/VDDH", "CLR V", "IDDH nA", "fast X", "fast QB", "fast nA"), up),
        table(where + ("H,0", "H,1", "D,0", "D,1", "nA A=0", "nA A=1", "VLIM A=1"), order),
        table(where + ("X before", "clear ns", "VDD at clear", "X after", "IDDH nA"), loss)])


def clear_text(values):
    if values["clear_ns"] is None:
        return "never"
    return f"{values['clear_ns'] / 1000:.3g}"


def loss_notes(values, converts=None):
    notes = []
    if values["slow"]:
        notes.append("leakage run")
    if values["clear_ns"] is None:
        notes.append(f"X at {values['x_end']:.2f} V after 1000 s")
    if not values["holds"]:
        notes.append("does not hold its state")
    if converts is not None:
        notes.append("converts" if converts else "does not convert")
    return ", ".join(notes) or "-"


def loss_table(found, converts=None):
    header = ("way", "process", "VDDH", "temp", "clear us", "nA A=0", "nA A=1", "notes")
    lines = []
    for point, values in found.items():
        lines.append((point.way, point.process, f"{point.vddh:.1f}", f"{point.temp:g}", clear_text(values),
                      f"{values['na_a0']:.3g}", f"{values['na_a1']:.3g}",
                      loss_notes(values, (converts or {}).get(point))))
    return table(header, lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Order, sizing, power and VDD-loss runs of avr_lsup_x1")
    parser.add_argument("studies", nargs="*", help="order, sizing, power or loss; the first three when none is given")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--folder", type=pathlib.Path, default=BUILD)
    args = parser.parse_args(argv)
    studies = args.studies or ["order", "sizing", "power"]
    for study in studies:
        if study not in ("order", "sizing", "power", "loss"):
            parser.error(f"no study {study!r}; choose order, sizing, power or loss")
    cdl = CELL.read_text()
    cell = lambda point: netlist(cdl, point.order, point.clear, point.way)

    plan = set()
    if "sizing" in studies:
        plan |= {Point(p, t, v) for p in PROCESSES for t in TEMPS for v in VDDH}
    if "order" in studies:
        plan |= {Point(p, t, v, o) for p in ORDER_PROCESSES for t in TEMPS for v in ORDER_VDDH
                 for o in ("chosen", "swapped")}
    key = lambda point: (point.order, PROCESSES.index(point.process), point.vddh, point.temp)
    rows = sweep(sorted(plan, key=key), cell, args.folder, args.workers) if plan else {}

    if "order" in studies:
        print("Order: smallest converting MN1 = MN2 width and delays at 1.50 um (ns)")
        print(order_table({p: r for p, r in rows.items() if p.process in ORDER_PROCESSES and p.vddh in ORDER_VDDH}))
        print()

    if "sizing" in studies:
        chosen = [row for point, row in rows.items() if point.order == "chosen"]
        chosen.sort(key=lambda row: key(row["point"]))
        print("Sizing: smallest converting MN1 = MN2 width, margin = 1.50 um over it, delays at 1.50 um")
        print(sizing_table(chosen))
        for process in PROCESSES:
            worst = least([row for row in chosen if row["point"].process == process], "margin")
            bound = ">=" if worst["smallest"].bottom else ""
            print(f"least margin at {process}: {bound}{number(worst['margin'], '.2f')} at {worst['point']}")
        print()

    if "power" in studies:
        plan = [Point(*POWER_TYPICAL, "chosen", c) for c in (True, False)]
        plan += [Point(p, t, v, "chosen", c) for c in (True, False) for p in PROCESSES for v in POWER_VDDH
                 for t in TEMPS]
        plan.sort(key=lambda point: (not point.clear, PROCESSES.index(point.process), point.vddh, point.temp))
        print("Power-up (H = VDDH first, D = VDD first, 0 and 1 the state of A; X as a share of VDDH)")
        print(power_tables(power(plan, cell, args.folder, args.workers)))
        print()

    if "loss" in studies:
        corners = [POWER_TYPICAL] + [(p, t, v) for p in PROCESSES for v in POWER_VDDH for t in TEMPS]
        plan = [Point(*corner, way=way) for way in WAYS for corner in corners]
        found = loss(plan, lambda point: netlist(cdl, way=point.way, port=True), args.folder, args.workers)

        # conversion at 1.50 um with each bias PMOS in place
        biased = [point for point in plan if WAYS[point.way].kind == "bias"]
        converted = sweep(biased, cell, args.folder / "loss_converts", args.workers, widths=[CHOSEN_WIDTH])
        converts = {point: row["results"][CHOSEN_WIDTH] for point, row in converted.items()}

        print("Loss of VDD: clear time from VDD falling through 0.3 V to X below 10 % of VDDH, static VDDH current")
        print(loss_table(found, converts))
        print()
        print("Points for the document")
        print(loss_table({point: found[point] for point in featured(found, POWER_TYPICAL)}, converts))
        print()
        verdicts = {}
        for way in WAYS:
            verdicts[way] = verdict({p: v for p, v in found.items() if p.way == way}, Point(*POWER_TYPICAL, way=way))
            v = verdicts[way]
            print(f"{way} ({WAYS[way].about}): longest clear {clear_text(v['worst'])} us at {v['worst']['point']}, "
                  f"{v['typical_na']:.3g} nA at {POWER_TYPICAL}, held {v['held']}, meets both gates {v['meets']}")
        print(f"choice: {choose(verdicts)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"lsup_study: {error}", file=sys.stderr)
        sys.exit(1)
