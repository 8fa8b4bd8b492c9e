# ==============================================================================
# lsup_compare.py  PSLC against DCVS sweep on extracted netlists
# ==============================================================================

import argparse
import dataclasses
import datetime
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lsup_study as study  # noqa: E402
from avrel import ngspice  # noqa: E402

BENCH     = ROOT / "benches" / "lsup_compare.sp"
EXTRACTED = ROOT / "build" / "extracted"
BUILD     = ROOT / "build" / "lsup_compare"
REPORT    = ROOT / "doc" / "lsup_compare.rst"
GENERATOR = "benches/lsup_compare.py"

StudyError = study.StudyError

# ------------------------------------------------------------------------------
# Converters and sweep
# ------------------------------------------------------------------------------

CONVERTERS = {"avr_lsup_x1": "PSLC", "avr_lsup_dcvs_x1": "DCVS"}

# VDD from VDD_LOW to VDD_TOP, the 1.2 V devices' rated maximum: the kit's
# SG13G2 Process Specification, sections 2.1 and 2.2, allows VGS up to
# 1.65 V at 125 C for the thin-oxide NMOS and PMOS
VDD_LOW  = 0.60
VDD_STEP = 0.02
VDD_TOP  = 1.65

PROCESSES = ("tt", "ss", "sf")
TEMPS     = (-40, 25, 125)
VDDH      = (3.0, 3.3, 3.6)

LOAD    = 0.1e-12
PAPER   = (1.08, 3.6)
TYPICAL = ("tt", 25)

# X within this share of each rail, and the settled VDDH current limit in nA
SHARE      = study.SHARE
SETTLED_NA = 10.0

# deck nodes of the cell's ports; VDDHD feeds the detector's top diode
NODES         = {"A": "a", "X": "x", "VDD": "vdd", "VDDH": "vddh", "VSS": "vss", "VDDHD": "vddhd"}
DIODE         = "sg13_hv_nmos"
DETECTOR_PORT = "VDDHD"

EDGE_KEYS = ("vdd", "x_rise", "x_fall", "x_again", "tphl_ns", "tplh_ns", "fall_ns", "rise_ns",
             "e_fall_h_pj", "e_fall_d_pj", "e_rise_h_pj", "e_rise_d_pj", "edge_points")
HOLD_KEYS = ("vdd", "x_a0", "x_a1", "na_a0", "na_a1", "det_na_a0", "det_na_a1", "hold_points")

# measures that print -1 ns where X does not cross
MAY_FAIL = {"tphl", "tplh", "t_fall", "t_rise"}


# ------------------------------------------------------------------------------
# Sweep values and conditions
# ------------------------------------------------------------------------------

def vdd_sweep(low=VDD_LOW, top=VDD_TOP, step=VDD_STEP):
    """VDD from low to top in steps of step, with top itself where it falls between steps."""
    if not low <= top or step <= 0:
        raise StudyError(f"no sweep from {low} V to {top} V in steps of {step} V")
    count = math.floor((top - low) / step + 1e-6)
    values = [round(low + k * step, 6) for k in range(count + 1)]
    if top - values[-1] > 1e-6:
        values.append(round(top, 6))
    return values


@dataclasses.dataclass(frozen=True)
class Condition:
    cell:    str
    process: str
    temp:    float
    vddh:    float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_vddh{self.vddh:.1f}"

    def __str__(self):
        return f"{self.cell} at {self.process}, VDDH {self.vddh:.1f} V, {self.temp:g} C"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist_path(cell, folder=EXTRACTED, given=None):
    """The netlist of a cell, build/extracted/CELL.spice unless another is given; StudyError when it is missing."""
    path = pathlib.Path(given) if given else pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        hint = "" if given else " (make extract runs signoff extract, which writes it once the cell's layout exists)"
        raise StudyError(f"no netlist of {cell}: {path} does not exist{hint}")
    return path


