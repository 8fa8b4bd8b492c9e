# ==============================================================================
# cells.py  Functions, supplies and arcs of the characterised cells
# ==============================================================================

import dataclasses
import itertools
import re
import typing

SUPPLIES = ("VDD", "VDDH", "VSS")


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name:    str
    inputs:  dict   # pin: its supply
    outputs: dict   # pin: (Liberty function of inputs and nodes, its supply)
    nodes:   dict = dataclasses.field(default_factory=dict)   # internal node: its next state


@dataclasses.dataclass(frozen=True)
class Arc:
    """One input to one output edge, over the side states that make it."""

    cell:    str
    related: str
    pin:     str
    sense:   str    # positive_unate or negative_unate
    edge:    int    # edge of the output: 1 rise, 0 fall
    sides:   tuple  # ({other input: level}, ...)
    when:    str = ""
    stored:  tuple = ()   # ({node: level}, ...) before the edge, one for each side state

    @property
    def starts(self):
        """(side state, stored state) pairs before the edge."""
        return list(zip(self.sides, self.stored or ({},) * len(self.sides)))

    @property
    def moved(self):
        """The input edge that makes the output edge."""
        return self.edge if self.sense == "positive_unate" else 1 - self.edge

    @property
    def name(self):
        return f"{self.related}-{self.pin}/{'rise' if self.edge else 'fall'}" + (f"/{self.when}" if self.when else "")


class State(typing.NamedTuple):
    """One stable state of a cell, for its leakage."""

    levels:  dict   # input: level
    outputs: dict   # output: level
    when:    str
    stored:  dict   # internal node: level
    written: dict   # input levels that write the stored state first, or None where levels set it


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

CELLS = {cell.name: cell for cell in (
    Cell("avr_inv_x1",       {"A": "VDD"}, {"Y": ("!A", "VDD")}),
    Cell("avr_tie",          {},           {"HI": ("1", "VDD"), "LO": ("0", "VDD")}),
    Cell("avr_lsup_x1",      {"A": "VDD"}, {"X": ("A", "VDDH")}),
    Cell("avr_lsup_dcvs_x1", {"A": "VDD"}, {"X": ("A", "VDDH")}),
    Cell("avr_c2_x1",        {"A": "VDD", "B": "VDD"}, {"Y": ("IQ", "VDD")}, {"IQ": "A&B|IQ&(A|B)"}),
    Cell("avr_buf_x2",       {"A": "VDD"}, {"X": ("A", "VDD")}),
)}


# ------------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def _tokens(text):
    found, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        name, constant, symbol = match.groups()
        if symbol and symbol not in "!'&*|+^()":
            raise CellError(f"function {text!r}: {symbol!r} is no operator")
        found.append(name and ("name", name) or constant and ("constant", int(constant)) or ("symbol", symbol))
        at = match.end()
    return found


def names(text):
    """The pin and node names that a function reads."""
    return [value for kind, value in _tokens(text) if kind == "name"]


def evaluate(text, levels):
    """The level of a Liberty function (! ' & * | + ^ and brackets) at {pin: 0 or 1}."""
    tokens, at = _tokens(text), 0

    def peek():
        return tokens[at] if at < len(tokens) else ("end", None)

    def take(kind, value=None):
        nonlocal at
        token = peek()
        if token[0] != kind or value is not None and token[1] != value:
            raise CellError(f"function {text!r}: unexpected {token[1] or 'end'}")
        at += 1
        return token[1]

    def either():
        value = both()
        while peek() in (("symbol", "|"), ("symbol", "+")):
            take("symbol")
            value |= both()
        return value

    def both():
        value = differ()
        while peek() in (("symbol", "&"), ("symbol", "*")):
            take("symbol")
            value &= differ()
        return value

    def differ():
        value = single()
        while peek() == ("symbol", "^"):
            take("symbol")
            value ^= single()
        return value

    def single():
        kind, value = peek()
        if (kind, value) == ("symbol", "!"):
            take("symbol")
            level = 1 - single()
        elif (kind, value) == ("symbol", "("):
            take("symbol")
            level = either()
            take("symbol", ")")
        elif kind == "constant":
            level = take("constant")
        elif kind == "name":
            name = take("name")
            if name not in levels:
                raise CellError(f"function {text!r}: {name} is no input")
            level = levels[name]
        else:
            raise CellError(f"function {text!r}: unexpected {value or 'end'}")
        while peek() == ("symbol", "'"):
            take("symbol")
            level = 1 - level
        return level

    level = either()
    if at != len(tokens):
        raise CellError(f"function {text!r}: unexpected {tokens[at][1]}")
    return level


# ------------------------------------------------------------------------------
# Arcs and states
# ------------------------------------------------------------------------------

def vectors(pins):
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def literal(pin, level):
    return pin if level else f"!{pin}"


