# ==============================================================================
# kit_compare.py  Avrel inverter and buffer beside the kit's cells
# ==============================================================================

import argparse
import dataclasses
import datetime
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from avrel import ngspice, pinaccess  # noqa: E402
from avrel.characterise import cells, jobs, liberty, liberty_read, measure, spice  # noqa: E402

GENERATOR = "benches/kit_compare.py"
CONFIG    = "signoff/avrel.toml"
BUILD     = ROOT / "build" / "kit_compare"
EXTRACTED = ROOT / "build" / "extracted"
LEF       = ROOT / "build" / "lef"
LIBRARY   = ROOT / "build" / "lib"
DOCUMENT  = ROOT / "doc" / "kit_compare.rst"
REPORT    = "kit_compare.rst"
PLOT      = "kit_compare.png"
KIT_LEF   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# The kit's cells are characterised by the library's own code, but they are
# no part of the library, so they are kept out of cells.CELLS.
KIT = {cell.name: cell for cell in (
    cells.Cell("sg13g2_inv_1", {"A": "VDD"}, {"Y": ("!A", "VDD")}),
    cells.Cell("sg13g2_buf_2", {"A": "VDD"}, {"X": ("A", "VDD")}),
)}

# ours against the kit's, by the short name of the pair
PAIRS = {"inv": ("avr_inv_x1", "sg13g2_inv_1"), "buf": ("avr_buf_x2", "sg13g2_buf_2")}

# equal fanout
FANOUT       = 4
FIXED_STEPS  = 100
FIXED_SHARE  = 1e-6
SLEW_ROUNDS  = 8
SLEW_SHARE   = 1e-3

# a delay ratio within this share of 1 is level in the text
LEVEL = 0.05

# the grid slew of the one-slew table and the plot
SHOWN_SLEW = jobs.SLEWS[1]

# A fresh figure may differ from the committed document's by this share, the
# rebuilt check's tolerance for Liberty figures.
TOLERANCE = 0.01

# power against frequency, load and supply
POWER_CELL      = "avr_inv_x1"
POWER_SLEW      = jobs.SLEWS[1]
POWER_LOAD      = 0.039e-12
POWER_FREQUENCY = 100e6
POWER_PERIODS   = 4
POWER_TOLERANCE = 0.01
ACTIVITY        = 1.0
POWER_OPTIONS   = "klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"

class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT must name the folder of the process kits")
    return pathlib.Path(root)


def extract_kit(names, folder):
    """Runs signoff extract on the kit's cells into folder/extracted, emptied first, and returns that folder."""
    extracted = pathlib.Path(folder) / "extracted"
    shutil.rmtree(extracted, ignore_errors=True)
    command = ["signoff", "extract", CONFIG, *names, "--out", str(pathlib.Path(folder) / "extract"), "--to", str(extracted)]
    try:
        run = subprocess.run(command, cwd=ROOT, env=os.environ | {"PDK": ngspice.KIT}, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    except OSError as error:
        raise StudyError(f"{', '.join(names)}: signoff extract did not run: {error.strerror}") from None
    if run.returncode:
        raise StudyError(f"{', '.join(names)}: {shlex.join(command)} exited {run.returncode}: "
                         f"{(run.stderr or run.stdout).strip()[-600:]}")
    return extracted


def netlists(names, folder, where):
    """{cell: netlist} of CELL.spice in folder, each holding the cell's .subckt."""
    found = {}
    for name in names:
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"{name}: no extracted netlist, {shown(path)} does not exist; {where}")
        try:
            spice.ports(path, name)
        except spice.SpiceError as error:
            raise StudyError(f"{name}: {error}") from None
        found[name] = path
    return found


def macro_size(lef, name):
    """(width, height) in um of the cell's MACRO SIZE."""
    if not pathlib.Path(lef).is_file():
        raise StudyError(f"{name}: no LEF, {shown(lef)} does not exist")
    try:
        macros = [macro for macro in pinaccess.read_lef(lef) if macro.name == name]
    except pinaccess.LefError as error:
        raise StudyError(f"{name}: {error}") from None
    if len(macros) != 1 or not macros[0].size:
        raise StudyError(f"{name}: {shown(lef)} holds {len(macros)} MACRO {name} with a SIZE, not one")
    width, height = macros[0].size
    return width / 1000, height / 1000


def library_cell(name):
    """The characteriser's entry of one of our cells."""
    if name not in cells.CELLS:
        raise StudyError(f"{name}: the characteriser's CELLS has no entry of it")
    return cells.CELLS[name]


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def read_library(path, names, corner):
    """The library group of a Liberty file that must hold names, at the corner, in ns, pF and V."""
    who = " and ".join(names)
    try:
        library = liberty_read.read(path)
    except liberty_read.LibertyError as error:
        raise StudyError(f"{who}: {error}") from None
    units = (library.attributes.get("time_unit"), library.attributes.get("capacitive_load_unit"),
             library.attributes.get("voltage_unit"), library.attributes.get("leakage_power_unit"))
    if units != ("1ns", ["1", "pf"], "1V", "1pW"):
        raise StudyError(f"{who}: {shown(path)} has the units {units}, not 1ns, (1,pf), 1V and 1pW")
    if library.attributes.get("default_operating_conditions") != corner.name:
        raise StudyError(f"{who}: {shown(path)} is not of the corner {corner.name}")
    return library


def numbers(given, where):
    try:
        values = np.array([float(word) for word in ",".join(given if isinstance(given, list) else [given]).split(",")])
    except (TypeError, ValueError):
        raise StudyError(f"{where} is no list of numbers") from None
    if not values.size or not np.isfinite(values).all():
        raise StudyError(f"{where} is no list of finite numbers")
    return values


def one(groups, where):
    if len(groups) != 1:
        raise StudyError(f"{where}: {len(groups)} found, not one")
    return groups[0]


def grid_table(group, kind, where, scale):
    """A 7 by 7 table on the shared grid, in SI units."""
    table = one(group.children(kind), f"{where} {kind}")
    for key, axis, unit in (("index_1", jobs.SLEWS, liberty.NS), ("index_2", jobs.LOADS, liberty.PF)):
        values = numbers(table.attributes.get(key), f"{where} {kind} {key}") * unit
        if values.size != len(axis) or not np.allclose(values, axis, rtol=1e-4):
            raise StudyError(f"{where} {kind} {key} is not the shared grid")
    values = numbers(table.attributes.get("values"), f"{where} {kind} values")
    if values.size != len(jobs.SLEWS) * len(jobs.LOADS):
        raise StudyError(f"{where} {kind} holds {values.size} values, not {len(jobs.SLEWS) * len(jobs.LOADS)}")
    return values.reshape(len(jobs.SLEWS), len(jobs.LOADS)) * scale


