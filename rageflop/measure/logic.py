"""Stored state, side levels and outcome of each constraint probe, from the cell catalogue's state groups."""
import itertools
import re
from dataclasses import dataclass

from .. import cells

BEFORE = ("setup", "recovery")
AFTER = ("hold", "removal")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")


class LogicError(ValueError):
    pass


# Liberty expressions in three-valued logic: 0, 1 or None for unknown

def tokens(expression):
    found, position = [], 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"expression {expression!r} does not read at {text[position:]!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    if not found:
        raise LogicError("expression is empty")
    return found


def evaluate(expression, levels):
    """Value of a Liberty expression over pin and state levels; a name missing from levels is an error."""
    words = tokens(expression)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take(expected=None):
        nonlocal position
        word = peek()
        if word is None or (expected and word != expected):
            raise LogicError(f"expression {expression!r}: expected {expected or 'more'} at word {position + 1}")
        position += 1
        return word

    def either():
        value = both()
        while peek() == "|":
            take("|")
            other = both()
            value = 1 if 1 in (value, other) else (None if None in (value, other) else 0)
        return value

    def both():
        value = single()
        while peek() == "&":
            take("&")
            other = single()
            value = 0 if 0 in (value, other) else (None if None in (value, other) else 1)
        return value

    def single():
        word = take()
        if word == "!":
            value = single()
            return None if value is None else 1 - value
        if word == "(":
            value = either()
            take(")")
            return value
        if word in ("&", "|", ")"):
            raise LogicError(f"expression {expression!r}: {word!r} at word {position}")
        if word not in levels:
            raise LogicError(f"expression {expression!r} names {word}, which has no level")
        return levels[word]

    value = either()
    if peek() is not None:
        raise LogicError(f"expression {expression!r}: {peek()!r} after the end at word {position + 1}")
    return value


# what the state element does

def flop_capture(cell, levels, stored):
    """Q after a clock edge of a flop, with the clear pin of the state group read first."""
    state = cell.state
    clear = state.get("clear")
    if clear:
        cleared = evaluate(clear, levels)
        if cleared == 1:
            return 0
        if cleared is None:
            return None
    return evaluate(state["next_state"], {**levels, state["names"][0]: stored})


def open_level(cell):
    """Level of the related pin that opens a latch or the clock gate's latch."""
    state = cell.state
    if state["kind"] == "latch":
        for level in (0, 1):
            if evaluate(state["enable"], {cell.clock: level}) == 1:
                return level
        raise LogicError(f"{cell.full_name}: enable {state['enable']} opens at no level of {cell.clock}")
    if state["kind"] == "clock_gate" and state["integrated"] == "latch_posedge":
        return 0
    raise LogicError(f"{cell.full_name}: state kind {state['kind']} has no latch that opens")


def gate_enable(cell):
    """The clock gate's enable: its one input besides the clock."""
    others = [pin for pin in cell.inputs if pin != cell.clock]
    if len(others) != 1:
        raise LogicError(f"{cell.full_name}: a clock gate needs one enable input, it has {others}")
    return others[0]


def closing_outcome(cell, levels, stored):
    """The output after the related edge: a flop's capture, or what a latch holds as it closes."""
    kind = cell.state["kind"]
    if kind == "ff":
        return flop_capture(cell, levels, stored)
    if kind == "latch":
        return evaluate(cell.state["data_in"], levels)
    if kind == "clock_gate":
        internal = cell.state["internal"]
        return evaluate(cell.functions[cell.outputs[0]], {cell.clock: 1, internal: levels[gate_enable(cell)]})
    raise LogicError(f"{cell.full_name}: no constraint layout for state kind {kind}")


def transparent_output(cell, levels):
    """The output of an open latch or clock gate."""
    kind = cell.state["kind"]
    if kind == "latch":
        return evaluate(cell.state["data_in"], levels)
    internal = cell.state["internal"]
    return evaluate(cell.functions[cell.outputs[0]], {cell.clock: 0, internal: levels[gate_enable(cell)]})


def resolved(side, stored):
    return {pin: 1 - stored if level == cells.TOGGLE else level for pin, level in side.items()}


def load_levels(cell, levels, stored):
    """Input levels under which the state element takes the stored value, from a flop's preset clock
    pulse or from a latch that is open and then closes: the measured levels with the fewest pins
    changed, the earlier inputs of the catalogue first."""
    inputs = [pin for pin in cell.inputs if pin != cell.clock]
    for size in range(len(inputs) + 1):
        for changed in itertools.combinations(inputs, size):
            trial = {pin: 1 - levels[pin] if pin in changed else levels[pin] for pin in inputs}
            if closing_outcome(cell, trial, None) == stored:
                return trial
    raise LogicError(f"{cell.full_name}: no input levels store {stored}")


def edge_levels(edge):
    """(old, new) level of a pin making this edge."""
    return (0, 1) if edge == "rise" else (1, 0)


def cleared(cell, levels):
    """Whether the flop's clear pin holds its state at 0 under these input levels."""
    clear = cell.state.get("clear")
    return cell.state["kind"] == "ff" and bool(clear) and evaluate(clear, levels) == 1


def closes_on_rise(cell):
    if cell.state["kind"] == "ff":
        return evaluate(cell.state["clocked_on"], {cell.clock: 1}) == 1
    return open_level(cell) == 0


@dataclass(frozen=True)
class Plan:
    """One stored value of a constraint probe.

    levels holds the other inputs during the measured edges (without a flop's clock), load the levels
    under which the state element takes the stored value (None where a latch stays open with the
    measured levels up to the related edge), and final the output level that a pass leaves. passing
    is the level of the measured pin that the related edge must see for a pass, criterion the pass
    criterion of this stored value, and side the index of the arc's side state."""
    stored: int
    final: int
    levels: dict
    load: dict
    passing: int = None
    criterion: str = cells.CAPTURE
    side: int = 0


