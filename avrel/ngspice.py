# ==============================================================================
# ngspice.py  ngspice batch runs limited by a count of time points
# ==============================================================================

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