def cell_figures(library, cell, path):
    """Area, pin capacitance, leakage per state and the tables of each output edge of a one-input, one-output cell."""
    where = f"{cell.name} in {shown(path)}"
    group = one([found for found in library.children("cell") if found.args == [cell.name]], f"{where}: cell")
    [pin], [output] = list(cell.inputs), list(cell.outputs)
    try:
        figures = {"area": float(group.attributes["area"])}
        states = {}
        for entry in group.children("leakage_power"):
            states[entry.attributes["when"]] = float(entry.attributes["value"]) * liberty.PW
        source = one([found for found in group.children("pin") if found.args == [pin]], f"{where}: pin {pin}")
        figures["capacitance"] = {edge: float(source.attributes[f"{word}_capacitance"]) * liberty.PF
                                  for edge, word in ((1, "rise"), (0, "fall"))}
        figures["capacitance"]["mean"] = float(source.attributes["capacitance"]) * liberty.PF
    except (KeyError, ValueError, TypeError) as error:
        raise StudyError(f"{where}: an area, leakage or capacitance attribute is missing or no number ({error})") from None
    if len(states) != 2:
        raise StudyError(f"{where}: {len(states)} leakage states, not two")
    figures["leakage"] = states

    sink = one([found for found in group.children("pin") if found.args == [output]], f"{where}: pin {output}")
    timing = one([found for found in sink.children("timing") if found.attributes.get("related_pin") == pin],
                 f"{where}: timing of {output} from {pin}")
    power = one([found for found in sink.children("internal_power") if found.attributes.get("related_pin") == pin],
                f"{where}: internal_power of {output} from {pin}")
    figures["tables"] = {edge: {"delay": grid_table(timing, f"cell_{word}", where, liberty.NS),
                                "slew": grid_table(timing, f"{word}_transition", where, liberty.NS),
                                "energy": grid_table(power, f"{word}_power", where, liberty.PJ)}
                         for edge, word in ((1, "rise"), (0, "fall"))}
    return figures


def bilinear(values, slew, load):
    """A table at (slew, load), linear in each between its grid points; StudyError outside the grid."""
    if not jobs.SLEWS[0] <= slew <= jobs.SLEWS[-1] or not jobs.LOADS[0] <= load <= jobs.LOADS[-1]:
        raise StudyError(f"slew {slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF lie outside the grid")
    across = [np.interp(load, jobs.LOADS, row) for row in values]
    return float(np.interp(slew, jobs.SLEWS, across))


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def characterise_kit(names, corners, paths, sizes, folder, workers):
    """Characterises the kit's cells with the library's code; {corner: Liberty path}."""
    work = pathlib.Path(folder) / "char"
    shutil.rmtree(work, ignore_errors=True)
    try:
        found = jobs.characterise(names, corners, paths, work, workers, KIT)
        written = {}
        for corner in corners:
            path = pathlib.Path(folder) / "lib" / f"kit_compare_{corner.name}.lib"
            liberty.write(path, corner, names, found, {name: sizes[name][0] * sizes[name][1] for name in names}, work, KIT)
            written[corner.name] = path
    except (jobs.CharacteriseError, spice.SpiceError, measure.MeasureError, liberty.LibertyError, cells.CellError) as error:
        raise StudyError(f"{' and '.join(names)}: {error}") from None
    return written


# ------------------------------------------------------------------------------
# Equal fanout
# ------------------------------------------------------------------------------

def fanout_load(figures):
    """FANOUT times the cell's own input capacitance, the mean of its rise and fall."""
    return FANOUT * figures["capacitance"]["mean"]


def driving(arcs):
    """{output edge: the output edge of a like cell that drives the arc's input edge}."""
    return {arc.edge: arc.moved for arc in arcs}


def fixed_slews(tables, arcs, load):
    """{output edge: input slew} at which each arc's input edge has the slew of the cell's own output edge in that
    direction at the load, as in a chain of like cells; the fixed point of the tables."""
    moved = driving(arcs)
    slews = {edge: SHOWN_SLEW for edge in moved}
    for _ in range(FIXED_STEPS):
        after = {edge: bilinear(tables[moved[edge]]["slew"], slews[moved[edge]], load) for edge in moved}
        if all(abs(after[edge] - slews[edge]) <= FIXED_SHARE * slews[edge] for edge in moved):
            return after
        slews = after
    raise StudyError(f"the output slews at {load * 1e15:.4g} fF reach no fixed point in {FIXED_STEPS} steps")


def fanout_jobs(corner, cell, netlist, figures, slews, work):
    """One job for each arc at the cell's FO4 load and the given input slews, with the characteriser's deck."""
    load = fanout_load(figures)
    steps = jobs.table_steps(list(figures["tables"].values()))
    return [jobs.arc_job(corner, cell, arc, netlist, work, [slews[arc.edge]], steps, loads=[load])
            for arc in cells.arcs(cell)]


def fanout_read(results, corner, cell, figures, slews):
    """Input slews, delay, slew and energy of each output edge at FO4, and the energy per transition with the
    load's."""
    load = fanout_load(figures)
    found = {"load": load, "input": dict(slews), "delay": {}, "slew": {}, "energy": {}}
    for arc in cells.arcs(cell):
        [entry] = results[corner.name, cell.name, arc.name]
        found["delay"][arc.edge], found["slew"][arc.edge], found["energy"][arc.edge] = \
            entry["delay"], entry["slew"], entry["energy"]
    found["cycle"] = found["energy"][1] + found["energy"][0]
    found["transition"] = (found["cycle"] + load * corner.vdd ** 2) / 2
    return found


def settled_slews(found, arcs, share=SLEW_SHARE):
    """The input slews of the next round, or None where each lies within share of the output slew it copies."""
    moved = driving(arcs)
    after = {edge: found["slew"][moved[edge]] for edge in moved}
    if all(abs(after[edge] - found["input"][edge]) <= share * found["input"][edge] for edge in moved):
        return None
    return after


def equal_fanout(corners, chosen, paths, figures, work, workers, extra=()):
    """{corner: {cell: FO4 figures}} from rounds of direct simulation, each round's input slews the output slews
    of the round before, starting from the tables' fixed point; the extra jobs join the first round's pool.
    Returns the figures, the extra jobs' results and the number of decks."""
    slews = {(corner.name, name): fixed_slews(figures[corner.name][name]["tables"], cells.arcs(chosen[name]),
                                              fanout_load(figures[corner.name][name]))
             for corner in corners for name in chosen}
    found, extras, decks = {}, {}, 0
    for turn in range(SLEW_ROUNDS):
        pool = [job for corner in corners for name in chosen if (corner.name, name) in slews
                for job in fanout_jobs(corner, chosen[name], paths[name], figures[corner.name][name],
                                       slews[corner.name, name], work / f"round{turn}")]
        pool += list(extra) if turn == 0 else []
        decks += len(pool)
        try:
            results = jobs.pool(pool, workers)
        except jobs.CharacteriseError as error:
            raise StudyError(str(error)) from None
        if turn == 0:
            extras = {key: results[key] for key in ((job.corner.name, job.cell.name, job.name) for job in extra)}
        for corner in corners:
            for name in chosen:
                if (corner.name, name) not in slews:
                    continue
                entry = fanout_read(results, corner, chosen[name], figures[corner.name][name], slews[corner.name, name])
                found.setdefault(corner.name, {})[name] = entry
                after = settled_slews(entry, cells.arcs(chosen[name]))
                if after is None:
                    del slews[corner.name, name]
                else:
                    slews[corner.name, name] = after
        if not slews:
            return found, extras, decks
    raise StudyError(", ".join(f"{name} at {corner}" for corner, name in slews)
                     + f": the FO{FANOUT} slews do not settle within {SLEW_SHARE:.1%} in {SLEW_ROUNDS} rounds")


