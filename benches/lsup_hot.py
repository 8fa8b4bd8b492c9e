#!/usr/bin/env python3
# ==============================================================================
# lsup_hot.py  Up-converter static VDDH current at 125 C
# ==============================================================================

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import lsup_sf as B  # noqa: E402

DECK = B.ROOT / "benches" / "lsup_hot.sp"

# every process of the kit at 125 C and the top of VDDH, VDD from the slow
# corner's 1.08 V to the 1.2 V devices' rated 1.65 V
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP      = 125
VDDH      = 3.6
VDD_LOW   = 1.08
VDD_HIGH  = 1.65
VDD_STEP  = 0.01

# X must hold its state over the sweep for the current to count
SHARE = 0.1

FIGURES = ("iddh_a0_na", "iddh_a1_na", "x_high", "x_low")


def points():
    """The number of VDD points of the sweep, ends included."""
    return round((VDD_HIGH - VDD_LOW) / VDD_STEP) + 1


def deck(header, netlist, cell, process):
    """The static deck of one converter at one process, its title line replaced by the run's header."""
    body = B.only(DECK.read_text(), cell).split("\n", 1)[1]
    front = [f"* lsup_hot at mos_{process}, VDDH {VDDH} V, {TEMP} C", B.process_header(header, f"mos_{process}"),
             f".temp {TEMP}", f".param vdd={VDD_LOW}", f".param vddh={VDDH}", f".include {netlist}",
             ".control", f"set vdd_low = {VDD_LOW}", f"set vdd_high = {VDD_HIGH}", f"set vdd_step = {VDD_STEP}",
             ".endc"]
    return "\n".join(front) + "\n" + body


def figures(log, cell):
    """The figures of one run: the greatest current of each state and X's worst share of VDDH."""
    found = {}
    count = float(B.printed(log, "points"))
    if count != points():
        raise B.BenchError(f"the sweep ran {count:g} points, not {points()}")
    for figure in FIGURES:
        name = f"{B.prefix(cell)}_{figure}"
        value = float(B.printed(log, name))
        if not math.isfinite(value):
            raise B.BenchError(f"{name} = {value} is not a finite number")
        found[figure] = value
    return found


def holds(found):
    """X stays within SHARE of its rail over the whole sweep in both states."""
    return found["x_high"] >= 1 - SHARE and found["x_low"] <= SHARE


def worst(runs):
    """(current, process, state) of the greatest current over {process: figures}; fails on none."""
    if not runs:
        raise B.BenchError("no process was run")
    return max((found[f"iddh_{state}_na"], process, state) for process, found in runs.items()
               for state in ("a0", "a1"))


def main():
    try:
        folder, header, netlist = B.environment()
        cell = B.converter(netlist)
        runs = {}
        for process in PROCESSES:
            log = B.simulate(folder / f"hot_{process}", deck(header, netlist, cell, process))
            found = figures(log, cell)
            if not holds(found):
                raise B.BenchError(f"{cell} does not hold X at mos_{process}: lowest high {found['x_high']:.3f}, "
                                   f"highest low {found['x_low']:.3f} of VDDH")
            runs[process] = found
            print(f"* mos_{process} {TEMP} C VDDH {VDDH} V: A = 0 {found['iddh_a0_na']:.4g} nA, "
                  f"A = 1 {found['iddh_a1_na']:.4g} nA")
        current, process, state = worst(runs)
        print(f"* greatest at mos_{process}, A = {state[1]}")
        print(f"{B.prefix(cell)}_iddh_hot_na = {current:.6g}")
    except KeyError as error:
        sys.exit(f"lsup_hot: {error.args[0]}")
    except (B.BenchError, OSError, ValueError) as error:
        sys.exit(f"lsup_hot: {error}")


if __name__ == "__main__":
    main()
