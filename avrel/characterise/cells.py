# ==============================================================================
# cells.py  Functions, supplies and arcs of the characterised cells
# ==============================================================================

import dataclasses
import itertools
import re

SUPPLIES = ("VDD", "VDDH", "VSS")


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name:    str
    inputs:  dict   # pin: its supply
    outputs: dict   # pin: (Liberty function, its supply)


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

    @property
    def moved(self):
        """The input edge that makes the output edge."""
        return self.edge if self.sense == "positive_unate" else 1 - self.edge

    @property
    def name(self):
        return f"{self.related}-{self.pin}/{'rise' if self.edge else 'fall'}" + (f"/{self.when}" if self.when else "")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

CELLS = {cell.name: cell for cell in (
    Cell("avr_inv_x1",       {"A": "VDD"}, {"Y": ("!A", "VDD")}),
    Cell("avr_tie",          {},           {"HI": ("1", "VDD"), "LO": ("0", "VDD")}),
    Cell("avr_lsup_x1",      {"A": "VDD"}, {"X": ("A", "VDDH")}),
    Cell("avr_lsup_dcvs_x1", {"A": "VDD"}, {"X": ("A", "VDDH")}),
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
    """[(input levels, output levels, Liberty when)] of every input vector."""
    found = []
    for levels in vectors(list(cell.inputs)):
        outputs = {pin: evaluate(function, levels) for pin, (function, _) in cell.outputs.items()}
        when = "&".join(literal(pin, level) for pin, level in (levels | outputs).items()) if cell.inputs else ""
        found.append((levels, outputs, when))
    return found