# ------------------------------------------------------------------------------
# Power against frequency, load and supply
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class PowerPoint:
    name:      str
    corner:    spice.Corner
    frequency: float
    load:      float


def power_points(corners):
    """The base point at the corner of highest VDD, double f, double C, and the base point at the lowest VDD."""
    typical, slow = max(corners, key=lambda corner: corner.vdd), min(corners, key=lambda corner: corner.vdd)
    return [PowerPoint("base", typical, POWER_FREQUENCY, POWER_LOAD),
            PowerPoint("double f", typical, 2 * POWER_FREQUENCY, POWER_LOAD),
            PowerPoint("double C", typical, POWER_FREQUENCY, 2 * POWER_LOAD),
            PowerPoint("slow corner", slow, POWER_FREQUENCY, POWER_LOAD)]


def power_deck(point, cell, netlist):
    """The cell toggling at the point's frequency into its load; prints the mean power that VDD delivers over
    POWER_PERIODS whole periods after the first."""
    order = spice.ports(netlist, cell.name)
    [pin], [output] = list(cell.inputs), list(cell.outputs)
    vdd, period = point.corner.vdd, 1 / point.frequency
    ramp = POWER_SLEW / 0.6
    lines = [f"* {cell.name} toggling at {point.frequency / 1e6:g} MHz into {point.load * 1e15:g} fF at {point.corner.name}",
             spice.header(point.corner), f'.include "{pathlib.Path(netlist).resolve()}"',
             f"xdut {' '.join(map(spice.node, order))} {cell.name}",
             f"vvdd vdd 0 {vdd:.9g}", "vvss vss 0 0",
             f"v{spice.node(pin)} {spice.node(pin)} 0 pulse(0 {vdd:.9g} {ramp:.6g} {ramp:.6g} {ramp:.6g} "
             f"{period / 2 - ramp:.9g} {period:.9g})",
             f"cload {spice.node(output)} 0 {point.load:.9g}",
             f".option noinit {POWER_OPTIONS}", ".control",
             f"tran {ramp / 100:.6g} {(1 + POWER_PERIODS) * period:.9g} 0 {ramp / 20:.6g}",
             f"meas tran current avg i(vvdd) from={period:.9g} to={(1 + POWER_PERIODS) * period:.9g}",
             f"let power = -({vdd:.9g}) * current", "print power", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_read(log, point, cell_name):
    """The mean power of a power deck's log."""
    try:
        watts = measure.printed(log, "power")
    except measure.MeasureError as error:
        raise StudyError(f"{cell_name} power at the {point.name} point: {error}") from None
    if not watts > 0:
        raise StudyError(f"{cell_name} power at the {point.name} point: {watts:g} W is not positive")
    return watts


def power_job(point, cell, netlist, work):
    folder = pathlib.Path(work) / point.corner.name / cell.name / f"power_{point.name.replace(' ', '_')}"
    job = jobs.Job(point.corner, cell, f"power {point.name}", folder, netlist)

    def read(job):
        try:
            return power_read(spice.run(folder, power_deck(point, cell, netlist)), point, cell.name)
        except spice.SpiceError as error:
            raise jobs.CharacteriseError(f"{job.title}: {error}") from None
        except StudyError as error:
            raise jobs.CharacteriseError(str(error)) from None

    job.read = read
    return job


def own_energy(figures, load):
    """The cell's internal energy of a rise and a fall at POWER_SLEW and the load, which over VDD squared is its own
    switched capacitance, its short-circuit charge included."""
    tables = figures["tables"]
    return bilinear(tables[1]["energy"], POWER_SLEW, load) + bilinear(tables[0]["energy"], POWER_SLEW, load)


def hand_power(point, energy):
    """a C V^2 f with C the load and the cell's own switched capacitance, energy over V^2; returns (C, watts)."""
    capacitance = point.load + energy / point.corner.vdd ** 2
    return capacitance, ACTIVITY * capacitance * point.corner.vdd ** 2 * point.frequency


def hand_check(rows, tolerance=POWER_TOLERANCE):
    """Every simulated power within tolerance of its hand figure, else StudyError naming the points."""
    missed = [f"{row['point'].name} ({row['simulated'] * 1e6:.4g} uW simulated against {row['hand'] * 1e6:.4g} uW "
              f"by hand)" for row in rows if not abs(row["simulated"] / row["hand"] - 1) <= tolerance]
    if missed:
        raise StudyError(f"{POWER_CELL}: the mean power lies more than {percent(tolerance)} from a C V^2 f at "
                         + ", ".join(missed))


def power_rows(points, simulated, figures):
    rows = []
    for point in points:
        own = own_energy(figures[point.corner.name][POWER_CELL], point.load)
        capacitance, hand = hand_power(point, own)
        rows.append({"point": point, "own": own / point.corner.vdd ** 2, "capacitance": capacitance, "hand": hand,
                     "simulated": simulated[point.name]})
    return rows


# ------------------------------------------------------------------------------
# Netlists, for the reasons
# ------------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text.strip(), re.I)
    if not match:
        raise StudyError(f"{text!r} is no SPICE number")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def netlist_figures(path, cell):
    """Gate width on the input, wiring capacitance on the input and the output, and the area and width of the
    devices on the output."""
    [pin], [output] = [name.lower() for name in cell.inputs], [name.lower() for name in cell.outputs]
    found = {"gate": 0.0, "input wire": 0.0, "output wire": 0.0, "output diffusion": 0.0, "output width": 0.0,
             "device width": 0.0, "stage": None}
    gates = set()
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("X") and len(words) > 6:
            drain, gate, source = (word.lower() for word in words[1:4])
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            width = spice_number(params.get("w", "0"))
            found["gate"] += width * (gate == pin)
            found["output width"] += width * (output in (drain, source))
            gates |= {gate} if output in (drain, source) else set()
            found["device width"] += width
            found["output diffusion"] += (drain == output) * spice_number(params.get("ad", "0"))
            found["output diffusion"] += (source == output) * spice_number(params.get("as", "0"))
        elif words[0].upper().startswith("C") and len(words) >= 4:
            nodes, farads = {words[1].lower(), words[2].lower()}, spice_number(words[3])
            found["input wire"] += farads * (pin in nodes)
            found["output wire"] += farads * (output in nodes)

    # a cell whose output devices A does not drive has a first stage, which drives them
    if found["gate"] and gates - {pin}:
        found["stage"] = found["output width"] / found["gate"]
    return found


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(pairs, corners, folder, workers):
    """Every figure of the study: {"sizes", "figures", "fanout", "power", "netlists", "decks"}."""
    folder = pathlib.Path(folder)
    ours = [PAIRS[pair][0] for pair in pairs]
    kits = [PAIRS[pair][1] for pair in pairs]
    chosen = {name: library_cell(name) for name in ours} | {name: KIT[name] for name in kits}
    if POWER_CELL not in ours:
        raise StudyError(f"the power check runs on {POWER_CELL}, so the pair inv must be chosen")

    # inputs of our cells, which make extract, lef and lib have written
    paths = netlists(ours, EXTRACTED, "run make extract")
    sizes = {name: macro_size(LEF / f"{name}.lef", name) for name in ours}
    libraries = {corner.name: LIBRARY / f"avrel_{corner.name}.lib" for corner in corners}
    for path in libraries.values():
        if not path.is_file():
            raise StudyError(f"{' and '.join(ours)}: no Liberty, {shown(path)} does not exist; run make lib")

    # the kit's cells, extracted and characterised here
    kit_lef = pdk_root() / KIT_LEF
    sizes |= {name: macro_size(kit_lef, name) for name in kits}
    paths |= netlists(kits, extract_kit(kits, folder), "signoff extract did not write it")
    kit_libraries = characterise_kit(kits, corners, {name: paths[name] for name in kits}, sizes, folder, workers)

    figures = {}
    for corner in corners:
        mine = read_library(libraries[corner.name], ours, corner)
        theirs = read_library(kit_libraries[corner.name], kits, corner)
        figures[corner.name] = {name: cell_figures(mine, chosen[name], libraries[corner.name]) for name in ours}
        figures[corner.name] |= {name: cell_figures(theirs, chosen[name], kit_libraries[corner.name]) for name in kits}

    # equal fanout, with the power check in the first round's pool
    work = folder / "runs"
    shutil.rmtree(work, ignore_errors=True)
    points = power_points(corners)
    power = [power_job(point, chosen[POWER_CELL], paths[POWER_CELL], work) for point in points]
    fanout, results, decks = equal_fanout(corners, chosen, paths, figures, work / "fo4",
                                          workers or len(os.sched_getaffinity(0)), power)
    simulated = {point.name: results[point.corner.name, POWER_CELL, f"power {point.name}"] for point in points}
    return {"pairs": pairs, "corners": corners, "sizes": sizes, "figures": figures, "fanout": fanout,
            "power": power_rows(points, simulated, figures), "cells": chosen, "paths": paths,
            "netlists": {name: netlist_figures(paths[name], chosen[name]) for name in chosen},
            "libraries": {"ours": libraries, "kit": kit_libraries}, "decks": decks}


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

def grid_ratios(found, ours, kit):
    """{figure: 7 by 7 ratio of ours to the kit's} over the shared grid; the energy is the internal energy of a
    rise and a fall together, because a fall's alone lies near zero and changes sign."""
    mine, theirs = found[ours]["tables"], found[kit]["tables"]
    ratios = {}
    for edge, word in ((1, "rise"), (0, "fall")):
        ratios[f"delay {word}"] = mine[edge]["delay"] / theirs[edge]["delay"]
        ratios[f"slew {word}"] = mine[edge]["slew"] / theirs[edge]["slew"]
    cycle = {name: tables[1]["energy"] + tables[0]["energy"] for name, tables in ((ours, mine), (kit, theirs))}
    for name, values in cycle.items():
        if not (values > 0).all():
            raise StudyError(f"{name}: the internal energy of a rise and a fall is not positive at every grid point")
    ratios["energy per cycle"] = cycle[ours] / cycle[kit]
    return ratios


# ------------------------------------------------------------------------------
# Document parts
# ------------------------------------------------------------------------------

def figure(value, scale=1.0):
    """A figure in four significant digits, which keeps the rounding well inside the comparison's 1 %."""
    value = value / scale
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines += [("   * - " if k == 0 else "     - ") + str(cell) for k, cell in enumerate(row)]
    return lines


# a space that a line must not break: in a grouped number and before a unit
KEEP = re.compile(r"(?<=\d) (?=\d{3}\b|(?:ns|ps|um|um2|fF|pF|fJ|pW|uW|MHz|mV|V|C|%|s)\b)")


def wrapped(line):
    """A paragraph wrapped at 78 columns; markup and table lines stay as they are."""
    if len(line) <= 78 or line.startswith((" ", "..", "=", "*", "-")):
        return [line]
    kept = KEEP.sub("\0", line).replace("\\ :", "\\\0:")
    return textwrap.fill(kept, 78, break_long_words=False, break_on_hyphens=False).replace("\0", " ").split("\n")


def plain_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def state_text(when, pin="A"):
    """The input level of a leakage state's when."""
    terms = when.split("&")
    if pin in terms:
        return f"{pin} = 1"
    if f"!{pin}" in terms:
        return f"{pin} = 0"
    raise StudyError(f"the leakage state {when!r} gives no level of {pin}")


WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}