def joined(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def netlist(text, cell):
    """(text, ports): the cell with its MOS devices as calls of the kit's models and the detector on its own port.

    The top diode of the detector, the one sg13_hv_nmos with its gate and a
    diffusion on VDDH, takes both from the added port VDDHD. Magic writes a
    device's drain and source in either order, so either may be the one on
    VDDH. Every other device and capacitance stays on VDDH.
    """
    lines = joined(text)
    headers = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)]
    if len(headers) != 1:
        raise StudyError(f"the netlist holds {len(headers)} subcircuits {cell}, not one")
    ports = lines[headers[0]].split()[2:]
    if sorted(port.upper() for port in ports) != sorted(["A", "X", "VDD", "VDDH", "VSS"]):
        raise StudyError(f"{cell} has the ports {' '.join(ports)}, not A X VDD VDDH VSS")

    diodes = []
    for k, line in enumerate(lines):
        words = line.split()
        if not words or not re.match(r"[mx]", words[0], re.I):
            continue
        if words[0][0] in "mM":
            words[0] = "X" + words[0]
            lines[k] = " ".join(words)
        if any(word.upper() == DETECTOR_PORT for word in words[1:5]):
            raise StudyError(f"{cell} already has a net {DETECTOR_PORT}")
        if len(words) > 5 and words[5].lower() == DIODE and words[2].upper() == "VDDH":
            on_vddh = [t for t in (1, 3) if words[t].upper() == "VDDH"]
            if len(on_vddh) == 1:
                diodes.append((k, words, on_vddh[0]))
    if len(diodes) != 1:
        names = " ".join(words[0] for _, words, _ in diodes) or "none"
        raise StudyError(f"{cell} has {len(diodes)} {DIODE} with gate and drain on VDDH ({names}), not one")

    k, words, terminal = diodes[0]
    words[2] = words[terminal] = DETECTOR_PORT
    lines[k] = " ".join(words)
    lines[headers[0]] += f" {DETECTOR_PORT}"
    return "\n".join(lines) + "\n", ports + [DETECTOR_PORT]


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def deck(condition, ports, vdds, params=None, bench=BENCH):
    """One run deck: title, models, the condition, the cell with its load, the VDD values and the bench."""
    try:
        nodes = [NODES[port.upper()] for port in ports]
    except KeyError as error:
        raise StudyError(f"{condition.cell} has a port {error.args[0]} that the deck does not drive") from None
    lines = [f"* lsup_compare {condition}", *study.models(condition.process), ".option seed=1",
             f".temp {condition.temp:g}", f".param vdd={vdds[0]:g}", f".param vddh={condition.vddh:g}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [".include cell.spice", f"Xdut {' '.join(nodes)} {condition.cell}", f"Cload x 0 {LOAD:g}"]
    lines += [".control", "set vdds = ( " + " ".join(f"{v:g}" for v in vdds) + " )", ".endc"]
    return "\n".join(lines + [study.body(bench), ".end"]) + "\n"


def figures(text, vdds):
    """{vdd: values} of one sweep's log, with an edge line and a hold line for exactly the VDD values run."""
    runs = {"edge": {}, "hold": {}}
    for line in study.points(text, EDGE_KEYS + HOLD_KEYS, MAY_FAIL):
        kind = "edge" if set(line) == set(EDGE_KEYS) else "hold" if set(line) == set(HOLD_KEYS) else None
        if kind is None:
            raise StudyError(f"a point line gives {' '.join(sorted(line))}, which is neither an edge nor a hold line")
        vdd = round(line["vdd"], 6)
        if vdd in runs[kind]:
            raise StudyError(f"the {kind} run of VDD {vdd:g} V is printed twice")
        runs[kind][vdd] = line
    wanted = sorted(round(v, 6) for v in vdds)
    for kind, found in runs.items():
        if sorted(found) != wanted:
            given = " ".join(f"{v:g}" for v in sorted(found)) or "none"
            raise StudyError(f"the {kind} runs give VDD {given}, not the sweep's {' '.join(f'{v:g}' for v in wanted)}")
    return {vdd: runs["edge"][vdd] | runs["hold"][vdd] for vdd in wanted}


def sweep(conditions, cells, folder, vdds, workers=None, limit=ngspice.POINTS, params=None, bench=BENCH):
    """Runs one ngspice process per condition over every VDD; cells are {cell: (text, ports)}.
    Returns {condition: {vdd: values}} and {condition: seconds of its run}."""
    jobs = {}
    for condition in conditions:
        text, ports = cells[condition.cell]
        place = pathlib.Path(folder) / condition.cell / condition.name
        jobs[condition] = (place, deck(condition, ports, vdds, params, bench), text)
    outputs = study.run_all(jobs, workers, limit)
    found, seconds = {}, {}
    for condition, text in outputs.items():
        try:
            found[condition] = {vdd: judged(values, condition.vddh) for vdd, values in figures(text, vdds).items()}
        except StudyError as error:
            raise StudyError(f"{condition}: {error}") from None
        place = jobs[condition][0]
        seconds[condition] = (place / "run.log").stat().st_mtime - (place / "run.sp").stat().st_mtime
    return found, seconds


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def edges_convert(values, vddh):
    """X within SHARE of each rail 20 ns after each edge of A."""
    return study.converts(values, vddh)


def holds(values, vddh):
    """X at the rail of each input state at the end of its hold."""
    return values["x_a1"] >= (1 - SHARE) * vddh and values["x_a0"] <= SHARE * vddh


def settled_meets(na):
    return na <= SETTLED_NA


def judged(values, vddh):
    """The values of one VDD with delays of None where X did not cross, and the decision with its reasons."""
    values = dict(values)
    for name in ("tphl_ns", "tplh_ns", "fall_ns", "rise_ns"):
        values[name] = study.delay(values[name])
    reasons = []
    if not edges_convert(values, vddh):
        reasons.append("edge")
    if not holds(values, vddh):
        reasons.append("hold")
    worst = max(values["na_a0"], values["na_a1"])
    if not settled_meets(worst):
        reasons.append(f"{worst:.3g} nA")
    values["settled_na"] = worst
    values["reasons"] = tuple(reasons)
    values["converts"] = not reasons
    return values


@dataclasses.dataclass(frozen=True)
class Lowest:
    vdd:   float   # None where no VDD converts
    gaps:  tuple   # failing VDDs above vdd
    every: bool    # every VDD of the sweep converts


def lowest(results):
    """The lowest converting VDD of {vdd: converts}, with the failing VDDs above it."""
    if not results:
        raise StudyError("no VDD was run")
    vdds = sorted(results)
    found = next((vdd for vdd in vdds if results[vdd]), None)
    gaps = () if found is None else tuple(vdd for vdd in vdds if vdd > found and not results[vdd])
    return Lowest(found, gaps, all(results.values()))


def lowest_text(found):
    if found.every:
        return "converts at every VDD of the sweep"
    if found.vdd is None:
        return "does not convert at any VDD"
    text = f"{found.vdd:.2f} V"
    if found.gaps:
        text += ", fails at " + ", ".join(f"{vdd:.2f}" for vdd in found.gaps) + " V"
    return text


# ------------------------------------------------------------------------------
# Report figures
# ------------------------------------------------------------------------------

def cycle_energy(values):
    parts = ("e_rise_h_pj", "e_rise_d_pj", "e_fall_h_pj", "e_fall_d_pj")
    return sum(values[name] for name in parts)


def sum_or_none(*parts):
    return None if any(part is None for part in parts) else sum(parts)


def ratio(one, other):
    return None if one is None or other is None or other == 0 else one / other


def paper_rows(results, processes, temps):
    """PSLC and DCVS delay, rise plus fall and energy at the paper's point, per process and temperature."""
    vdd, vddh = PAPER
    rows = []
    for process in processes:
        for temp in temps:
            row = {"process": process, "temp": temp}
            for cell, label in CONVERTERS.items():
                values = results.get(Condition(cell, process, temp, vddh), {}).get(round(vdd, 6))
                if values is None:
                    row[label] = None
                    continue
                usable = values["converts"]
                row[label] = {"converts": usable,
                              "delay": sum_or_none(values["tplh_ns"], values["tphl_ns"]) if usable else None,
                              "edges": sum_or_none(values["rise_ns"], values["fall_ns"]) if usable else None,
                              "energy": cycle_energy(values) if usable else None}
            if row["PSLC"] is not None or row["DCVS"] is not None:
                rows.append(row)
    return rows


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header, *rows]:
        for k, cell in enumerate(row):
            lines.append(("   * - " if k == 0 else "     - ") + str(cell))
    return "\n".join(lines)


