"""Delay bench: every delay arc of a cell in each of its side states, with supply energy and input charge."""
import re

from .. import cells
from ..ageing import corners
from ..spice import decks, ngspice, switch
from . import bench, refine
from .bench import (LOADS_PF, NS, PF, REFINE_ROUNDS, SLEWS_NS, CharacterizationError, added_points, deck_context,
                    jsonable, load_netlists, start_grid)
from .delay_layout import lay_out, plan_benches

DELAY_METRICS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TOLERANCE = refine.Tolerance(relative=0.02, absolute=1e-12)
LEVEL_SHARE = cells.SETTLED_SHARE


def expected_levels(model, cell, layout, label_text):
    """The output level before every event and at the end, from the switch-level model. Each event must
    move the output as it says: its own edge, or none at all."""
    output = layout.output
    current = dict(layout.levels)
    values = model.settle(current, label=label_text)
    events = {(event.time, event.pin): event for event in layout.events}
    before = {}
    for time, pin, value in sorted(layout.steps):
        level = values.get(output)
        current[pin] = value
        values = model.settle(current, values, label_text)
        event = events.get((time, pin))
        if event is None:
            continue
        after = values.get(output)
        wanted = (level, level) if event.output is None else ((0, 1) if event.output == "rise" else (1, 0))
        if level is None or (level, after) != wanted:
            moved = "stays still" if event.output is None else f"makes a {event.output}"
            raise CharacterizationError(f"{cell.full_name} {label_text}: the switch-level model has {output} at "
                                        f"{level} and then {after} across {event.label}, which the bench says "
                                        f"{moved}")
        before[event.label] = level
    if values.get(output) is None:
        raise CharacterizationError(f"{cell.full_name} {label_text}: {output} is unknown at the end of the bench")
    return before, values[output]


# deck lines

def energy_lines(name, label_text, begin, end, vdd):
    return [
        f"meas tran supply_{label_text} integ i(vvpwr) from={begin:.6e} to={end:.6e}",
        f"meas tran well_{label_text} integ i(vvpb) from={begin:.6e} to={end:.6e}",
        f"let energy_{label_text} = -{vdd} * (supply_{label_text} + well_{label_text})",
        f'echo "{name}.energy_{label_text} = $&energy_{label_text}"',
    ]


def deck_point(name, layout, load_pf, thresholds):
    vdd = corners.VDD
    output = layout.output.lower()
    lines = []

    # delay and slew of each output edge
    for event in layout.events:
        if event.output is None:
            continue
        input_level = thresholds.input(event.edge) * vdd
        output_level = thresholds.output(event.output) * vdd
        low, high = (share * vdd for share in thresholds.slew_band(event.output))
        lines += [
            f"meas tran t_input when v({event.pin.lower()})={input_level} {event.edge}=1 from={event.start:.6e}",
            f"meas tran t_output when v({output})={output_level} {event.output}=1 from={event.start:.6e}",
            f"meas tran t_low when v({output})={low} {event.output}=1 from={event.start:.6e}",
            f"meas tran t_high when v({output})={high} {event.output}=1 from={event.start:.6e}",
            "let delay = t_output - t_input",
            "let transition = abs(t_high - t_low)",
            f'echo "{name}.cell_{event.output} = $&delay"',
            f'echo "{name}.{event.output}_transition = $&transition"',
        ]

    # supply energy, input charge and output level of every event
    for event in layout.events:
        begin = event.start - 0.02 * NS
        end = begin + event.window
        lines += energy_lines(name, event.label, begin, end, vdd)
        lines += [
            f"meas tran charge_{event.label} integ i(v{event.pin.lower()}) from={begin:.6e} to={end:.6e}",
            f'echo "{name}.charge_{event.label} = $&charge_{event.label}"',
            f'echo "{name}.window_{event.label} = {end - begin:.6e}"',
            f"meas tran level_{event.label} find v({output}) at={event.start:.6e}",
            f'echo "{name}.level_{event.label} = $&level_{event.label}"',
        ]
    lines += [f"meas tran level_end find v({output}) at={layout.stop - 1e-12:.6e}",
              f'echo "{name}.level_end = $&level_end"']

    shortest = min(event.ramp for event in layout.events)
    max_step = bench.PRECISION.window_step(max(event.window for event in layout.events))
    return dict(
        name=name,
        pwl=layout.pwl(),
        marks=integration_marks(lines),
        loads={output: f"{load_pf * PF:.6e}"},
        step=f"{min(max_step, shortest / 10):.3e}",
        stop=f"{layout.stop:.6e}",
        max_step=f"{max_step:.3e}",
        lines=lines,
    )