def arcs(cell):
    """Every arc of the cell; a pin that is unate one way in some side states and the other in others gets one arc per side state."""
    if cell.nodes:
        return stored_arcs(cell)
    found = []
    for pin, (function, _) in cell.outputs.items():
        for related in cell.inputs:
            others = [other for other in cell.inputs if other != related]
            senses = {"positive_unate": [], "negative_unate": []}
            for side in vectors(others):
                low, high = (evaluate(function, side | {related: level}) for level in (0, 1))
                if low != high:
                    senses["positive_unate" if high else "negative_unate"].append(side)
            split = all(senses.values())
            for sense, sides in senses.items():
                groups = [[side] for side in sides] if split else [sides] * bool(sides)
                for group in groups:
                    when = "&".join(literal(other, level) for other, level in group[0].items()) if split else ""
                    found += [Arc(cell.name, related, pin, sense, edge, tuple(group), when) for edge in (1, 0)]
    return found


def states(cell):
    """[State] of every input vector and every internal state that holds at it."""
    found = []
    for levels in vectors(list(cell.inputs)):
        for stored in stable(cell, levels):
            outputs = {pin: evaluate(function, levels | stored) for pin, (function, _) in cell.outputs.items()}
            when = "&".join(literal(pin, level) for pin, level in (levels | outputs).items()) if cell.inputs else ""
            found.append(State(levels, outputs, when, stored, writer(cell, levels, stored)))
    whens = [state.when for state in found]
    if len(set(whens)) < len(whens):
        raise CellError(f"{cell.name}: two stable states have the same inputs and outputs, so no when tells them apart")
    return found


# ------------------------------------------------------------------------------
# Stored state
# ------------------------------------------------------------------------------

def following(cell, levels, stored):
    """The internal state one step after stored at the input levels."""
    return {node: evaluate(function, levels | stored) for node, function in cell.nodes.items()}


def settled(cell, levels, stored):
    """The internal state that the nodes reach from stored at the input levels."""
    for _ in range(2 ** len(cell.nodes)):
        after = following(cell, levels, stored)
        if after == stored:
            return stored
        stored = after
    raise CellError(f"{cell.name}: its nodes never settle at {levels}")


def stable(cell, levels):
    """Every internal state that holds at the input levels; [{}] for a cell without nodes."""
    found = [stored for stored in vectors(list(cell.nodes)) if following(cell, levels, stored) == stored]
    if not found:
        raise CellError(f"{cell.name}: no internal state holds at {levels}")
    return found


def forced(cell, levels):
    """The internal state that the input levels set from any state before, or None where it depends on that state."""
    found = [settled(cell, levels, stored) for stored in vectors(list(cell.nodes))]
    return found[0] if all(state == found[0] for state in found) else None


def writer(cell, levels, stored):
    """The input vector nearest to levels that sets stored from any state; None where levels set it themselves."""
    if forced(cell, levels) == stored:
        return None
    writers = [vector for vector in vectors(list(cell.inputs)) if forced(cell, vector) == stored]
    if not writers:
        raise CellError(f"{cell.name}: no input vector sets {stored}")
    return min(writers, key=lambda vector: sum(vector[pin] != levels[pin] for pin in vector))


def stored_arcs(cell):
    """The arcs of a cell with internal nodes, one for each output edge and side state, from every stable state before it."""
    found = []
    for pin, (function, _) in cell.outputs.items():
        for related in cell.inputs:
            others = [other for other in cell.inputs if other != related]
            edges = {}
            for side in vectors(others):
                for level in (0, 1):
                    before, after = side | {related: level}, side | {related: 1 - level}
                    for stored in stable(cell, before):
                        old = evaluate(function, before | stored)
                        new = evaluate(function, after | settled(cell, after, stored))
                        if old != new:
                            sense = "positive_unate" if new == 1 - level else "negative_unate"
                            edges.setdefault((sense, new), {}).setdefault(tuple(side.items()), []).append(stored)
            for sense in ("positive_unate", "negative_unate"):
                for edge in (1, 0):
                    for side, stored in edges.get((sense, edge), {}).items():
                        when = "&".join(literal(other, level) for other, level in side)
                        found.append(Arc(cell.name, related, pin, sense, edge, (dict(side),) * len(stored), when, tuple(stored)))
    return found


def statetable(cell):
    """The rows of the Liberty statetable of the nodes, one or more for each input vector."""
    rows, blank = [], " ".join("-" for _ in cell.nodes)

    def word(state):
        return " ".join("LH"[level] for level in state.values())

    for levels in vectors(list(cell.inputs)):
        inputs = word(levels)
        nexts = [(stored, following(cell, levels, stored)) for stored in vectors(list(cell.nodes))]
        if all(after == nexts[0][1] for _, after in nexts):
            rows.append(f"{inputs} : {blank} : {word(nexts[0][1])}")
        elif all(after == stored for stored, after in nexts):
            rows.append(f"{inputs} : {blank} : {' '.join('N' for _ in cell.nodes)}")
        else:
            rows += [f"{inputs} : {word(stored)} : {word(after)}" for stored, after in nexts]
    return rows