def prose(value, scale=1.0):
    """A figure in the text, in three significant digits."""
    return f"{value / scale:.3g}"


def times(ratio):
    return f"{ratio:.2f} times"


def percent(share):
    return f"{share * 100:.3g} %"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

class Numbered:
    """Table numbers in the order of the document."""

    def __init__(self):
        self.count = 0

    def next(self):
        self.count += 1
        return self.count


def document(found, run):
    """The whole study as reStructuredText lines."""
    corners, pairs = found["corners"], found["pairs"]
    figures, fanout, sizes = found["figures"], found["fanout"], found["sizes"]
    pair_cells = [PAIRS[pair] for pair in pairs]
    names = [name for pair in pair_cells for name in pair]
    number = Numbered()

    out = ["..", "   " + "=" * 78, f"   {REPORT}  Avrel inverter and buffer against the kit's cells", "   " + "=" * 78,
           f"   Generated by {GENERATOR}; edit the generator, not this file.", ""]
    title = "Avrel logic cells against the kit's standard cells"
    out += ["=" * len(title), title, "=" * len(title), ""]
    ours_text = plain_list(pair[0] for pair in pair_cells)
    kit_text = plain_list(pair[1] for pair in pair_cells)
    verb = "is" if len(pair_cells) == 1 else "are"
    out += [f"{ours_text} {verb} set beside {kit_text} of the kit's standard-cell library, each Avrel cell beside the "
            f"kit's cell of the same function and nominal drive. All {WORDS[len(names)]} cells are extracted from their GDS by "
            "``signoff extract`` with the same rules and characterised by the same code, avrel/characterise, with "
            "the same decks, transient options, thresholds and measures. Every figure of this document comes from "
            f"the run of section 8 (``{run['command']}`` at commit {run['commit']}).", ""]

    # 1. design
    out += ["1. Design of the comparison", "===========================", ""]
    out += [f"Avrel cells are drawn on a {sizes[pair_cells[0][0]][1]:g} um template with closed guard rings, and "
            f"the kit's on its {sizes[pair_cells[0][1]][1]:g} um rows, so the cells differ in their wiring as well "
            "as in their devices. The comparison therefore uses the extracted netlists of both, with their wiring "
            "capacitance, and never the schematics.", ""]
    out += [f"The Avrel figures are read from the Liberty files that ``make lib`` wrote to build/lib in the same "
            "make run, because those are the figures that the library ships and they come from the same code and "
            "the same netlists. Running them again would repeat identical simulations. The kit's cells are "
            "extracted into build/kit_compare/extracted and characterised into "
            "build/kit_compare/lib by the same function, jobs.characterise, from a table of their own, so they "
            "never enter the library's cell list. Table 1 gives the corners.", ""]
    rows = [[corner.name, corner.process, figure(corner.vdd), figure(corner.temp)] for corner in corners]
    out += list_table(f"Table {number.next()}. Corners", ["Corner", "Process", "VDD (V)", "Temperature (C)"], rows)
    out += [""]
    out += [f"Two comparisons are made, because a fixed load rewards the larger cell. At equal fanout each cell "
            f"drives {WORDS[FANOUT]} times its own input capacitance (FO{FANOUT}), a load in proportion to its own "
            "input as in a chain of like cells. The load is a capacitor of that value, as in the Liberty tables, "
            "and not copies of the cell. The input capacitance is the characteriser's pin capacitance, the mean "
            "of its rise and fall figures. The input edge of each arc has the slew of the cell's own output edge in the "
            f"same direction at FO{FANOUT}, as in such a chain. The first input slews are the fixed point of "
            "the cell's slew tables. Every FO4 figure is then simulated directly at the FO4 load with the "
            "characteriser's deck and measures, not interpolated, and each round takes the output slews of the "
            f"round before as its input slews until every input slew lies within {percent(SLEW_SHARE)} of the "
            f"output slew that it copies (at most {SLEW_ROUNDS} rounds). On the shared Liberty grid "
            f"({len(jobs.SLEWS)} slews by {len(jobs.LOADS)} loads) the ratio of each Avrel figure to the kit's is "
            "taken at every point.", ""]
    out += ["Delay is taken at 50 % of the swing and slew from 20 % to 80 %. The internal energy is what the "
            "supply gives over an edge, less the load's C V\\ :sup:`2` on a rising output. The falling edge's "
            "internal energy lies near zero and changes sign over the grid, so the energy is compared as that of "
            "a rise and a fall together (per cycle). The energy per transition at FO4 adds the load's "
            "C V\\ :sup:`2` to the cycle and halves the sum. Every ratio is the Avrel figure over the kit's, so "
            "a ratio above 1 is a larger delay, capacitance, energy, leakage or area for Avrel.", ""]

    # 2. input capacitance and FO4
    heading = f"2. Input capacitance and fanout of {WORDS[FANOUT]}"
    out += [heading, "=" * len(heading), ""]
    fanout_number = number.count + 1
    out += [f"Table {fanout_number} gives the input capacitance of each cell, its FO{FANOUT} load and the "
            "input slews of its two arcs in the last round.", ""]
    rows = []
    for corner in corners:
        for name in names:
            entry, point = figures[corner.name][name], fanout[corner.name][name]
            rows.append([name, corner.name, figure(entry["capacitance"][1], 1e-15), figure(entry["capacitance"][0], 1e-15),
                         figure(entry["capacitance"]["mean"], 1e-15), figure(point["load"], 1e-15),
                         figure(point["input"][1], 1e-12), figure(point["input"][0], 1e-12)])
    out += list_table(f"Table {number.next()}. Input capacitance and FO{FANOUT} point",
                      ["Cell", "Corner", "Rise capacitance (fF)", "Fall capacitance (fF)", "Capacitance (fF)",
                       f"FO{FANOUT} load (fF)", "Input slew, output rise (ps)", "Input slew, output fall (ps)"],
                      rows, [14, 20, 10, 10, 10, 10, 12, 12])
    out += [""]
    out += [f"Table {number.count + 1} gives the figures simulated at that point. The rise slew of a buffer "
            "is the input slew of its own rise, and the rise slew of an inverter the input slew of its own fall.",
            ""]
    rows = []
    for corner in corners:
        for name in names:
            point = fanout[corner.name][name]
            rows.append([name, corner.name, figure(point["delay"][1], 1e-12), figure(point["delay"][0], 1e-12),
                         figure(point["slew"][1], 1e-12), figure(point["slew"][0], 1e-12),
                         figure(point["cycle"], 1e-15), figure(point["transition"], 1e-15)])
    out += list_table(f"Table {number.next()}. FO{FANOUT} delay, slew and energy",
                      ["Cell", "Corner", "Delay, rise (ps)", "Delay, fall (ps)", "Slew, rise (ps)", "Slew, fall (ps)",
                       "Internal energy per cycle (fJ)", "Energy per transition (fJ)"],
                      rows, [14, 20, 10, 10, 10, 10, 12, 12])
    out += [""]
    out += [f"Table {number.count + 1} gives the ratios of the Avrel cells to the kit's at FO{FANOUT}. The mean "
            "delay is that of the rise and the fall.", ""]
    rows = []
    for corner in corners:
        for ours, kit in pair_cells:
            mine, theirs = fanout[corner.name][ours], fanout[corner.name][kit]
            mean = (mine["delay"][1] + mine["delay"][0]) / (theirs["delay"][1] + theirs["delay"][0])
            rows.append([f"{ours} / {kit}", corner.name,
                         figure(figures[corner.name][ours]["capacitance"]["mean"] / figures[corner.name][kit]["capacitance"]["mean"]),
                         figure(mine["delay"][1] / theirs["delay"][1]), figure(mine["delay"][0] / theirs["delay"][0]),
                         figure(mean), figure(mine["transition"] / theirs["transition"])])
    out += list_table(f"Table {number.next()}. Avrel over the kit at FO{FANOUT}",
                      ["Cells", "Corner", "Input capacitance", "Delay, rise", "Delay, fall", "Mean delay",
                       "Energy per transition"], rows, [26, 20, 10, 10, 10, 10, 10])
    out += [""]

    # 3. grid
    out += ["3. Shared Liberty grid", "======================", ""]
    out += [f"Table {number.count + 1} gives the least, median and greatest ratio of each figure over the "
            f"{len(jobs.SLEWS) * len(jobs.LOADS)} points of the grid. At a fixed load the larger cell gains, so "
            f"these ratios favour the cell of greater drive and input capacitance more than those at FO{FANOUT}.",
            ""]
    rows = []
    ratios = {(corner.name, pair): grid_ratios(figures[corner.name], *PAIRS[pair]) for corner in corners for pair in pairs}
    for corner in corners:
        for pair in pairs:
            ours, kit = PAIRS[pair]
            for kind, values in ratios[corner.name, pair].items():
                rows.append([f"{ours} / {kit}", corner.name, kind, figure(values.min()), figure(np.median(values)),
                             figure(values.max())])
    out += list_table(f"Table {number.next()}. Avrel over the kit on the grid",
                      ["Cells", "Corner", "Figure", "Least", "Median", "Greatest"], rows, [26, 20, 16, 10, 10, 10])
    out += [""]
    shown_at = jobs.SLEWS.index(SHOWN_SLEW)
    out += [f"Table {number.count + 1} gives the delay ratio at the input slew {figure(SHOWN_SLEW, 1e-12)} ps "
            f"against the load, and Figure 1 plots the delays themselves at that slew.", ""]
    rows = []
    for corner in corners:
        for pair in pairs:
            ours, kit = PAIRS[pair]
            for word in ("rise", "fall"):
                rows.append([f"{ours} / {kit}", corner.name, word,
                             *(figure(value) for value in ratios[corner.name, pair][f"delay {word}"][shown_at])])
    out += list_table(f"Table {number.next()}. Delay of Avrel over the kit at slew {figure(SHOWN_SLEW, 1e-12)} ps",
                      ["Cells", "Corner", "Edge", *(f"{figure(load, 1e-15)} fF" for load in jobs.LOADS)], rows)
    out += ["", f".. figure:: {PLOT}", "",
            f"   Figure 1. Delay against load at the input slew {figure(SHOWN_SLEW, 1e-12)} ps, rise solid and fall "
            f"dashed, with each cell's FO{FANOUT} load marked; from ``{run['command']}`` at commit {run['commit']}", ""]

    # 4. leakage
    out += ["4. Leakage", "==========", ""]
    out += [f"Table {number.count + 1} gives the leakage of each input state, the power that VDD delivers at the "
            "operating point, and the ratio of the Avrel cell to the kit's in the same state.", ""]
    rows = []
    for corner in corners:
        for ours, kit in pair_cells:
            mine, theirs = figures[corner.name][ours]["leakage"], figures[corner.name][kit]["leakage"]
            theirs_by_state = {state_text(when): watts for when, watts in theirs.items()}
            for when, watts in sorted(mine.items(), key=lambda item: state_text(item[0])):
                state = state_text(when)
                if state not in theirs_by_state:
                    raise StudyError(f"{kit}: no leakage state {state}")
                rows.append([f"{ours} / {kit}", corner.name, state, figure(watts, 1e-12),
                             figure(theirs_by_state[state], 1e-12), figure(watts / theirs_by_state[state])])
    out += list_table(f"Table {number.next()}. Leakage per state",
                      ["Cells", "Corner", "State", "Avrel (pW)", "Kit (pW)", "Ratio"], rows, [26, 20, 8, 10, 10, 10])
    out += [""]

    # 5. area
    out += ["5. Area", "=======", ""]
    out += [f"Table {number.count + 1} gives the SIZE of each cell in its LEF, Avrel's from build/lef and the "
            "kit's from the kit's sg13g2_stdcell LEF. The height is the row height of each library.", ""]
    rows = []
    for ours, kit in pair_cells:
        for name in (ours, kit):
            width, height = sizes[name]
            rows.append([name, figure(width), figure(height), figure(width * height),
                         figure(width * height / (sizes[kit][0] * sizes[kit][1]))])
    out += list_table(f"Table {number.next()}. Area", ["Cell", "Width (um)", "Height (um)", "Area (um2)",
                                                        "Over the kit's cell"], rows)
    out += [""]

    # 6. power
    out += power_section(found, number)

    # 7. losses
    out += losses(found, ratios)

    # 8. run
    out += ["8. Run", "======", ""]
    out += [f"Every figure of this document comes from ``{run['command']}``, run from the repository root at commit "
            f"{run['commit']} ({run['tree']}) on {run['date']}. ``make kit-compare`` runs it after ``make extract`` "
            f"and ``make lib``, and ``make views`` runs it with --write-only and copies the document and its plot "
            f"into doc/. The run extracted and characterised the kit's cells and ran {found['decks']} further "
            f"ngspice decks for the FO{FANOUT} points and the power check, each with one thread, {run['workers']} "
            f"at once. It took {run['seconds']:.0f} s in all. The decks and logs lie under build/kit_compare.", ""]
    out += [f"In every run of ``make kit-compare``, CI's among them, the study compares each figure of its tables "
            f"with those of the committed doc/kit_compare.rst and fails, naming the figure, where one differs by "
            f"more than {percent(TOLERANCE)}, the rebuilt check's tolerance for Liberty figures. It fails as well where "
            f"a power of section 6 lies more than {percent(POWER_TOLERANCE)} from its hand figure.", ""]
    return [piece for line in out for piece in wrapped(line)]


