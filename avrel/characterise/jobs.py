# ==============================================================================
# jobs.py  Parallel ngspice runs and the tables they give
# ==============================================================================

import concurrent.futures
import dataclasses
import os
import pathlib

import numpy as np

from avrel.characterise import cells, measure, spice

# grid of every table: the kit's input slews (s) and loads (F)
SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9)
LOADS = (0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12)

# The probe runs the first slew at every load with this settling time, long
# enough for the slowest edge, to find the step that signoff will give.
PROBE_STEP = 40e-9


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass
class Job:
    corner:  spice.Corner
    cell:    cells.Cell
    name:    str
    folder:  pathlib.Path
    netlist: pathlib.Path
    trials:  list = dataclasses.field(default_factory=list)
    labels:  list = dataclasses.field(default_factory=list)
    settle:  float = spice.LEAST
    read:    object = None

    @property
    def title(self):
        return f"{self.cell.name} {self.name} at {self.corner.name}"


def supplies(corner, cell, netlist):
    return {port: corner.volts(port) for port in spice.ports(netlist, cell.name) if port in cells.SUPPLIES}


def rails(corner, cell):
    pins = cell.inputs | {pin: supply for pin, (_, supply) in cell.outputs.items()}
    return {pin: corner.volts(supply) for pin, supply in pins.items()}


def point_text(trial, side):
    levels = " ".join(f"{pin}={level}" for pin, level in side.items())
    written = " ".join(f"{pin}={level}" for pin, level in (trial.written or {}).items())
    return (f"slew {trial.slew * 1e9:.4g} ns, load {trial.load * 1e12:.4g} pF" + (f", {levels}" if levels else "")
            + (f", state written at {written}" if written else ""))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def retried(job, once):
    """once(fallback), run again after a failed run at most RETRIES times, the later runs with the fallback options."""
    failures = []
    for attempt in range(1 + spice.RETRIES):
        try:
            return once(attempt > 0)
        except spice.SpiceError as error:
            failures.append(str(error))
    raise CharacteriseError(f"{job.title}: ngspice failed in all {len(failures)} runs; the last: {failures[-1]}")


def transient(job):
    """The waves of every trial of the job."""
    def once(fallback):
        text, columns = spice.deck(job.title, job.corner, job.netlist, job.cell, job.trials,
                                   supplies(job.corner, job.cell, job.netlist), rails(job.corner, job.cell), job.settle, fallback)
        spice.run(job.folder, text)
        found = []
        for at, trial in enumerate(job.trials):
            try:
                found.append(spice.waves(job.folder / f"trial{at}.txt", columns, trial.end))
            except spice.SpiceError as error:
                raise spice.SpiceError(f"{point_text(trial, job.labels[at][1])}: {error}") from None
        return found
    return retried(job, once)


def measured(job, trial, side, function):
    """function(), with a failed measure named by its cell, arc and point."""
    try:
        return function()
    except measure.MeasureError as error:
        raise CharacteriseError(f"{job.title}, {point_text(trial, side)}: {error}") from None


def pool(jobs, workers):
    """Runs every job's read in a pool; every failure is gathered and raised together."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max(1, workers)) as runner:
        futures = {runner.submit(job.read, job): job for job in jobs}
        for future, job in futures.items():
            try:
                results[job.corner.name, job.cell.name, job.name] = future.result()
            except (CharacteriseError, spice.SpiceError, measure.MeasureError) as error:
                failures.append(str(error))
    if failures:
        raise CharacteriseError("\n".join(failures))
    return results


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def levels_before(arc, side):
    return side | {arc.related: 1 - arc.moved}


def side_trial(cell, arc, side, stored, slew, load, step):
    """The trial of one side state, which first writes the stored state where its levels leave that open."""
    levels = levels_before(arc, side)
    return spice.Trial(levels, arc.related, slew, load, step, cells.writer(cell, levels, stored))


def read_edges(job):
    """[{delay, slew, energy}] for each trial of an arc job, in the order of its labels."""
    arc, found = job.labels[0][0], []
    rail = rails(job.corner, job.cell)[arc.pin]
    powered = {port: volts for port, volts in supplies(job.corner, job.cell, job.netlist).items() if volts}
    for (_, side, kind), trial, waves in zip(job.labels, job.trials, transient(job)):
        if kind == "capacitance":
            swing = rails(job.corner, job.cell)[arc.related]
            found.append({"capacitance": measured(job, trial, side, lambda: measure.capacitance(waves, arc.related, swing))})
            continue
        delay, slew = measured(job, trial, side, lambda: measure.edge(waves, arc.pin, rail, arc.edge, trial.edge))
        found.append({"delay": delay, "slew": slew, "side": side,
                      "energy": measure.energy(waves, powered, trial.load, rail, arc.edge)})
    return found


def arc_job(corner, cell, arc, netlist, work, slews, steps, quick=None, loads=LOADS):
    """One deck of an arc: each side state at each slew and load, then its input edge at the quick slew for the pin's capacitance."""
    job = Job(corner, cell, arc.name, work / corner.name / cell.name / arc.name.replace("/", "_"), netlist, read=read_edges)
    job.settle = steps(spice.LOAD)
    for slew in slews:
        for load in loads:
            for side, stored in arc.starts:
                job.trials.append(side_trial(cell, arc, side, stored, slew, load, steps(load)))
                job.labels.append((arc, side, "edge"))
    if quick:
        for side, stored in arc.starts:
            job.trials.append(side_trial(cell, arc, side, stored, quick, LOADS[0], steps(LOADS[0])))
            job.labels.append((arc, side, "capacitance"))
    return job


