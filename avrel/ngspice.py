# ==============================================================================
# ngspice.py  ngspice batch runs limited by a count of time points
# ==============================================================================

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

# Every analysis of a run stops after this many time points (sweep points for
# dc), and the run then fails. The longest analyses of the project, the edge
# runs of the converter comparison, take about 13 000.
POINTS = 1_000_000

KIT = "ihp-sg13g2"

# analysis commands of a control block, which each get the limit; an
# operating point takes no points, and ngspice's iteration count itl1 bounds it
ANALYSIS = re.compile(r"^\s*(tran|dc|ac|noise|run)\b", re.I)
OP       = re.compile(r"^\s*op\b", re.I)
CONTROL  = re.compile(r"^\s*\.control\b", re.I)
ENDC     = re.compile(r"^\s*\.endc\b", re.I)

# what ngspice prints when the breakpoint of the limit is reached; an error
# interrupts a simulation too, so the breakpoint's own line is the mark
STOPPED = re.compile(r"condition met: stop\s+after\s+\d+", re.I)


# the last line of a deck's own output, so that a cut log is seen
END = "end of run"

# lines of a log that make its results worthless, and failed measures
ERROR  = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid .* line, ignored|undefined parameter|"
                    r"unable to open|cannot open|could not find|unknown (subckt|model)|"
                    r"too (few|many) parameters for subcircuit", re.I)
FAILED = re.compile(r"\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!)", re.I)


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def limited(text, limit=POINTS):
    """The deck with 'stop after limit' before every analysis command of its control blocks.

    ngspice keeps breakpoints with the circuit, and reset or alterparam loads
    the circuit anew, so the limit is set again before each analysis.
    """
    if not isinstance(limit, int) or limit < 1:
        raise RunError(f"the limit must be a whole number of points, not {limit!r}")
    lines, inside, found = [], False, 0
    for line in text.splitlines():
        if CONTROL.match(line):
            inside = True
        elif ENDC.match(line):
            inside = False
        elif inside and ANALYSIS.match(line):
            indent = line[:len(line) - len(line.lstrip())]
            lines.append(f"{indent}stop after {limit}")
            found += 1
        elif inside and OP.match(line):
            found += 1
        lines.append(line)
    if not found:
        raise RunError("the deck has no analysis command in a control block, so no limit can be set")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, text, name, limit=POINTS, init=("set num_threads=1",)):
    """Runs the deck in batch mode in its own folder with one thread and returns the log.

    The deck goes to run.sp with the limit, init to the folder's .spiceinit,
    and the log to run.log. With init None the start-up file of the caller's
    environment is kept, as under signoff, which writes its own. RunError
    names the run where ngspice is missing, exits with an error or reaches
    the limit.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(limited(text, limit))

    # The machine's default PDK is another kit, and HOME's start-up file is kept out.
    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    if init is not None:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(f"{name}: ngspice is not on PATH") from None
    log = done.stdout + "\n" + done.stderr
    (folder / "run.log").write_text(log)

    if STOPPED.search(log):
        raise RunError(f"{name}: an analysis reached the limit of {limit} time points ({folder}/run.sp)")
    if done.returncode:
        raise RunError(f"{name}: ngspice exit code {done.returncode} ({folder}/run.sp)")
    return log


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def errors(text, may_fail=frozenset()):
    """The lines of a log that make its results worthless; failed measures of may_fail aside."""
    found = []
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed and (failed[1] or failed[2]).lower() in may_fail:
            continue
        if failed or ERROR.search(line):
            found.append(line.strip()[:200])
    return found


def points(text, keys, may_fail=frozenset()):
    """The lines 'point name = value ...' of a log as dicts of floats.

    RunError on an error line, a missing or garbled value, a log cut before
    END, or a key of keys that no point line gives.
    """
    found = errors(text, may_fail)
    if found:
        raise RunError("ngspice reported: " + "; ".join(found[:3]))
    lines = text.splitlines()
    if END not in (line.strip() for line in lines):
        raise RunError(f"the log does not reach '{END}'")
    result = []
    for line in lines:
        if not line.startswith("point "):
            continue
        pairs = re.findall(r"(\w+) = (\S+)", line)
        if " ".join(f"{name} = {value}" for name, value in pairs) != line[len("point "):].strip():
            raise RunError(f"garbled point line: {line.strip()}")
        values = {}
        for name, value in pairs:
            try:
                values[name] = float(value)
            except ValueError:
                raise RunError(f"{name} = {value} is not a number") from None
            if not math.isfinite(values[name]):
                raise RunError(f"{name} = {value} is not a finite number")
        result.append(values)
    if not result:
        raise RunError("the log holds no point line")
    merged = {name for values in result for name in values}
    missing = [name for name in keys if name not in merged]
    if missing:
        raise RunError(f"the log gives no {', '.join(missing)}")
    return result


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

def pool(jobs, runner, workers=None, limit=POINTS, catch=(RunError,)):
    """Runs {key: job} in threads, by default one a core, as runner(*job, limit); returns {key: output}.

    Every job runs to its end, and the exceptions of catch that some raised
    are then raised together as one RunError, each with its key.
    """
    count = max(1, min(workers or len(os.sched_getaffinity(0)), len(jobs)))
    with concurrent.futures.ThreadPoolExecutor(count) as threads:
        futures = {key: threads.submit(runner, *job, limit) for key, job in jobs.items()}
    outputs, failed = {}, []
    for key, future in futures.items():
        try:
            outputs[key] = future.result()
        except catch as error:
            failed.append(f"{key}: {error}")
    if failed:
        raise RunError("\n".join(failed))
    return outputs