def spread(values, form):
    values = [v for v in values if v is not None]
    if not values:
        return None
    low, high = min(values), max(values)
    return format(low, form) if format(low, form) == format(high, form) else f"{format(low, form)} to {format(high, form)}"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

STYLE = {"PSLC": "-", "DCVS": "--"}


def plot(results, process, temp, vddhs, path, kind):
    """Delay or energy of both converters against VDD at one process and temperature, one line per VDDH."""
    panels = {"delay": (("tplh_ns", "tPLH (ns)"), ("tphl_ns", "tPHL (ns)")),
              "energy": (("rise", "energy, rising X (pJ)"), ("fall", "energy, falling X (pJ)"))}[kind]
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, (name, label) in zip(axes, panels):
        for k, vddh in enumerate(vddhs):
            for cell, converter in CONVERTERS.items():
                found = results.get(Condition(cell, process, temp, vddh))
                if not found:
                    continue
                xs, ys = [], []
                for vdd, values in sorted(found.items()):
                    if not values["converts"]:
                        continue
                    if kind == "delay":
                        y = values[name]
                    else:
                        y = values[f"e_{name}_h_pj"] + values[f"e_{name}_d_pj"]
                    if y is not None:
                        xs.append(vdd)
                        ys.append(y)
                axis.plot(xs, ys, STYLE[converter], color=colours[k % len(colours)], linewidth=1.2,
                          label=f"{converter}, VDDH {vddh:.1f} V")
        axis.set_xlabel("VDD (V)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        if kind == "delay":
            axis.set_yscale("log")
    axes[0].legend(fontsize=6)
    figure.text(0.99, 0.01, f"generated by {GENERATOR}", fontsize=5, ha="right", va="bottom", color="grey")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR, "Description": f"Generated by {GENERATOR}"})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def commit():
    """The short commit of the tree, with -dirty where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git could not name the commit: {error}") from None
    return head + ("-dirty" if changed else "")


def volts(values, unit="V"):
    return ", ".join(f"{v:.1f}" for v in values[:-1]) + (" and " if len(values) > 1 else "") + f"{values[-1]:.1f} {unit}"


def plain_list(words):
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def report(results, run, processes, temps, vddhs, vdds, netlists):
    """The text of the report; run holds command, commit, date, minutes, workers, runs, seconds, points and
    folder, and netlists are {cell: path}."""
    temps_text = plain_list(f"{t:g}" for t in temps) + " C"
    out = ["..",
           "   " + "=" * 78,
           "   lsup_compare.rst  PSLC against DCVS up-converter study",
           "   " + "=" * 78,
           f"   Generated by {GENERATOR}; edit the generator, not this file.",
           "",
           "=================================",
           "PSLC against DCVS up-converters",
           "=================================",
           "",
           "avr_lsup_x1 (PSLC) and avr_lsup_dcvs_x1 (DCVS) convert A at VDD into X at VDDH with X = A. Both hold "
           "the same input inverter, NMOS pair (MN1, MN2), VDD-loss detector and output inverter, and they differ "
           "only in the pull-up of Q and QB. The PSLC pulls each node up through a cross-latch PMOS in series with "
           "an input PMOS, and the DCVS through one cross-coupled PMOS. Both were simulated on the netlists of "
           "section 5 with 0.1 pF on X, VDD from "
           f"{vdds[0]:.2f} V to {vdds[-1]:.2f} V in {VDD_STEP * 1000:.0f} mV steps, VDDH at {volts(vddhs)}, "
           f"{'the processes' if len(processes) > 1 else 'the process'} {plain_list(processes)} and "
           f"{'temperatures' if len(temps) > 1 else 'a temperature'} of {temps_text}. "
           f"The figures come from the run of section 6 at commit {run['commit']} on {run['date']}.",
           ""]

    # 1. paper's comparison
    vdd, vddh = PAPER
    rows = paper_rows(results, processes, temps)
    out += ["", "1. Comparison with the paper", "============================", ""]
    out += ['Table I of "A Power-Saving CMOS Level Converter for Dual Supply Voltages" compares the two '
            "converters by rise time, fall time, their sum (which the paper calls the delay) and power. Table 1 "
            f"gives the same comparison at VDD {vdd:.2f} V and VDDH {vddh:.1f} V for each process and temperature. "
            "The delay is tPLH plus tPHL, each from A at half of VDD to X at half of VDDH. Rise plus fall is the "
            "sum of the 10 % to 90 % times of X. The energy is that of one rising and one falling edge of X, drawn "
            "from VDDH and VDD together. Each ratio is the PSLC's figure over the DCVS's, so a ratio below 1 "
            "favours the PSLC. A dash marks a converter that does not convert at this point.", ""]
    if rows:
        table = []
        ratios = {"delay": [], "edges": [], "energy": []}
        for row in rows:
            cells = [row["process"], f"{row['temp']:g}"]
            for key, form in (("delay", ".2f"), ("edges", ".2f"), ("energy", ".3f")):
                one = (row["PSLC"] or {}).get(key)
                other = (row["DCVS"] or {}).get(key)
                share = ratio(one, other)
                ratios[key].append(share)
                cells += [f"{study.number(one, form)} / {study.number(other, form)}", study.number(share, ".2f")]
            table.append(cells)
        header = ["Process", "Temp (C)", "Delay PSLC / DCVS (ns)", "Ratio", "Rise + fall PSLC / DCVS (ns)", "Ratio",
                  "Energy PSLC / DCVS (pJ)", "Ratio"]
        out += [list_table(f"Table 1. PSLC against DCVS at VDD {vdd:.2f} V and VDDH {vddh:.1f} V", header, table,
                           [8, 8, 16, 8, 16, 8, 16, 8]), ""]
        spans = [f"{label} ratio is {spread(ratios[key], '.2f')}" for key, label in
                 (("delay", "The delay"), ("edges", "the rise plus fall"), ("energy", "the energy"))
                 if spread(ratios[key], ".2f")]
        if spans:
            out += [", ".join(spans[:-1]) + (" and " if len(spans) > 1 else "") + spans[-1] + ".", ""]
    else:
        out += [f"The run holds no condition at VDDH {vddh:.1f} V, so Table 1 is empty.", ""]

    # 2. lowest converting VDD
    out += ["", "2. Lowest converting VDD", "========================", ""]
    out += ["A converter converts at a VDD when X lies within 10 % of each rail 20 ns after the 50 % point of each "
            "of three edges of A, X is at the rail of each input state at the end of a hold of 1 us, and the "
            "settled VDDH current of the latch and the output stage is at most 10 nA in either input state. The "
            "detector's current is not part of this current (section 4). The lowest converting VDD is the lowest "
            "VDD of the sweep at which the converter converts. Where it fails at a higher VDD of the sweep, that "
            "VDD is listed after it. The column beside each converter gives what fails one step below the lowest "
            "converting VDD: an edge, the state after a hold, or the settled current (the higher of the two "
            "input states). Table 2 gives the results.", ""]
    table = []
    for process in processes:
        for temp in temps:
            for vddh in vddhs:
                cells = [process, f"{temp:g}", f"{vddh:.1f}"]
                present = False
                for cell in CONVERTERS:
                    found = results.get(Condition(cell, process, temp, vddh))
                    if not found:
                        cells += ["not run", "-"]
                        continue
                    present = True
                    low = lowest({v: values["converts"] for v, values in found.items()})
                    below = None
                    if low.vdd is not None and not low.every:
                        under = [v for v in sorted(found) if v < low.vdd]
                        below = found[under[-1]] if under else None
                    cells += [lowest_text(low), ", ".join(below["reasons"]) if below else "-"]
                if present:
                    table.append(cells)
    header = ["Process", "Temp (C)", "VDDH (V)", "PSLC", "PSLC one step below", "DCVS", "DCVS one step below"]
    out += [list_table("Table 2. Lowest converting VDD", header, table, [8, 8, 8, 22, 14, 22, 14]), ""]

    # 3. plots
    process, temp = TYPICAL if (TYPICAL[0] in processes and TYPICAL[1] in temps) else (processes[0], temps[0])
    out += ["", "3. Delay and energy against VDD", "===============================", ""]
    out += [f"Figure 1 gives tPLH and tPHL, and Figure 2 the energy of each edge of X from VDDH and VDD together, "
            f"against VDD at {process} and {temp:g} C. Solid lines are the PSLC and dashed lines the DCVS. Only "
            "converting VDD values are drawn.", "",
            ".. figure:: lsup_compare_delay.png", "",
            f"   Figure 1. Delay against VDD at {process} and {temp:g} C", "",
            ".. figure:: lsup_compare_energy.png", "",
            f"   Figure 2. Energy per edge against VDD at {process} and {temp:g} C", ""]
    shares = [values[f"e_{edge}_d_pj"] / (values[f"e_{edge}_h_pj"] + values[f"e_{edge}_d_pj"])
              for found in results.values() for values in found.values() if values["converts"]
              for edge in ("rise", "fall")]
    if shares:
        out += [f"The share of VDD in the energy of an edge is at most {100 * max(shares):.1f} % at any converting "
                "point run, so the energy is almost entirely drawn from VDDH.", ""]

    # 4. detector
    marks = [v for v in (vdds[0], 1.08, 1.20) if round(v, 6) in {round(x, 6) for x in vdds}]
    out += ["", "4. Detector current", "===================", ""]
    out += ["The study deck feeds the detector's top diode (MD1) from a VDDH source of its own, so its current "
            "counts towards no decision of section 2. The detector's current grows as VDD falls, because MPD "
            "then conducts with A high. Table 3 gives its settled current in the PSLC with A high at "
            f"VDD {plain_list(f'{v:.2f}' for v in marks)} V and the highest with A low over the sweep.", ""]
    table, differences = [], []
    for process in processes:
        for temp in temps:
            for vddh in vddhs:
                found = results.get(Condition("avr_lsup_x1", process, temp, vddh))
                if not found:
                    continue
                cells = [process, f"{temp:g}", f"{vddh:.1f}"]
                cells += [f"{found[round(v, 6)]['det_na_a1']:.3g}" for v in marks]
                cells.append(f"{max(values['det_na_a0'] for values in found.values()):.3g}")
                table.append(cells)
                other = results.get(Condition("avr_lsup_dcvs_x1", process, temp, vddh), {})
                for v, values in found.items():
                    if v in other:
                        for key in ("det_na_a0", "det_na_a1"):
                            differences.append(abs(values[key] - other[v][key]))
    header = ["Process", "Temp (C)", "VDDH (V)", *(f"A high, {v:.2f} V (nA)" for v in marks), "A low, highest (nA)"]
    out += [list_table("Table 3. Settled detector current", header, table), ""]
    if differences:
        out += [f"The DCVS's detector current differs from the PSLC's by at most {max(differences):.3g} nA at "
                "any point run.", ""]

    # 5. method
    out += ["", "5. Method", "=========", ""]
    out += ["Table 4 lists the netlists simulated. The driver turns each MOS device into a call of the kit's model "
            "and moves the gate and drain of the detector's top diode to a port of its own. The netlist files "
            "themselves are not changed.", ""]
    table = [[cell, shown(path), f"``{first_line(path)}``"] for cell, path in netlists.items()]
    out += [list_table("Table 4. Netlists", ["Cell", "Netlist", "First line"], table, [18, 40, 42]), ""]
    out += ["The deck benches/lsup_compare.sp drives A from an ideal source in straight ramps of 100 ps and runs "
            "two transients at each VDD in one ngspice process per converter, process, temperature and VDDH. The "
            "edge run has steps of at most 10 ps. A rises at 10 ns, falls at 50 ns and rises again at 90 ns, and "
            "X is read 20 ns after each 50 % point of A. tPHL and the fall time are taken on the fall, and tPLH "
            "and the rise time on the second rise. The energy of an edge is the charge that each supply gives "
            "over the 40 ns from the start of the edge of A, times its voltage. It holds no energy of the input "
            "source or of the detector's own source. The hold run has steps of at most 1 ns. A rises at 10 ns, "
            "falls at 1010 ns and rises at 2010 ns, and the settled currents are the mean over the last 200 ns "
            "of each hold. Each deck loads the kit's models at the process as signoff does, with seed 1, one "
            "thread and the kit's OSDI files.", ""]

    # 6. runs
    out += ["", "6. Runs", "=======", ""]
    out += ["Table 5 lists the run behind every figure of this document.", ""]
    table = [[f"``{run['command']}``", run["commit"], run["date"],
              f"{run['runs']} ngspice runs with {run['workers']} workers, {run['minutes']:.1f} min in all, "
              f"{run['seconds'][0]:.0f} s to {run['seconds'][1]:.0f} s each"]]
    out += [list_table("Table 5. Runs", ["Command, from the repository root", "Commit", "Date", "Runs"], table,
                       [40, 14, 12, 34]), ""]
    out += [f"Every analysis is limited to {grouped(ngspice.POINTS)} time points, and the longest took "
            f"{grouped(run['points'])}. The run folders are under {shown(run['folder'])}, and the run wrote "
            f"every figure of every point to {shown(pathlib.Path(run['folder']) / 'figures.txt')}.", ""]
    out += ["tests/test_lsup_compare.py checks the driver on the PSLC at tt and 25 C. It compares the delays "
            "and edge times at VDD 1.2 V and VDDH 3.3 V with a second simulation read from its waveform, and the "
            "lowest converting VDD at VDDH 3.3 V with a hand-written deck at that VDD and one step below. It "
            "compares the VDDH energy of a rising X with C times VDDH squared plus the inner charge times VDDH, "
            "and that of a falling X with the inner charge times VDDH, each within 30 %. The inner charge comes "
            "from the cell's capacitance matrix, which an AC analysis of the cell with every node held by a "
            "source gives in each input state, with the wiring of the netlist and the devices of the kit's "
            "models together. The mean of the two states' matrices times the swing of each node gives the "
            "charge that VDDH supplies with ideal switching, that is, without short-circuit current.", ""]
    return "\n".join(wrapped(line) for line in out).rstrip() + "\n"


# a space that a line must not break: in a grouped number and before a unit
KEEP = re.compile(r"(?<=\d) (?=\d{3}\b|(?:ns|ps|us|mV|V|C|%|pJ|pF|nA|s|min)\b)")


def wrapped(line):
    """A paragraph of the report wrapped at 78 columns; markup and table lines stay as they are."""
    if len(line) <= 78 or line.startswith((" ", "..", "=", "*")):
        return line
    text = textwrap.fill(KEEP.sub("\0", line), 78, break_long_words=False, break_on_hyphens=False)
    return text.replace("\0", " ")


FIELDS = ("tplh_ns", "tphl_ns", "rise_ns", "fall_ns", "e_rise_h_pj", "e_rise_d_pj", "e_fall_h_pj", "e_fall_d_pj",
          "x_rise", "x_fall", "x_again", "x_a0", "x_a1", "na_a0", "na_a1", "det_na_a0", "det_na_a1")


def table_text(results):
    """Every figure of every point, one line each, in columns separated by spaces."""
    header = ("cell", "process", "temp", "vddh", "vdd", "converts", "fails_by") + FIELDS
    lines = [" ".join(header)]
    for condition, found in results.items():
        for vdd, values in sorted(found.items()):
            cells = [condition.cell, condition.process, f"{condition.temp:g}", f"{condition.vddh:g}", f"{vdd:g}",
                     str(int(values["converts"])), ",".join(values["reasons"]).replace(" ", "") or "-"]
            cells += [study.number(values[name], ".6g") for name in FIELDS]
            lines.append(" ".join(cells))
    return "\n".join(lines) + "\n"


def first_line(path):
    lines = pathlib.Path(path).read_text().splitlines()
    return lines[0].strip() if lines else ""


def grouped(count):
    return f"{count:,}".replace(",", " ")


def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_netlists(pairs):
    given = {}
    for pair in pairs:
        cell, _, path = pair.partition("=")
        if cell not in CONVERTERS or not path:
            raise StudyError(f"--netlist takes CELL=PATH with CELL one of {', '.join(CONVERTERS)}, not {pair!r}")
        given[cell] = path
    return given


def command(argv, generator=GENERATOR):
    python = os.path.relpath(sys.executable, ROOT) if sys.executable.startswith(str(ROOT)) else "python3"
    return shlex.join([python, generator, *argv])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="PSLC against DCVS sweep on extracted netlists")
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES))
    parser.add_argument("--temps", nargs="+", type=float, default=list(TEMPS))
    parser.add_argument("--vddh", nargs="+", type=float, default=list(VDDH))
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="a netlist other than build/extracted/CELL.spice")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once, one per core by default")
    parser.add_argument("--folder", type=pathlib.Path, default=BUILD)
    parser.add_argument("--report", type=pathlib.Path, default=REPORT)
    args = parser.parse_args(argv)

    given = parse_netlists(args.netlist)
    paths = {cell: netlist_path(cell, given=given.get(cell)) for cell in CONVERTERS}
    cells = {cell: netlist(path.read_text(), cell) for cell, path in paths.items()}
    vdds = vdd_sweep()
    conditions = [Condition(cell, process, temp, vddh) for cell in CONVERTERS for process in args.processes
                  for temp in args.temps for vddh in args.vddh]

    # the commit is read before the sweep, which the tree may move past while it runs
    made_by = commit()
    started = time.monotonic()
    results, seconds = sweep(conditions, cells, args.folder, vdds, args.workers)
    minutes = (time.monotonic() - started) / 60
    workers = max(1, min(args.workers or len(os.sched_getaffinity(0)), len(conditions)))
    longest = max(max(v["edge_points"], v["hold_points"]) for found in results.values() for v in found.values())
    run = {"command": command(argv), "commit": made_by, "date": datetime.date.today().isoformat(),
           "minutes": minutes, "workers": workers, "runs": len(conditions), "points": int(longest),
           "seconds": (min(seconds.values()), max(seconds.values())), "folder": args.folder}

    process, temp = TYPICAL if (TYPICAL[0] in args.processes and TYPICAL[1] in args.temps) else \
        (args.processes[0], args.temps[0])
    args.report.parent.mkdir(parents=True, exist_ok=True)
    for kind in ("delay", "energy"):
        plot(results, process, temp, args.vddh, args.report.parent / f"lsup_compare_{kind}.png", kind)
    (args.folder / "figures.txt").write_text(table_text(results))
    args.report.write_text(report(results, run, args.processes, args.temps, args.vddh, vdds, paths))
    print(f"wrote {shown(args.report)} after {minutes:.1f} min")
    for condition in conditions:
        print(f"{condition}: {seconds[condition]:.0f} s, lowest converting VDD "
              f"{lowest_text(lowest({v: x['converts'] for v, x in results[condition].items()}))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"lsup_compare: {error}", file=sys.stderr)
        sys.exit(1)