def step_function(probes, arcs):
    """signoff's settling time at a load, from the probe runs of every arc."""
    return table_steps([tables(probes[arc.name], len(arc.sides)) for arc in arcs])


def table_steps(found):
    """signoff's settling time at a load: four delays and five slews of the slowest of the tables at the first slew, at least LEAST."""
    worst = [4 * entry["delay"][0] + 5 * entry["slew"][0] for entry in found]
    settle = np.max(worst, axis=0)

    def steps(load):
        return max(spice.LEAST, float(np.interp(load, LOADS, settle)))
    return steps


def leakage_job(corner, cell, netlist, work):
    job = Job(corner, cell, "leakage", work / corner.name / cell.name / "leakage", netlist)

    def read(job):
        states = cells.states(cell)

        def once(fallback):
            text = spice.leakage_deck(job.title, corner, netlist, cell, states, supplies(corner, cell, netlist), rails(corner, cell), fallback)
            return spice.run(job.folder, text)
        log = retried(job, once)
        found = []
        for at, state in enumerate(states):
            try:
                found.append((state.when, measure.leakage(log, at, state.outputs, rails(corner, cell))))
            except measure.MeasureError as error:
                levels = " ".join(f"{pin}={level}" for pin, level in (state.levels | state.outputs).items()) or "its only state"
                raise CharacteriseError(f"{job.title}, {levels}: {error}") from None
        return found

    job.read = read
    return job


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def characterise(names, corners, netlists, work, workers=None, table=cells.CELLS):
    """{(corner, cell): {"arcs": [(arc, tables)], "capacitance": {pin: {edge: F}}, "leakage": [(when, W)]}} of cells of table."""
    workers = workers or len(os.sched_getaffinity(0))
    chosen = [table[name] for name in names]
    timed = [(corner, cell) for corner in corners for cell in chosen if cells.arcs(cell)]

    # probe
    probes = [arc_job(corner, cell, arc, netlists[cell.name], work / "probe", SLEWS[:1], lambda load: PROBE_STEP)
              for corner, cell in timed for arc in cells.arcs(cell)]
    probed = pool(probes, workers)
    steps = {(corner.name, cell.name): step_function({arc.name: probed[corner.name, cell.name, arc.name] for arc in cells.arcs(cell)},
                                                    cells.arcs(cell))
             for corner, cell in timed}

    # tables and leakage
    jobs = [arc_job(corner, cell, arc, netlists[cell.name], work, SLEWS, steps[corner.name, cell.name],
                    max(spice.QUICKEST, steps[corner.name, cell.name](spice.LOAD) / 200))
            for corner, cell in timed for arc in cells.arcs(cell)]
    jobs += [leakage_job(corner, cell, netlists[cell.name], work) for corner in corners for cell in chosen]
    done = pool(jobs, workers)

    found = {}
    for corner in corners:
        for cell in chosen:
            entry = {"arcs": [], "capacitance": {}, "leakage": done[corner.name, cell.name, "leakage"]}
            for arc in cells.arcs(cell):
                results = done[corner.name, cell.name, arc.name]
                edges = [result for result in results if "delay" in result]
                for result in results:
                    if "capacitance" in result:
                        entry["capacitance"].setdefault(arc.related, {}).setdefault(arc.moved, []).append(result["capacitance"])
                entry["arcs"].append((arc, tables(edges, len(arc.sides))))
            found[corner.name, cell.name] = entry
    return found


def tables(edges, sides):
    """7 by 7 tables of delay, slew and energy, each point from its slowest side state."""
    rows = [measure.slowest(edges[at:at + sides]) for at in range(0, len(edges), sides)]
    shape = (len(rows) // len(LOADS), len(LOADS))
    return {kind: np.array([row[kind] for row in rows]).reshape(shape) for kind in ("delay", "slew", "energy")}
