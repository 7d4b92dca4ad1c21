"""Levels that make each cell of a timed path pass the reported edge, from the catalogue's functions."""
import itertools
import re

from .. import cells
from .design import PathError

LEVELS = {"rise": (0, 1), "fall": (1, 0)}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


# Liberty functions: ! and ' invert, then ^, then & (or * or a space), then | (or +)

def _tokens(function):
    found = []
    for match in TOKEN.finditer(function):
        name, constant, mark = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif mark:
            found.append(("mark", mark))
    return found


class _Parser:
    def __init__(self, function, levels):
        self.function = function
        self.tokens = _tokens(function)
        self.index = 0
        self.levels = levels

    def fail(self, message):
        raise PathError(f"function '{self.function}': {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def expression(self):
        value = self.product()
        while self.peek() in (("mark", "|"), ("mark", "+")):
            self.take()
            value |= self.product()
        return value

    def product(self):
        value = self.exclusive()
        while True:
            kind, text = self.peek()
            if (kind, text) in (("mark", "&"), ("mark", "*")):
                self.take()
            elif kind not in ("name", "constant") and (kind, text) not in (("mark", "!"), ("mark", "(")):
                return value
            value &= self.exclusive()

    def exclusive(self):
        value = self.factor()
        while self.peek() == ("mark", "^"):
            self.take()
            value ^= self.factor()
        return value

    def factor(self):
        kind, text = self.take()
        if (kind, text) == ("mark", "!"):
            value = 1 - self.factor()
        elif (kind, text) == ("mark", "("):
            value = self.expression()
            if self.take() != ("mark", ")"):
                self.fail("a parenthesis is not closed")
        elif kind == "name":
            if text not in self.levels:
                self.fail(f"pin {text} has no level")
            value = self.levels[text]
        elif kind == "constant":
            value = text
        else:
            self.fail(f"unexpected '{text}'" if text else "it ends early")
        while self.peek() == ("mark", "'"):
            self.take()
            value = 1 - value
        return value

    def parse(self):
        value = self.expression()
        if self.index != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return value


def evaluate(function, levels):
    """Value of a Liberty function with every pin at a level of 0 or 1."""
    return _Parser(function, levels).parse()


def _edge_levels(edge, what):
    if edge not in LEVELS:
        raise PathError(f"{what} edge {edge!r} is neither rise nor fall")
    return LEVELS[edge]


def sensitising_states(cell_name, pin, output, input_edge, output_edge):
    """Every level of the other inputs under which the pin's edge makes the output's edge."""
    cell = cells.cell(cell_name)
    if cell.state is not None:
        raise PathError(f"{cell.full_name} is not a combinational cell")
    if pin not in cell.inputs or output not in cell.outputs:
        raise PathError(f"{cell.full_name} has no arc from {pin} to {output}")
    before, after = _edge_levels(input_edge, f"{pin}")
    wanted = _edge_levels(output_edge, f"{output}")
    others = [name for name in cell.inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        made = (evaluate(cell.functions[output], {**side, pin: before}),
                evaluate(cell.functions[output], {**side, pin: after}))
        if made == wanted:
            states.append(side)
    return states


def side_levels(cell_name, pin, output, input_edge, output_edge, fixed=None):
    """Levels of the other inputs that sensitise the arc, the first in level order where several do.

    fixed holds inputs whose level the netlist sets (a pin tied to a constant)."""
    fixed = fixed or {}
    states = sensitising_states(cell_name, pin, output, input_edge, output_edge)
    allowed = [side for side in states if all(side[name] == level for name, level in fixed.items())]
    if not allowed:
        tied = "".join(f", {name} tied to {level}" for name, level in sorted(fixed.items()))
        raise PathError(f"no level of the other inputs of {cells.cell(cell_name).full_name} makes {pin} "
                        f"{input_edge} give {output} {output_edge}{tied}")
    return allowed[0]


def load_levels(cell_name, pin):
    """Levels of the other inputs of a fan-out cell that loads a net with its pin.

    A combinational cell's other inputs let the pin reach its output, as on a path. A clocked cell
    holds its clock low and its data at 0, with the side levels of its clock arc elsewhere."""
    cell = cells.cell(cell_name)
    if pin not in cell.inputs:
        raise PathError(f"{cell.full_name} has no input {pin}")
    if cell.state is None:
        output = cell.outputs[0]
        others = [name for name in cell.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            if evaluate(cell.functions[output], {**side, pin: 0}) != evaluate(cell.functions[output], {**side, pin: 1}):
                return side
        raise PathError(f"{cell.full_name} pin {pin} never reaches {output}")
    levels = {}
    for arc in cell.delay_arcs:
        if arc.related_pin == cell.clock:
            for name, level in arc.sides[0].items():
                levels[name] = 0 if level == cells.TOGGLE else level
    levels[cell.clock] = 0
    levels = {name: level for name, level in levels.items() if name != pin}
    missing = sorted(set(cell.inputs) - {pin} - set(levels))
    if missing:
        raise PathError(f"{cell.full_name}: no level for {', '.join(missing)} of a load")
    return levels
