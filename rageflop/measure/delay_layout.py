"""Bench plans and event layouts of the delay bench: side states, held and still pins, input edges."""
import itertools
from dataclasses import dataclass, field, replace

from .. import cells
from ..ageing import corners
from ..spice import switch
from .bench import LOADS_PF, NS, SLEWS_NS, CharacterizationError
from .stimulus import EDGES, Thresholds, Waveform

CLOCKED = ("rising_edge", "falling_edge")
ASYNCHRONOUS = ("clear", "preset")

# Edges that only set a bench's state are not measured, so they run at the smallest grid slew.
SET_SLEW_NS = SLEWS_NS[0]
SET_GAP_S = 0.5e-9
# A still event's window runs this long past its input ramp.
STILL_TAIL_S = 0.4e-9
# A bench ends this long after its last measured window.
END_TAIL_S = 0.1e-9


def settle_time(load_pf):
    """Room for a flop's output to settle after a clock edge at the given load."""
    return 0.8 * NS + 22 * NS * load_pf


def gate_settle_time(load_pf):
    """Room for a gate's output to settle. The path set's xor2_1 drives 120 fF with a 20% to 80% time
    of about 2.4 ns, so its output takes several times longer to reach the rail than a flop's."""
    return 0.8 * NS + 70 * NS * load_pf


def edge_of(value):
    return "rise" if value else "fall"


def label(pin, edge):
    return f"{pin.lower()}_{edge}"


# bench plan

@dataclass(frozen=True)
class Plan:
    """One transient per grid point: arc number arc of the cell in one of its side states."""
    name: str
    arc: int
    side: int
    kind: str
    levels: tuple
    still: tuple = ()
    extras: tuple = ()


def toggled_pin(cell, arc, side):
    pins = [pin for pin, level in side.items() if level == cells.TOGGLE]
    if len(pins) != 1:
        raise CharacterizationError(f"{cell.full_name}: the {arc.timing_type} arc from {arc.related_pin} holds "
                                    f"{len(pins)} toggled pins in side state {side}, not one")
    return pins[0]


def side_levels(cell, arc, side):
    """Every input's level in a side state, with the toggled pin at 0 and the related pin left out."""
    unknown = sorted(set(side) - set(cell.inputs))
    if unknown:
        raise CharacterizationError(f"{cell.full_name}: side state {side} names {unknown[0]}, not an input")
    levels = {}
    for pin in cell.inputs:
        if pin == arc.related_pin:
            continue
        level = side.get(pin, 0)
        if level == cells.TOGGLE:
            level = 0
        elif level not in (0, 1):
            raise CharacterizationError(f"{cell.full_name}: side level {pin} = {level!r} is neither 0 nor 1")
        levels[pin] = level
    return levels


def still_levels(model, cell, arc, levels):
    """Side levels under which the related pin's edges leave every output still, reached one pin at a
    time from the sensitised state with the related pin low; () when no such levels exist."""
    related = arc.related_pin
    others = [pin for pin in cell.inputs if pin != related]
    start = dict(levels, **{related: 0})
    for candidate in itertools.product((0, 1), repeat=len(others)):
        target = dict(zip(others, candidate))
        if target == {pin: start[pin] for pin in others}:
            continue
        try:
            values = model.settle(start)
            current = dict(start)
            for pin in others:
                if current[pin] != target[pin]:
                    current[pin] = target[pin]
                    values = model.settle(current, values)
            outputs = [values[pin] for pin in cell.outputs]
            still = None not in outputs
            for level in (1, 0):
                current[related] = level
                values = model.settle(current, values)
                still = still and [values[pin] for pin in cell.outputs] == outputs
        except switch.SwitchError:
            continue
        if still:
            return tuple((pin, target[pin]) for pin in others)
    return ()


def still_pins(model, cell, arc, plan):
    """Inputs other than the arc's own whose flip and return at the end of the bench leave every output
    still, each tried in input order from the state that the ones before it leave."""
    layout = lay_out(cell, plan, SET_SLEW_NS, LOADS_PF[0], Thresholds())
    current = dict(layout.levels)
    values = model.settle(current, label=plan.name)
    for _, pin, value in sorted(layout.steps):
        current[pin] = value
        values = model.settle(current, values, plan.name)
    moved = {arc.related_pin}
    if plan.kind == "clocked":
        moved.add(toggled_pin(cell, arc, arc.sides[plan.side]))
    pins = []
    for pin in cell.inputs:
        if pin in moved:
            continue
        outputs = [values[output] for output in cell.outputs]
        trial = dict(current)
        trial_values = values
        still = None not in outputs
        for level in (1 - current[pin], current[pin]):
            trial[pin] = level
            try:
                trial_values = model.settle(trial, trial_values, plan.name)
            except switch.SwitchError:
                still = False
                break
            still = still and [trial_values[output] for output in cell.outputs] == outputs
        if still:
            pins.append(pin)
            values = trial_values
    return tuple(pins)


