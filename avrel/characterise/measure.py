# ==============================================================================
# measure.py  Delay, slew, energy, capacitance and leakage from ngspice
# ==============================================================================

import math
import re

import numpy as np

# thresholds as shares of the swing: slew lower, delay, slew upper
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# an output must start and end within this share of its rails
SETTLED = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, volts, level, edge):
    """The times at which volts passes level upwards (edge 1) or downwards (edge 0), interpolated."""
    over = (volts - level) * (1 if edge else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return list(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def edge(waves, pin, rail, edge, at):
    """(delay from time at, 20 % to 80 % slew) of an output edge that swings from 0 to rail, by its last crossings."""
    time, volts = waves["time"], waves[f"v({pin.lower()})"]
    start, end = (volts[0], volts[-1]) if edge else (rail - volts[0], rail - volts[-1])
    if start > SETTLED * rail:
        raise MeasureError(f"{pin} starts {volts[0]:.4g} V, beyond {SETTLED:.0%} of its swing from its {'low' if edge else 'high'} rail")
    if end < (1 - SETTLED) * rail:
        raise MeasureError(f"{pin} ends at {volts[-1]:.4g} V, short of {1 - SETTLED:.0%} of its swing")
    found = {}
    for name, share in (("lower", LOWER), ("middle", MIDDLE), ("upper", UPPER)):
        times = crossings(time, volts, share * rail, edge)
        if not times:
            raise MeasureError(f"{pin} never crosses {share:.0%} of its swing")
        found[name] = times[-1]
    return found["middle"] - at, abs(found["upper"] - found["lower"])


def charge(waves, column):
    """The charge that a source delivered, less its standing current at the end."""
    amperes = -waves[column]
    amperes = amperes - amperes[-1]
    return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(waves["time"])))


def energy(waves, supplies, load, rail, rising):
    """Internal energy of an output edge: all that the supplies give, less the load's C V^2 on a rising edge."""
    drawn = sum(volts * charge(waves, f"i(v{port.lower()})") for port, volts in supplies.items())
    return drawn - load * rail ** 2 if rising else drawn


def capacitance(waves, pin, swing):
    """Charge over swing of an input's source."""
    return abs(charge(waves, f"i(v{pin.lower()})")) / swing


def slowest(results):
    """The result of greatest delay; the first of equals."""
    if not results:
        raise MeasureError("no side state was measured")
    return max(results, key=lambda result: result["delay"])


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def printed(log, name):
    """The one number printed as 'name = value'."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise MeasureError(f"{name} is printed {len(values)} times, not once")
    if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
        raise MeasureError(f"{name} = {values[0]} is not a number")
    return float(values[0])


def leakage(log, at, outputs, rails):
    """The supplies' power in state at, whose outputs must hold their levels."""
    for pin, level in outputs.items():
        volts = printed(log, f"out{at}_{pin.lower()}")
        if abs(volts - level * rails[pin]) > SETTLED * rails[pin]:
            raise MeasureError(f"{pin} is at {volts:.4g} V in the operating point, not at its level {level}")
    return printed(log, f"power{at}")