def integration_marks(lines):
    """PWL text of a zero source with a corner at every integration bound of the lines.

    meas integ misreads a bound that falls inside a long time step: an input charge at 0.01 ns came
    out 47% high where the step before its ramp was 26 ps long. ngspice puts a time point at every
    PWL corner, so each bound gets one."""
    bounds = sorted({float(value) for line in lines if " integ " in line
                     for value in re.findall(r"\b(?:from|to)=(\S+)", line)})
    if bounds and bounds[0] <= 0:
        raise CharacterizationError(f"an integration bound at {bounds[0]:.4g} s is not after the start")
    return " ".join(f"{time:.6e} 0" for time in [0.0] + bounds)


def event_keys(layout):
    keys = []
    for event in layout.events:
        if event.output:
            keys += [f"cell_{event.output}", f"{event.output}_transition"]
        keys += [f"energy_{event.label}", f"charge_{event.label}", f"window_{event.label}", f"level_{event.label}"]
    return keys + ["level_end"]


# slowest side state

def table_metrics(cell):
    return [f"a{number}.{metric}" for number, arc in enumerate(cell.delay_arcs)
            for edge in arc.edges for metric in (f"cell_{edge}", f"{edge}_transition")]


def slowest(sides, edge):
    """Index of the side state with the largest delay of this output edge; the first one on a tie."""
    delays = [values[f"cell_{edge}"] for values in sides]
    return delays.index(max(delays))


def combine(cell, plans, measured, thresholds):
    """Each arc's table values at one point: the delay of the slowest side state and the largest
    transition of any side state.

    The slowest state's own transition would jump where two states' delays cross, and no refinement
    can interpolate a jump: the clear arc of dfrtp_4 is slowest with CLK high at small slews (56.3 ps
    of transition against 55.4 ps) and with CLK low at 1.5 ns and 120 fF (183.8 ps against 160.2 ps)."""
    result = {}
    for number, arc in enumerate(cell.delay_arcs):
        sides = [measured[plan.name] for plan in plans if plan.arc == number]
        for edge in arc.edges:
            index = slowest(sides, edge)
            result[f"a{number}.cell_{edge}"] = sides[index][f"cell_{edge}"]
            result[f"a{number}.{edge}_transition"] = thresholds.table_transition(
                max(values[f"{edge}_transition"] for values in sides))
            result[f"a{number}.slowest_{edge}"] = index
    return result


# runs

def check_levels(cell, plan, point, values, expected, corner):
    vdd = corners.VDD
    before, end = expected
    checks = [(f"level_{name}", level) for name, level in before.items()] + [("level_end", end)]
    for key, level in checks:
        volts = values[key]
        if abs(volts - level * vdd) > LEVEL_SHARE * vdd:
            raise CharacterizationError(f"{cell.full_name} at {corner}, {plan.name} at {point[0]} ns and "
                                        f"{point[1]} pF: {key.removeprefix('level_')} finds the output at "
                                        f"{volts:.3f} V, not settled at {level}")