def power_section(found, number):
    rows_in = found["power"]
    base = rows_in[0]
    leakage_share = max(np.mean(list(found["figures"][row["point"].corner.name][POWER_CELL]["leakage"].values()))
                        / row["simulated"] for row in rows_in)
    out = ["6. Power against frequency, load and supply", "===========================================", ""]
    out += [f"{POWER_CELL} toggles its input at a frequency f into a load C\\ :sub:`L`, with edges of "
            f"{figure(POWER_SLEW, 1e-12)} ps from 20 % to 80 %, on its extracted netlist with the characteriser's "
            f"models. The deck reads the mean power that VDD delivers over {POWER_PERIODS} whole periods after the "
            "first. The hand figure is the first-order P = a C V\\ :sup:`2` f with a = "
            f"{ACTIVITY:g}, because the output rises once in each period. C holds the load and the cell's own "
            "switched capacitance C\\ :sub:`own`, which is the internal energy of a rise and a fall from the "
            f"cell's Liberty table at the same slew and load, over V\\ :sup:`2`. C\\ :sub:`own` thus holds the "
            "cell's output diffusion and wiring and its short-circuit charge. Leakage is left out, because it "
            f"is at most {percent(leakage_share)} of the power at any point.", ""]
    watts = base["hand"]
    out += [f"At the base point (f = {figure(base['point'].frequency / 1e6)} MHz, C\\ :sub:`L` = "
            f"{figure(base['point'].load, 1e-15)} fF, {base['point'].corner.name}) C\\ :sub:`own` is "
            f"{figure(base['own'], 1e-15)} fF, so P = {ACTIVITY:g} x {figure(base['capacitance'], 1e-15)} fF x "
            f"({figure(base['point'].corner.vdd)} V)\\ :sup:`2` x {figure(base['point'].frequency / 1e6)} MHz = "
            f"{figure(watts, 1e-6)} uW. The other points double f, double C\\ :sub:`L`, or move to the slow "
            f"corner's VDD. Table {number.count + 1} gives each point beside its hand figure. Every simulated "
            f"power must lie within {percent(POWER_TOLERANCE)} of its hand figure, so a factor of 2, V in place of "
            "V\\ :sup:`2`, or the two loads swapped all fail.", ""]
    rows = []
    for row in rows_in:
        point = row["point"]
        rows.append([point.name, point.corner.name, figure(point.frequency / 1e6), figure(point.load, 1e-15),
                     figure(point.corner.vdd), figure(row["own"], 1e-15), figure(row["hand"], 1e-6),
                     figure(row["simulated"], 1e-6), figure(row["simulated"] / row["hand"]),
                     figure(row["simulated"] / base["simulated"]), figure(row["hand"] / base["hand"])])
    out += list_table(f"Table {number.next()}. Mean power of {POWER_CELL} against a C V^2 f",
                      ["Point", "Corner", "f (MHz)", "C_L (fF)", "VDD (V)", "C_own (fF)", "Hand (uW)",
                       "Simulated (uW)", "Simulated over hand", "Simulated over base", "Hand over base"], rows)
    out += [""]
    worst = max(rows_in, key=lambda row: abs(row["simulated"] / row["hand"] - 1))
    out += [f"The simulated powers lie within {abs(worst['simulated'] / worst['hand'] - 1) * 100:.2f} % of the hand "
            "figures.", ""]
    return out