def side_levels(cell, arc, side, stored, leave):
    side = resolved(side, stored)
    levels = {pin: side.get(pin) for pin in cell.inputs if pin not in leave}
    unset = sorted(pin for pin, level in levels.items() if level is None)
    if unset:
        raise LogicError(f"{cell.full_name} {arc.group}: the side holds no level for {', '.join(unset)}")
    return levels


def clocked_plans(cell, arc, edge):
    """Every side state and stored value under which the arc's pin decides the outcome of its related
    edge as the criterion needs: a capture changes the output, a still output keeps it."""
    if cell.state is None:
        raise LogicError(f"{cell.full_name} has no state group, so no clocked constraint")
    if arc.kind not in BEFORE + AFTER:
        raise LogicError(f"{cell.full_name} {arc.pin}: {arc.timing_type} is not a clocked constraint")
    if arc.related_pin != cell.clock or not arc.timing_type.endswith("_rising") or not closes_on_rise(cell):
        raise LogicError(f"{cell.full_name} {arc.pin} {arc.timing_type}: only constraints against a rising "
                         f"{cell.clock} that captures or closes are laid out")
    criterion = arc.criteria[edge]
    old, new = edge_levels(edge)
    passing = new if arc.kind in BEFORE else old
    plans = []
    for (index, side), stored in itertools.product(enumerate(arc.sides), (0, 1)):
        levels = side_levels(cell, arc, side, stored, (cell.clock, arc.pin))
        outcome = {level: closing_outcome(cell, {**levels, arc.pin: level}, stored) for level in (0, 1)}
        final = 1 - stored if criterion == cells.CAPTURE else stored
        if outcome[passing] != final or outcome[1 - passing] != 1 - final:
            continue
        before = {**levels, arc.pin: old}
        if cell.state["kind"] == "ff":
            load = load_levels(cell, before, stored)
        elif transparent_output(cell, before) == stored:
            load = None
        else:
            continue
        plans.append(Plan(stored, final, levels, load, passing, criterion, index))
    if not plans:
        raise LogicError(f"{cell.full_name} {arc.group} {edge}: no stored value lets {arc.pin} decide the "
                         f"{criterion} outcome with the side {arc.side}")
    return plans


def width_plans(cell, arc, edge):
    """Every stored value that a pulse of the arc's pin changes (rise: a high pulse, fall: a low one)."""
    if arc.kind != "width" or arc.related_pin != arc.pin:
        raise LogicError(f"{cell.full_name} {arc.pin}: {arc.timing_type} is not a pulse width of the pin itself")
    if arc.criteria[edge] != cells.CAPTURE:
        raise LogicError(f"{cell.full_name} {arc.group} {edge}: pulse widths are searched by capture alone")
    base = 0 if edge == "rise" else 1
    kind = cell.state["kind"]
    plans = []
    for (index, side), stored in itertools.product(enumerate(arc.sides), (0, 1)):
        levels = side_levels(cell, arc, side, stored, (arc.pin,))
        if kind == "ff" and arc.pin == cell.clock:
            if not closes_on_rise(cell):
                raise LogicError(f"{cell.full_name}: only flops that capture on the rising clock are laid out")
            after = flop_capture(cell, levels, stored)
            load = load_levels(cell, levels, stored)
        elif kind == "ff":
            # a pulse on the clear pin, with the clock held low
            data = {pin: level for pin, level in levels.items() if pin != cell.clock}
            clear = cell.state.get("clear")
            if (levels.get(cell.clock) != 0 or not clear or evaluate(clear, {**data, arc.pin: base}) != 0
                    or evaluate(clear, {**data, arc.pin: 1 - base}) != 1):
                raise LogicError(f"{cell.full_name} {arc.group} {edge}: only a pulse that asserts the clear "
                                 f"with {cell.clock} held at 0 is laid out")
            after = 0
            load = load_levels(cell, {**data, arc.pin: base}, stored)
        else:
            if arc.pin != cell.clock or base == open_level(cell) or open_level(cell) != 0:
                raise LogicError(f"{cell.full_name} {arc.group} {edge}: only a low pulse that opens the latch "
                                 f"of {cell.clock} is laid out")
            after = transparent_output(cell, levels) if kind == "latch" else None
            load = load_levels(cell, levels, stored)
        if kind == "clock_gate":
            plan = clock_gate_width_plan(cell, levels, load, stored, index)
        else:
            plan = Plan(stored, 1 - stored, levels, load, side=index) if after == 1 - stored else None
        if plan:
            plans.append(plan)
    if not plans:
        raise LogicError(f"{cell.full_name} {arc.group} {edge}: no stored value that the pulse changes "
                         f"with the side {arc.side}")
    return plans


def clock_gate_width_plan(cell, levels, load, stored, side):
    """The plan of a clock gate's low clock pulse that changes the stored M0, or None.

    GCLK rises at the pulse's second edge where the open latch takes an enable of 1 (a capture). Where
    it takes a 0 from a stored 1, GCLK falls with the clock at the first edge, and the pulse must be long
    enough that GCLK stays low after the second edge (still)."""
    if levels[gate_enable(cell)] == stored:
        return None
    output, internal = cell.outputs[0], cell.state["internal"]
    before = evaluate(cell.functions[output], {cell.clock: 1, internal: stored})
    during = transparent_output(cell, levels)
    after = closing_outcome(cell, levels, stored)
    if after != during:
        return Plan(stored, after, levels, load, side=side)
    if after != before:
        return Plan(stored, after, levels, load, criterion=cells.STILL, side=side)
    return None