class DelayBench:
    """Every bench of a cell, laid out, checked at switch level and run in one ngspice session a call."""

    def __init__(self, job, thresholds, smallest_load):
        self.job = job
        self.thresholds = thresholds
        self.smallest_load = smallest_load
        self.subcircuit, self.shifts = load_netlists(job)
        self.model = switch.SwitchLevel(self.subcircuit)
        self.plans = plan_benches(job.cell, self.model)
        self.expected = {}
        self.decks = []

    def layout(self, plan, slew, load):
        layout = lay_out(self.job.cell, plan, slew, load, self.thresholds, extras=load == self.smallest_load)
        key = (plan.name, tuple((pin, value) for _, pin, value in sorted(layout.steps)))
        if key not in self.expected:
            self.expected[key] = expected_levels(self.model, self.job.cell, layout, plan.name)
        return layout, self.expected[key]

    def measure(self, grid_points, name=None):
        cell = self.job.cell
        points, keys, expected = [], [], {}
        for index, (slew, load) in enumerate(grid_points):
            for plan in self.plans:
                layout, levels = self.layout(plan, slew, load)
                point_name = f"p{index}.{plan.name}"
                points.append(deck_point(point_name, layout, load, self.thresholds))
                keys += [f"{point_name}.{key}" for key in event_keys(layout)]
                expected[point_name] = levels
        tolerance_set = "delay" if cell.state else "gate"
        deck = decks.render("delay.sp.j2", **deck_context(self.job, "delay", self.subcircuit, self.shifts, points,
                                                         tolerance_set=tolerance_set))
        name = name or f"delay_{len(self.decks)}"
        self.decks.append(name)
        values = ngspice.run(deck, name, self.job.run_dir("delay"), self.job.cache, keys)

        results = {}
        for index, grid_point in enumerate(grid_points):
            measured = {}
            for plan in self.plans:
                prefix = f"p{index}.{plan.name}."
                own = {key[len(prefix):]: value for key, value in values.items() if key.startswith(prefix)}
                check_levels(cell, plan, grid_point, own, expected[prefix[:-1]], self.job.corner)
                measured[plan.name] = own
            raw = {f"{bench_name}.{key}": value for bench_name, own in measured.items() for key, value in own.items()}
            results[grid_point] = {**raw, **combine(cell, self.plans, measured, self.thresholds)}
        return results

    def benches(self, slew):
        """Each bench with the events of its layout at the smallest load, for the assembly."""
        result = []
        for plan in self.plans:
            layout, _ = self.layout(plan, slew, self.smallest_load)
            arc = self.job.cell.delay_arcs[plan.arc]
            result.append(dict(
                name=plan.name, arc=plan.arc, kind=plan.kind, side=dict(arc.sides[plan.side]),
                levels=dict(plan.levels), still=dict(plan.still),
                events=[dict(label=event.label, pin=event.pin, edge=event.edge, output=event.output)
                        for event in layout.events]))
        return result


def delay_group(job, thresholds, fresh=None):
    """Tables of every delay arc on a grid refined until interpolation holds between points.

    fresh is the same group at the fresh corner; an aged corner starts from its grid."""
    slews_ns, loads_pf = start_grid(job, "delay", fresh, (SLEWS_NS, LOADS_PF))
    runs = DelayBench(job, thresholds, min(loads_pf))
    metrics = table_metrics(job.cell)

    def measure(grid_points, predict, neighbours):
        return runs.measure(grid_points)

    refinement = refine.refine(measure, slews_ns, loads_pf, metrics, DELAY_TOLERANCE, REFINE_ROUNDS,
                               check=fresh is None)
    arcs = []
    for number, arc in enumerate(job.cell.delay_arcs):
        names = [metric for edge in arc.edges for metric in (f"cell_{edge}", f"{edge}_transition")]
        arcs.append(dict(
            pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type, timing_sense=arc.timing_sense,
            when=arc.when, edges=list(arc.edges), sides=[dict(side) for side in arc.sides],
            tables={metric: [[value / NS for value in row] for row in refinement.table(f"a{number}.{metric}")]
                    for metric in names},
            slowest={edge: refinement.table(f"a{number}.slowest_{edge}") for edge in arc.edges}))
    return dict(
        cell=job.cell.full_name, corner=job.corner, group="delay", decks=runs.decks,
        index_1=refinement.axis_1, index_2=refinement.axis_2,
        added_1=added_points(refinement.axis_1, SLEWS_NS), added_2=added_points(refinement.axis_2, LOADS_PF),
        misses=jsonable(refinement.misses), residual=jsonable(refinement.residual),
        arcs=arcs, benches=runs.benches(refinement.axis_1[0]),
        points=[dict(index_1=x1, index_2=x2, values=values) for (x1, x2), values in sorted(refinement.results.items())],
    )