def mean_delay(entry):
    return (entry["delay"][1] + entry["delay"][0]) / 2


def losses(found, ratios):
    """Section 7, where Avrel loses, from the figures."""
    corners, pairs = found["corners"], found["pairs"]
    figures, fanout, sizes, nets = found["figures"], found["fanout"], found["sizes"], found["netlists"]
    typical = corners[0].name
    out = ["7. Where Avrel loses", "====================", ""]

    # area
    first = PAIRS[pairs[0]]
    height, kit_height = sizes[first[0]][1], sizes[first[1]][1]
    sentences = []
    for pair in pairs:
        ours, kit = PAIRS[pair]
        width = sizes[ours][0] / sizes[kit][0]
        sentences.append(f"{ours} is {times(width)} as wide as {kit}, so its area is "
                         f"{times(width * sizes[ours][1] / sizes[kit][1])} the kit cell's.")
    out += [f"Area is the largest loss. The template is {figure(height)} um tall against the kit's "
            f"{figure(kit_height)} um rows ({times(height / kit_height)}), because it holds a VSS ring around the "
            "NMOS, a VDD ring around the PMOS, and an N region tall enough for the 3.3 V NWell island of the "
            "up-converters, which every cell of the row carries. " + " ".join(sentences), ""]

    # input capacitance
    sentences = []
    for pair in pairs:
        ours, kit = PAIRS[pair]
        mine, theirs = nets[ours], nets[kit]
        ratio = figures[typical][ours]["capacitance"]["mean"] / figures[typical][kit]["capacitance"]["mean"]
        sentences.append(f"At {typical} {ours} has {times(ratio)} the input capacitance of {kit}. Its gate width "
                         f"on A is {prose(mine['gate'], 1e-6)} um against {prose(theirs['gate'], 1e-6)} um, and "
                         f"the extracted wiring capacitance on A is {prose(mine['input wire'], 1e-15)} fF against "
                         f"{prose(theirs['input wire'], 1e-15)} fF.")
    out += [" ".join(sentences) + " A runs across both rings in Metal1 over the taller row, so larger drawn "
            "devices and longer wires both add input capacitance, and every driver of an Avrel cell sees more "
            "load.", ""]

    # delay
    out += [f"At equal fanout the delay of a cell follows its load per micrometre of output device, and that of a "
            "buffer also the load of its first stage on the internal node.", ""]
    for pair in pairs:
        ours, kit = PAIRS[pair]
        mine, theirs = nets[ours], nets[kit]
        load = figures[typical][ours]["capacitance"]["mean"] / figures[typical][kit]["capacitance"]["mean"]
        drive = mine["output width"] / theirs["output width"]
        slower = {corner.name: mean_delay(fanout[corner.name][ours]) / mean_delay(fanout[corner.name][kit])
                  for corner in corners}
        delays = plain_list(f"{ratio:.2f} at {name}" for name, ratio in slower.items())
        medians = plain_list(f"{np.median([ratios[name, pair]['delay rise'], ratios[name, pair]['delay fall']]):.2f} "
                             f"at {name}" for name in slower)
        text = (f"The output devices of {ours} are {times(drive)} as wide as those of {kit}, and its FO{FANOUT} "
                f"load is {times(load)} as large, so each micrometre of output device drives {times(load / drive)} "
                "the kit's load.")
        if mine["stage"] and theirs["stage"]:
            lighter = "less" if mine["stage"] < theirs["stage"] else "more"
            text += (f" Its first stage carries {prose(mine['stage'])} um of output device per micrometre of its "
                     f"own, against {prose(theirs['stage'])} um in {kit}, so its internal node is {lighter} heavily "
                     "loaded.")
        if all(ratio > 1 + LEVEL for ratio in slower.values()):
            verdict = f"{ours} therefore loses at equal fanout"
        elif all(ratio < 1 - LEVEL for ratio in slower.values()):
            verdict = f"{ours} therefore wins at equal fanout"
        elif all(abs(ratio - 1) <= LEVEL for ratio in slower.values()):
            verdict = f"{ours} is therefore level with {kit} at equal fanout, within {percent(LEVEL)}"
        else:
            verdict = f"{ours} therefore loses at equal fanout at some corners and not at others"
        text += (f" Its mean FO{FANOUT} delay over that of {kit} is {delays}, and {verdict}. On the grid, where "
                 f"both drive the same loads, the median delay ratio is {medians}.")
        out += [text, ""]

    # energy
    sentences = []
    for pair in pairs:
        ours, kit = PAIRS[pair]
        mine, theirs = nets[ours], nets[kit]
        cycle = fanout[typical][ours]["cycle"] / fanout[typical][kit]["cycle"]
        transition = fanout[typical][ours]["transition"] / fanout[typical][kit]["transition"]
        sentences.append(f"At FO{FANOUT} and {typical} {ours} spends {times(cycle)} the internal energy per "
                         f"cycle of {kit} and {times(transition)} its energy per transition. Its output diffusion "
                         f"is {prose(mine['output diffusion'], 1e-12)} um2 against "
                         f"{prose(theirs['output diffusion'], 1e-12)} um2 and the wiring on its output "
                         f"{prose(mine['output wire'], 1e-15)} fF against {prose(theirs['output wire'], 1e-15)} fF.")
    out += [" ".join(sentences) + f" The energy per transition also carries the larger FO{FANOUT} load that the "
            "larger input capacitance sets.", ""]

    # leakage
    sentences = []
    for pair in pairs:
        ours, kit = PAIRS[pair]
        leaks = plain_list(f"{times(np.mean(list(figures[corner.name][ours]['leakage'].values())) / np.mean(list(figures[corner.name][kit]['leakage'].values())))} "
                           f"as much at {corner.name}" for corner in corners)
        sentences.append(f"Averaged over the two states, {ours} leaks {leaks} as {kit}, and its devices are "
                         f"{times(nets[ours]['device width'] / nets[kit]['device width'])} as wide in all.")
    out += [" ".join(sentences) + " The leakage follows the device widths, which Avrel sizes for equal rise and "
            f"fall delay at FO{FANOUT}.", ""]
    return out


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(found, run, path):
    """Delay against load at SHOWN_SLEW for every cell, one panel a corner."""
    corners, figures, fanout = found["corners"], found["figures"], found["fanout"]
    names = [name for pair in found["pairs"] for name in PAIRS[pair]]
    at = jobs.SLEWS.index(SHOWN_SLEW)
    loads = np.array(jobs.LOADS) * 1e15
    canvas, axes = plt.subplots(1, len(corners), figsize=(7.2, 3.4), dpi=100, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for k, name in enumerate(names):
            tables = figures[corner.name][name]["tables"]
            for edge, style in ((1, "-"), (0, "--")):
                axis.plot(loads, tables[edge]["delay"][at] * 1e12, style, color=f"C{k}", linewidth=1.0,
                          marker="o", markersize=2.5, label=name if edge else None)
            axis.axvline(fanout[corner.name][name]["load"] * 1e15, color=f"C{k}", linewidth=0.6, linestyle=":")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(f"{corner.name}, input slew {figure(SHOWN_SLEW, 1e-12)} ps", fontsize=8)
        axis.set_xlabel("load (fF)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("delay (ps)", fontsize=8)
    handles, labels = axes[0][0].get_legend_handles_labels()
    handles += [plt.Line2D([], [], color="black", linewidth=1.0), plt.Line2D([], [], color="black", linewidth=1.0,
                                                                         linestyle="--"),
                plt.Line2D([], [], color="black", linewidth=0.6, linestyle=":")]
    labels += ["rise", "fall", f"FO{FANOUT} load"]
    axes[0][0].legend(handles, labels, fontsize=6, loc="upper left")
    canvas.text(0.99, 0.01, f"generated by {GENERATOR}, {run['command']} at {run['commit']}", fontsize=5,
                ha="right", va="bottom", color="grey")
    canvas.tight_layout()
    canvas.savefig(path, metadata={"Software": GENERATOR, "Description": f"Generated by {GENERATOR}"})
    plt.close(canvas)


# ------------------------------------------------------------------------------
# Comparison with the committed document
# ------------------------------------------------------------------------------

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def tables_of(text, where):
    """{(table, row, column): text} of every list-table; a row is named by its cells that are no number."""
    found, lines, at = {}, text.splitlines(), 0
    while at < len(lines):
        match = re.match(r"\.\. list-table:: (?:Table \d+\. )?(.*)$", lines[at])
        at += 1
        if not match:
            continue
        title, rows = match[1].strip(), []
        while at < len(lines) and (not lines[at].strip() or lines[at].startswith("   :")):
            at += 1
        while at < len(lines) and lines[at].startswith(("   * - ", "     - ")):
            if lines[at].startswith("   * - "):
                rows.append([])
            rows[-1].append(lines[at][7:].strip())
            at += 1
        if not rows:
            raise StudyError(f"{where}: the table {title} has no rows")
        header = rows[0]
        for row in rows[1:]:
            if len(row) != len(header):
                raise StudyError(f"{where}: a row of the table {title} has {len(row)} cells, not {len(header)}")
            name = ", ".join(cell for cell in row if not NUMBER.fullmatch(cell))
            for column, cell in zip(header, row):
                if NUMBER.fullmatch(cell):
                    key = (title, name, column)
                    if key in found:
                        raise StudyError(f"{where}: two figures are named {'; '.join(key)}")
                    found[key] = cell
    if not found:
        raise StudyError(f"{where}: holds no table figure")
    return found


def differences(fresh, committed, tolerance=TOLERANCE):
    """Messages naming every figure that differs by more than tolerance, or is in one document only."""
    new, old = tables_of(fresh, "the fresh document"), tables_of(committed, shown(DOCUMENT))
    messages = []
    for key in sorted(new.keys() | old.keys()):
        name = f"{key[0]}, {key[1]}, {key[2]}"
        if key not in old:
            messages.append(f"{name}: {new[key]} is not in the committed document")
        elif key not in new:
            messages.append(f"{name}: {old[key]} of the committed document is no longer made")
        else:
            value, kept = float(new[key]), float(old[key])
            if abs(value - kept) > tolerance * abs(kept):
                share = (value - kept) / abs(kept) * 100 if kept else float("inf")
                messages.append(f"{name}: {new[key]} against {old[key]} committed ({share:+.2f} %)")
    return messages


def compare_with(fresh, path=DOCUMENT, tolerance=TOLERANCE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{shown(path)} does not exist; run make views and commit it")
    messages = differences(fresh, path.read_text(), tolerance)
    if messages:
        raise StudyError(f"{len(messages)} figures differ from {shown(path)} by more than {percent(tolerance)} or are "
                         "in one document only; run make views and commit it:\n  " + "\n  ".join(messages))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def commit():
    """(short commit, state of the tree)."""
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git could not name the commit of the run: {error}") from None
    return head, "tracked files changed since the commit" if changed else "a clean tree"


def command(argv):
    python = os.path.relpath(sys.executable, ROOT) if sys.executable.startswith(str(ROOT)) else "python3"
    return shlex.join([python, GENERATOR, *argv])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Avrel inverter and buffer beside the kit's cells")
    parser.add_argument("--pairs", nargs="+", default=list(PAIRS), choices=list(PAIRS))
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once, by default one a core")
    parser.add_argument("--folder", type=pathlib.Path, default=BUILD)
    parser.add_argument("--write-only", action="store_true",
                        help="write the study without comparing it with the committed document (make views)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        corners = spice.corners()
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None

    # the commit is read before the runs, which the tree may move past
    made_by, tree = commit()
    started = time.monotonic()
    found = study(args.pairs, corners, args.folder, args.workers)
    run = {"command": command(argv), "commit": made_by, "tree": tree, "date": datetime.date.today().isoformat(),
           "workers": args.workers or len(os.sched_getaffinity(0))}

    args.folder.mkdir(parents=True, exist_ok=True)
    plot(found, run, args.folder / PLOT)
    run["seconds"] = time.monotonic() - started
    text = "\n".join(document(found, run)).rstrip() + "\n"
    (args.folder / REPORT).write_text(text)
    print(f"wrote {shown(args.folder / REPORT)} and {shown(args.folder / PLOT)} after {run['seconds']:.0f} s")

    hand_check(found["power"])
    if not args.write_only:
        compare_with(text)
        print(f"every figure lies within {percent(TOLERANCE)} of {shown(DOCUMENT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        sys.exit(1)