def plan_benches(cell, model):
    plans = []
    for number, arc in enumerate(cell.delay_arcs):
        for index, side in enumerate(arc.sides):
            levels = side_levels(cell, arc, side)
            if arc.timing_type in CLOCKED:
                kind = "clocked"
                toggled_pin(cell, arc, side)
            elif arc.timing_type in ASYNCHRONOUS:
                kind = "clear"
                if len(arc.edges) != 1:
                    raise CharacterizationError(f"{cell.full_name}: the {arc.timing_type} arc from "
                                                f"{arc.related_pin} must have one output edge")
            elif arc.timing_type == "combinational":
                kind = "combinational"
            else:
                raise CharacterizationError(f"{cell.full_name}: no delay bench for timing_type {arc.timing_type}")
            still = still_levels(model, cell, arc, levels) if kind == "combinational" else ()
            plan = Plan(f"a{number}s{index}", number, index, kind, tuple(levels.items()), still)
            if kind != "clear":
                plan = replace(plan, extras=still_pins(model, cell, arc, plan))
            plans.append(plan)
    if not plans:
        raise CharacterizationError(f"{cell.full_name} has no delay arc")
    return plans


# layout

@dataclass
class Event:
    """An input edge whose supply energy and input charge are measured. With output set, the arc's
    output makes that edge and its delay and slew are measured too; with output None it stays still."""
    label: str
    pin: str
    edge: str
    time: float
    start: float
    window: float
    ramp: float
    output: str = None


@dataclass
class Layout:
    cell: cells.Cell
    output: str
    levels: dict
    thresholds: object
    waves: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    events: list = field(default_factory=list)
    stop: float = 0.0

    def __post_init__(self):
        self.waves = {pin: Waveform(self.levels[pin], corners.VDD, self.thresholds) for pin in self.cell.inputs}

    def edge(self, pin, time, value, slew):
        start, _ = self.waves[pin].edge(time, value, slew)
        self.steps.append((time, pin, value))
        return start

    def event(self, pin, time, value, slew, window, output=None):
        start = self.edge(pin, time, value, slew)
        name = label(self.output, output) if output else label(pin, edge_of(value))
        ramp = self.thresholds.ramp(slew, edge_of(value))
        self.events.append(Event(name, pin, edge_of(value), time, start, window, ramp, output))
        return start

    def still(self, pin, time, value, slew):
        window = self.thresholds.ramp(slew, edge_of(value)) + STILL_TAIL_S
        return self.event(pin, time, value, slew, window)

    def window_end(self):
        return max(event.start - 0.02 * NS + event.window for event in self.events)

    def end_after_windows(self):
        self.stop = self.window_end() + END_TAIL_S

    def pwl(self):
        """Every input's waveform; a pin without edges holds its level to the end."""
        result = {}
        for pin, wave in self.waves.items():
            text = wave.pwl()
            if not wave.edges:
                text += f" {self.stop:.6e} {wave.level * corners.VDD:g}"
            result[pin.lower()] = text
        return result


def output_sense(arc, input_edge):
    if arc.timing_sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    return input_edge


def clocked_layout(cell, arc, plan, slew_ns, load_pf, thresholds, extras):
    """Four clock pulses with the toggled pin at 0, 1, 0 and 0: the second and third move the output up
    and down, the fourth leaves it still. The toggled pin moves between pulses, with the clock idle, and
    with extras the plan's extra pins flip and return after the last pulse."""
    side = arc.sides[plan.side]
    toggled = toggled_pin(cell, arc, side)
    clock = arc.related_pin
    active = 1 if arc.timing_type == "rising_edge" else 0
    levels = dict(plan.levels, **{clock: 1 - active})
    layout = Layout(cell, arc.pin, levels, thresholds)

    slew = slew_ns * NS
    ramp = max(thresholds.ramp(slew, edge) for edge in EDGES)
    half = 2 * ramp + settle_time(load_pf) + 0.6 * NS
    first = ramp + 0.2 * NS
    pulses = [first + 2 * k * half for k in range(4)]

    layout.edge(clock, pulses[0], active, slew)
    layout.edge(clock, pulses[0] + half, 1 - active, slew)
    for pulse, output in ((pulses[1], "rise"), (pulses[2], "fall")):
        layout.event(clock, pulse, active, slew, half, output)
        layout.edge(clock, pulse + half, 1 - active, slew)
    layout.event(clock, pulses[3], active, slew, half)
    layout.event(clock, pulses[3] + half, 1 - active, slew, half)
    layout.still(toggled, pulses[0] + 1.5 * half, 1, slew)
    layout.still(toggled, pulses[1] + 1.5 * half, 0, slew)
    layout.end_after_windows()

    if extras:
        add_extras(layout, plan, pulses[3] + 2 * half, slew)
    return layout


def add_extras(layout, plan, time, slew):
    """Each of the plan's extra pins flips and returns with the output still."""
    ramp = max(layout.thresholds.ramp(slew, edge) for edge in EDGES)
    gap = 2 * ramp + 0.6 * NS
    for pin in plan.extras:
        level = layout.waves[pin].level
        layout.still(pin, time, 1 - level, slew)
        layout.still(pin, time + gap, level, slew)
        time += 2 * gap
    layout.end_after_windows()


def loading_arc(cell):
    """The first clocked arc and its first side state, which load a stored value."""
    for arc in cell.delay_arcs:
        if arc.timing_type in CLOCKED:
            return arc, arc.sides[0]
    raise CharacterizationError(f"{cell.full_name} has an asynchronous arc but no clocked arc to load its output")


def clear_layout(cell, arc, plan, slew_ns, load_pf, thresholds):
    """The output is loaded through the first clocked arc, the clock and data move to the side levels, and
    the related pin then makes the output's edge. It returns and makes the same edge again with the
    output still, so its own energy comes from the same transient."""
    output_edge = arc.edges[0]
    input_edge = output_sense(arc, output_edge)
    inactive = 0 if input_edge == "rise" else 1
    loader, load_side = loading_arc(cell)
    clock = loader.related_pin
    active = 1 if loader.timing_type == "rising_edge" else 0
    toggled = toggled_pin(cell, loader, load_side)
    stored = 1 if output_edge == "fall" else 0

    levels = side_levels(cell, loader, load_side)
    levels.update({toggled: stored, clock: 1 - active, arc.related_pin: inactive})
    layout = Layout(cell, arc.pin, levels, thresholds)

    set_slew = SET_SLEW_NS * NS
    set_ramp = max(thresholds.ramp(set_slew, edge) for edge in EDGES)
    slew = slew_ns * NS
    ramp = max(thresholds.ramp(slew, edge) for edge in EDGES)
    half = 2 * ramp + settle_time(load_pf) + 0.6 * NS

    time = set_ramp + 0.2 * NS
    layout.edge(clock, time, active, set_slew)
    time += 2 * set_ramp + settle_time(load_pf)
    targets = dict(plan.levels)
    current = dict(levels, **{clock: active})
    for pin in [clock] + [pin for pin in cell.inputs if pin not in (clock, arc.related_pin)]:
        if current[pin] != targets[pin]:
            layout.edge(pin, time, targets[pin], set_slew)
            current[pin] = targets[pin]
            time += SET_GAP_S

    time += ramp
    layout.event(arc.related_pin, time, 1 - inactive, slew, half, output_edge)
    layout.event(arc.related_pin, time + half, inactive, slew, half)
    layout.event(arc.related_pin, time + 2 * half, 1 - inactive, slew, half)
    layout.end_after_windows()
    return layout


def combinational_layout(cell, arc, plan, slew_ns, load_pf, thresholds, extras):
    """The related pin rises and falls with the side levels that sensitise the arc, then, where side
    levels exist that leave the output still, once more under those. With extras the plan's extra pins
    flip and return at the end."""
    related = arc.related_pin
    levels = dict(plan.levels, **{related: 0})
    layout = Layout(cell, arc.pin, levels, thresholds)

    set_slew = SET_SLEW_NS * NS
    slew = slew_ns * NS
    ramp = max(thresholds.ramp(slew, edge) for edge in EDGES)
    half = 2 * ramp + gate_settle_time(load_pf) + 0.6 * NS

    time = ramp + 0.2 * NS
    layout.event(related, time, 1, slew, half, output_sense(arc, "rise"))
    layout.event(related, time + half, 0, slew, half, output_sense(arc, "fall"))
    if plan.still:
        time += 2 * half
        for pin, level in plan.still:
            if levels[pin] != level:
                layout.edge(pin, time, level, set_slew)
                time += SET_GAP_S
        # a still level may move the output (nor2_1: B rising pulls Y down), so it settles first
        time += gate_settle_time(load_pf) + ramp
        layout.event(related, time, 1, slew, half)
        layout.event(related, time + half, 0, slew, half)
    layout.end_after_windows()
    if extras:
        add_extras(layout, plan, layout.stop + ramp, slew)
    return layout


def lay_out(cell, plan, slew_ns, load_pf, thresholds, extras=False):
    arc = cell.delay_arcs[plan.arc]
    if plan.kind == "clocked":
        return clocked_layout(cell, arc, plan, slew_ns, load_pf, thresholds, extras)
    if plan.kind == "clear":
        return clear_layout(cell, arc, plan, slew_ns, load_pf, thresholds)
    return combinational_layout(cell, arc, plan, slew_ns, load_pf, thresholds, extras)


# switch-level check of a layout
