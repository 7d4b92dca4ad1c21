"""Benches and tables of one cell at one corner."""
import itertools
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, decks, files, kit, netlist, ngspice, refine, switch, tables
from .stimulus import EDGES, Waveform

NS = 1e-9
PF = 1e-12

SLEWS_NS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS_PF = [0.0005, 0.002, 0.008, 0.03, 0.12]

OPTIONS = "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 gmin=1e-15"
# A round 5 ps step stopped ngspice with "timestep too small" at a PWL corner of one delay point,
# where 4.87 ps and 10 ps ran through, so the step is kept off-round.
MAX_STEP_S = 4.87e-12
FAST_EDGE_LOAD_PF = 0.002


class CharacterizationError(RuntimeError):
    pass


@dataclass
class Job:
    cell: cells.Cell
    corner: str
    build: Path = Path("build")

    @property
    def extracted(self):
        return self.build / "extracted" / f"{self.cell.full_name}.spice"

    @property
    def template(self):
        return self.build / "netlists" / "template" / f"{self.cell.full_name}.sp"

    @property
    def netlist(self):
        return self.build / "netlists" / self.corner / f"{self.cell.full_name}.sp"

    @property
    def tables(self):
        return self.build / "tables" / self.corner / self.cell.full_name

    def run_dir(self, group):
        return self.build / "runs" / self.corner / self.cell.full_name / group

    @property
    def cache(self):
        return self.build / "cache"


def netlist_note(job):
    return f"* {job.cell.full_name} with a series gate source on every pMOS, written by rageflop"


def write_template(job):
    """The netlist with zero sources, which the benches include and alter to the corner's shifts."""
    subcircuit = netlist.read_subcircuit(job.extracted, job.cell.full_name)
    text = netlist.write_subcircuit(subcircuit, None, netlist_note(job) + " (template, zero shifts)")
    files.write_text(job.template, text)


def write_netlist(job):
    """The corner's netlist with its shifts as numbers."""
    subcircuit = netlist.read_subcircuit(job.extracted, job.cell.full_name)
    shifts = corners.shift_set(job.corner, subcircuit)
    text = netlist.write_subcircuit(subcircuit, shifts, netlist_note(job) + f" (corner {job.corner})")
    files.write_text(job.netlist, text)
    return subcircuit, shifts


def write_netlists(job):
    """Both netlists of a job, for benches run outside make."""
    write_template(job)
    return write_netlist(job)


def load_netlists(job):
    """Subcircuit and shift set of a job whose netlists the netlist step has written."""
    subcircuit = netlist.read_subcircuit(job.extracted, job.cell.full_name)
    shifts = corners.shift_set(job.corner, subcircuit)
    for path in (job.template, job.netlist):
        if not path.is_file():
            raise CharacterizationError(f"{path} is missing; run the netlist step of {job.cell.full_name} "
                                        f"at {job.corner} first")
    return subcircuit, shifts


def deck_context(job, bench, subcircuit, shifts, points, direct=False):
    """direct includes the corner's netlist with its shifts as numbers, in place of the template and alter."""
    return dict(
        bench=bench,
        cell=job.cell.full_name,
        corner=job.corner,
        models=str(kit.model_library()),
        netlist=str((job.netlist if direct else job.template).resolve()),
        temp=corners.TEMP,
        vdd=corners.VDD,
        options=OPTIONS,
        dut_nodes=" ".join(port.lower() for port in subcircuit.ports),
        inputs=[pin.lower() for pin in job.cell.inputs],
        outputs=[pin.lower() for pin in job.cell.outputs],
        alters=[] if direct else netlist.alter_lines(subcircuit, shifts),
        points=points,
    )


def settle_time(load_pf):
    """Room for the output to settle after a clock edge at the given load."""
    return 0.8 * NS + 22 * NS * load_pf


# Clocked delay bench
def flop_delay_point(job, index, slew_ns, load_pf, thresholds):
    """One transient: Q rises, Q falls, then a clock pulse and a D pulse with Q still."""
    cell = job.cell
    vdd = corners.VDD
    slew = slew_ns * NS
    ramps = [thresholds.ramp(slew, edge) for edge in EDGES]
    ramp = max(ramps)
    half = 2 * ramp + settle_time(load_pf) + 0.6 * NS
    first = ramp + 0.2 * NS

    clock = Waveform(0, vdd, thresholds)
    data = Waveform(0, vdd, thresholds)
    rises = [first + 2 * k * half for k in range(4)]
    clock_starts = {}
    for rise in rises:
        clock_starts[rise], _ = clock.edge(rise, 1, slew)
        clock_starts[rise + half], _ = clock.edge(rise + half, 0, slew)
    data_starts = {}
    for edge, time, value in (("rise", rises[0] + 1.5 * half, 1), ("fall", rises[1] + 1.5 * half, 0)):
        data_starts[edge], _ = data.edge(time, value, slew)
    stop = rises[3] + 2 * half + 0.5 * half

    output = cell.outputs[0].lower()
    clock_pin = cell.clock.lower()
    data_pin = "d"
    name = f"p{index}"
    lines = []

    # delay and slew of both Q edges
    clock_level = thresholds.input("rise") * vdd
    for edge, rise in (("rise", rises[1]), ("fall", rises[2])):
        start = clock_starts[rise]
        output_level = thresholds.output(edge) * vdd
        low, high = (share * vdd for share in thresholds.slew_band(edge))
        lines += [
            f"meas tran t_clock when v({clock_pin})={clock_level} rise=1 from={start:.6e}",
            f"meas tran t_output when v({output})={output_level} {edge}=1 from={start:.6e}",
            f"meas tran t_low when v({output})={low} {edge}=1 from={start:.6e}",
            f"meas tran t_high when v({output})={high} {edge}=1 from={start:.6e}",
            "let delay = t_output - t_clock",
            "let transition = abs(t_high - t_low)",
            f'echo "{name}.cell_{edge} = $&delay"',
            f'echo "{name}.{edge}_transition = $&transition"',
        ]

    # supply energy and input charge per event
    events = [("q_rise", rises[1]), ("q_fall", rises[2]), ("clock_rise", rises[3]),
              ("clock_fall", rises[3] + half)]
    for label, time in events:
        begin = clock_starts[time] - 0.02 * NS
        end = begin + half
        lines += energy_lines(name, label, begin, end, vdd)
        lines.append(f"meas tran charge_{label} integ i(v{clock_pin}) from={begin:.6e} to={end:.6e}")
        lines.append(f'echo "{name}.charge_{label} = $&charge_{label}"')
    for edge, start in data_starts.items():
        label = f"data_{edge}"
        begin = start - 0.02 * NS
        end = begin + thresholds.ramp(slew, edge) + 0.4 * NS
        lines += energy_lines(name, label, begin, end, vdd)
        lines.append(f"meas tran charge_{label} integ i(v{data_pin}) from={begin:.6e} to={end:.6e}")
        lines.append(f'echo "{name}.charge_{label} = $&charge_{label}"')
        lines.append(f'echo "{name}.window_{label} = {end - begin:.6e}"')
    lines.append(f'echo "{name}.window_clock = {half:.6e}"')

    return dict(
        name=name,
        pwl={clock_pin: clock.pwl(), data_pin: data.pwl()},
        loads={output: f"{load_pf * PF:.6e}"},
        step=f"{min(MAX_STEP_S, min(ramps) / 10):.3e}",
        stop=f"{stop:.6e}",
        max_step=f"{delay_max_step(load_pf):.3e}",
        lines=lines,
    )


def delay_max_step(load_pf):
    """Output edges at the smallest loads take 20 ps, so they get half the step to hold their slews."""
    return MAX_STEP_S / 2 if load_pf <= FAST_EDGE_LOAD_PF else MAX_STEP_S


def energy_lines(name, label, begin, end, vdd):
    return [
        f"meas tran supply_{label} integ i(vvpwr) from={begin:.6e} to={end:.6e}",
        f"meas tran well_{label} integ i(vvpb) from={begin:.6e} to={end:.6e}",
        f"let energy_{label} = -{vdd} * (supply_{label} + well_{label})",
        f'echo "{name}.energy_{label} = $&energy_{label}"',
    ]


DELAY_METRICS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TOLERANCE = refine.Tolerance(relative=0.02, absolute=1e-12)
CONSTRAINT_TOLERANCE = refine.Tolerance(relative=0.0, absolute=3e-12)
REFINE_ROUNDS = 3
# Constraint curvature along one axis barely changes across the other, so constraint midpoints are
# checked on the first and last lines of the other axis only, and cell centres are left to the
# off-grid check.
CONSTRAINT_LINES = 2


def start_grid(job, group, fresh, named):
    """The fresh corner's grid for an aged corner, else the catalogue's, else the named grid."""
    if fresh is not None:
        return fresh["index_1"], fresh["index_2"]
    return job.cell.grids.get(group, named)


def added_points(axis, named):
    return sorted(set(axis) - set(named))


def delay_group(job, thresholds, fresh=None):
    """Clock-to-output tables on a grid refined until interpolation holds between points.

    fresh is the same group at the fresh corner; an aged corner starts from its grid."""
    slews_ns, loads_pf = start_grid(job, "delay", fresh, (SLEWS_NS, LOADS_PF))
    subcircuit, shifts = load_netlists(job)
    decks_run = []

    def measure(grid_points, predict, neighbours):
        points = [flop_delay_point(job, index, slew, load, thresholds)
                  for index, (slew, load) in enumerate(grid_points)]
        deck = decks.render("delay.sp.j2", **deck_context(job, "delay", subcircuit, shifts, points))
        name = f"delay_{len(decks_run)}"
        decks_run.append(name)
        expect = [f"{point['name']}.{metric}" for point in points for metric in DELAY_METRICS]
        values = ngspice.run(deck, name, job.run_dir("delay"), job.cache, expect)
        results = {}
        for point, grid_point in zip(points, grid_points):
            prefix = point["name"] + "."
            measured = {key[len(prefix):]: value for key, value in values.items() if key.startswith(prefix)}
            for metric in ("rise_transition", "fall_transition"):
                measured[metric] = thresholds.table_transition(measured[metric])
            results[grid_point] = measured
        return results

    refinement = refine.refine(measure, slews_ns, loads_pf, DELAY_METRICS, DELAY_TOLERANCE, REFINE_ROUNDS,
                               check=fresh is None)
    return dict(
        cell=job.cell.full_name, corner=job.corner, group="delay", decks=decks_run,
        index_1=refinement.axis_1, index_2=refinement.axis_2,
        added_1=added_points(refinement.axis_1, SLEWS_NS), added_2=added_points(refinement.axis_2, LOADS_PF),
        misses=_jsonable(refinement.misses), residual=_jsonable(refinement.residual),
        tables={metric: [[value / NS for value in row] for row in refinement.table(metric)] for metric in DELAY_METRICS},
        points=[dict(index_1=x1, index_2=x2, values=values) for (x1, x2), values in sorted(refinement.results.items())],
    )


def _jsonable(misses):
    return [dict(miss, point=list(miss["point"])) for miss in misses]


# Clocked constraint bench
SEARCH_RESOLUTION_S = 0.5e-12
MAX_PROBES = 20
FIRST_SEEDS_S = {"setup": 0.2e-9, "hold": -0.1e-9}
FIRST_HALF_WIDTH_S = 100e-12
ROW_HALF_WIDTH_S = 30e-12
PREDICTED_HALF_WIDTH_S = 5e-12


def snake(rows, columns):
    """Grid order in which every point follows a neighbour."""
    order = []
    for row in range(rows):
        line = [(row, column) for column in range(columns)]
        order += line if row % 2 == 0 else line[::-1]
    return order


# Q carries the smallest grid load during constraint searches
CONSTRAINT_LOAD_PF = LOADS_PF[0]


def flop_constraint_point(job, arc, kind, edge, index, clock_slew_ns, data_slew_ns, thresholds, center, half_width,
                          load_pf=CONSTRAINT_LOAD_PF):
    """Probe layout for one setup or hold search of a data pin against the rising clock.

    x is the time from the data edge's input-threshold crossing to the clock's, positive for data first
    in a setup search and for data last in a hold search."""
    vdd = corners.VDD
    clock_slew = clock_slew_ns * NS
    rise_ramp, rise_lead = thresholds.placement(clock_slew, "rise")
    fall_ramp, fall_lead = thresholds.placement(clock_slew, "fall")
    rise_trail = rise_ramp - rise_lead
    rd, lead = thresholds.placement(data_slew_ns * NS, edge)
    trail = rd - lead
    first = rise_lead + 0.2 * NS
    high_time = rise_trail + fall_lead + 0.5 * NS
    clock_time = first + high_time + (fall_ramp - fall_lead + rise_lead) + 2 * rd + 0.8 * NS
    stop = clock_time + rise_trail + max(1.0 * NS, rd + 0.5 * NS)
    after_init = first + rise_trail + 0.4 * NS

    clock = Waveform(0, vdd, thresholds)
    clock.edge(first, 1, clock_slew)
    clock.edge(first + high_time, 0, clock_slew)
    clock_start, _ = clock.edge(clock_time, 1, clock_slew)

    level = 1 if edge == "rise" else 0
    if kind == "setup":
        captured = level
        start_level = 1 - level
        fixed = f"0 {start_level * vdd:g}"
        lets = [f"let t_1 = {clock_time:.6e} - x - {lead:.6e}", f"let t_2 = {clock_time:.6e} - x + {trail:.6e}"]
        pwl = f"{fixed} $&t_1 {start_level * vdd:g} $&t_2 {level * vdd:g}"
        x_max = clock_time - lead - after_init
        x_min = clock_time + trail + 0.05 * NS - stop
    else:
        captured = 1 - level
        settle_start = after_init
        settle_end = settle_start + rd
        lets = [f"let t_1 = {clock_time:.6e} + x - {lead:.6e}", f"let t_2 = {clock_time:.6e} + x + {trail:.6e}"]
        pwl = (f"0 {level * vdd:g} {settle_start:.6e} {level * vdd:g} {settle_end:.6e} {captured * vdd:g} "
               f"$&t_1 {captured * vdd:g} $&t_2 {level * vdd:g}")
        x_min = settle_end + 0.05 * NS - (clock_time - lead)
        x_max = stop - clock_time - trail - 0.05 * NS

    output = job.cell.outputs[0].lower()
    if captured == 1:
        captured_test = f"> {(1 - cells.SETTLED_SHARE) * vdd:g}"
        direction = "rise"
    else:
        captured_test = f"< {cells.SETTLED_SHARE * vdd:g}"
        direction = "fall"
    label = (f"{job.cell.full_name} {arc.pin} {kind} {edge} at clock slew {clock_slew_ns} ns, "
             f"data slew {data_slew_ns} ns, corner {job.corner}")
    return dict(
        name=f"{kind}_{edge}.p{index}",
        label=label,
        fixed_pwl={job.cell.clock.lower(): clock.pwl()},
        loads={output: f"{load_pf * PF:.6e}"},
        data_pin=arc.pin.lower(),
        data_lets=lets,
        data_pwl=pwl,
        step=f"{min(MAX_STEP_S, rise_ramp / 10, fall_ramp / 10, rd / 10):.3e}",
        stop=f"{stop:.6e}",
        end=f"{stop - 1e-12:.6e}",
        max_step=f"{MAX_STEP_S:.3e}",
        output=output,
        captured_test=captured_test,
        mid=f"{thresholds.output(direction) * vdd:g}",
        direction=direction,
        clock_start=f"{clock_start:.6e}",
        clock_time=f"{clock_time:.6e}",
        relaxed_x=f"{x_max:.6e}",
        x_min=f"{x_min:.6e}",
        x_max=f"{x_max:.6e}",
        center=center if isinstance(center, str) else f"{center:.6e}",
        half_width=f"{half_width:.6e}",
    )


def store_name(edge, index):
    return f"found_{edge}_{index}"


def snake_order(grid_points):
    wanted = set(grid_points)
    rows = sorted({point[0] for point in grid_points})
    columns = sorted({point[1] for point in grid_points})
    order = [(rows[row], columns[column]) for row, column in snake(len(rows), len(columns))]
    return [point for point in order if point in wanted]


def aged_seeds(order, fresh):
    """Each aged point starts from its fresh value plus the ageing shift that the point before it showed."""
    seeds = {}
    for edge in ("rise", "fall"):
        values = [tables.interpolate(fresh["index_1"], fresh["index_2"], fresh["tables"][edge], *point) * NS
                  for point in order]
        for index, point in enumerate(order):
            if index == 0:
                seeds[(edge, point)] = (values[0], ROW_HALF_WIDTH_S)
            else:
                expression = f"{values[index]:.6e} + ({store_name(edge, index - 1)} - {values[index - 1]:.6e})"
                seeds[(edge, point)] = (expression, PREDICTED_HALF_WIDTH_S)
    return seeds


def grid_seeds(order):
    """Seeds for a first grid searched in snake order, as nutmeg expressions over earlier results.

    Row 0 extrapolates along the data slew; later rows follow the row above, offset by the
    difference that the previous point of the row showed."""
    seeds = {}
    position = {point: index for index, point in enumerate(order)}
    for edge in ("rise", "fall"):
        for index, (clock_slew, data_slew) in enumerate(order):
            above = [point for point in order[:index] if point[1] == data_slew and point[0] < clock_slew]
            row = [point for point in order[:index] if point[0] == clock_slew]
            name = lambda point: store_name(edge, position[point])
            if index == 0:
                seeds[(edge, order[index])] = (None, FIRST_HALF_WIDTH_S)
            elif above and row:
                last_above = max(above)
                neighbour = row[-1]
                neighbour_above = (last_above[0], neighbour[1])
                if neighbour_above in position:
                    expression = f"{name(last_above)} + ({name(neighbour)} - {name(neighbour_above)})"
                    seeds[(edge, order[index])] = (expression, PREDICTED_HALF_WIDTH_S)
                else:
                    seeds[(edge, order[index])] = (name(last_above), ROW_HALF_WIDTH_S)
            elif above:
                seeds[(edge, order[index])] = (name(max(above)), ROW_HALF_WIDTH_S)
            elif len(row) >= 2:
                first, second = row[-2], row[-1]
                scale = (data_slew - second[1]) / (second[1] - first[1])
                expression = f"{name(second)} + ({name(second)} - {name(first)}) * {scale:.6g}"
                seeds[(edge, order[index])] = (expression, ROW_HALF_WIDTH_S)
            else:
                seeds[(edge, order[index])] = (name(row[-1]), FIRST_HALF_WIDTH_S / 2)
    return seeds


def search(job, arc, order, seeds, thresholds, name, direct=False, resolution_s=SEARCH_RESOLUTION_S,
           max_probes=MAX_PROBES, load_pf=CONSTRAINT_LOAD_PF):
    """Setup or hold searches at (clock slew, data slew) points, both data edges, in one session.

    seeds maps (edge, point) to (center, half width): a center in seconds, a nutmeg expression over
    earlier results of the same deck, or None for the kind's first seed."""
    kind = arc.timing_type.split("_")[0]
    group = f"{kind}_{arc.pin}"
    subcircuit, shifts = load_netlists(job)
    points, names, stores = [], {}, []
    for edge in ("rise", "fall"):
        for index, point in enumerate(order):
            center, half_width = seeds[(edge, point)]
            if center is None:
                center = FIRST_SEEDS_S[kind]
            entry = flop_constraint_point(job, arc, kind, edge, len(points), point[0], point[1], thresholds,
                                          center, half_width, load_pf)
            entry["store"] = store_name(edge, index)
            stores.append(entry["store"])
            points.append(entry)
            names[(edge, point)] = entry["name"]
    context = deck_context(job, kind, subcircuit, shifts, points, direct)
    context.update(time_names=["t_1", "t_2"] + stores, pushout=cells.PUSHOUT_LIMIT,
                   resolution=f"{resolution_s:.3e}", max_probes=max_probes)
    deck = decks.render("search.sp.j2", **context)
    expect = [f"{entry}.{item}" for entry in names.values() for item in ("value", "relaxed", "probes")]
    values = ngspice.run(deck, name, job.run_dir(group), job.cache, expect)
    results = {}
    for point in order:
        results[point] = {}
        for edge in ("rise", "fall"):
            entry = names[(edge, point)]
            results[point][edge] = values[f"{entry}.value"]
            results[point][f"{edge}_relaxed"] = values[f"{entry}.relaxed"]
            results[point][f"{edge}_probes"] = values[f"{entry}.probes"]
    return results


def constraint_group(job, arc, thresholds, fresh=None):
    """Setup or hold tables of one pin, both data edges, refined to the constraint bound.

    fresh is the same group at the fresh corner: its grid is the aged grid and its tables seed the
    aged searches, and the refinement check runs at the fresh corner only."""
    kind = arc.timing_type.split("_")[0]
    group = f"{kind}_{arc.pin}"
    decks_run = []

    def measure(grid_points, predict, neighbours):
        if fresh is not None:
            order = snake_order(grid_points)
            seeds = aged_seeds(order, fresh)
        elif neighbours:
            checks = [point for point in grid_points if point in neighbours]
            order = snake_order([point for point in grid_points if point not in neighbours])
            seeds = grid_seeds(order)
            position = {point: index for index, point in enumerate(order + checks)}
            for point in checks:
                first, second = neighbours[point]
                for edge in ("rise", "fall"):
                    expression = (f"({store_name(edge, position[first])} + "
                                  f"{store_name(edge, position[second])}) / 2")
                    seeds[(edge, point)] = (expression, PREDICTED_HALF_WIDTH_S)
            order = order + checks
        elif predict is not None:
            order = list(grid_points)
            seeds = {}
            for point in order:
                predicted = predict(point)
                for edge in ("rise", "fall"):
                    seeds[(edge, point)] = (predicted[edge], PREDICTED_HALF_WIDTH_S)
        else:
            order = snake_order(grid_points)
            seeds = grid_seeds(order)
        name = f"{group}_{len(decks_run)}"
        decks_run.append(name)
        return search(job, arc, order, seeds, thresholds, name)

    clock_slews_ns, data_slews_ns = start_grid(job, group, fresh, (SLEWS_NS, SLEWS_NS))
    refinement = refine.refine(measure, clock_slews_ns, data_slews_ns, ("rise", "fall"),
                               CONSTRAINT_TOLERANCE, REFINE_ROUNDS, CONSTRAINT_LINES, centres=False,
                               check=fresh is None)
    return dict(
        cell=job.cell.full_name, corner=job.corner, group=group, pin=arc.pin, related_pin=arc.related_pin,
        timing_type=arc.timing_type, criterion=arc.criterion, decks=decks_run,
        index_1=refinement.axis_1, index_2=refinement.axis_2,
        added_1=added_points(refinement.axis_1, SLEWS_NS), added_2=added_points(refinement.axis_2, SLEWS_NS),
        misses=_jsonable(refinement.misses), residual=_jsonable(refinement.residual),
        tables={edge: [[value / NS for value in row] for row in refinement.table(edge)] for edge in ("rise", "fall")},
        points=[dict(index_1=x1, index_2=x2, values=values) for (x1, x2), values in sorted(refinement.results.items())],
    )


# Leakage bench
def flop_state_steps(cell, state):
    """Input steps that load Q and then set the inputs of a leakage state."""
    clock = cell.clock
    steps = [{clock: 0, "D": state["Q"]}, {clock: 1, "D": state["Q"]}, {clock: 0, "D": state["Q"]}]
    if state[clock]:
        steps.append({clock: 1, "D": state["Q"]})
    steps.append({clock: state[clock], "D": state["D"]})
    return steps


def when_string(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_group(job, thresholds):
    """Supply power of every input and stored state, from one operating point of a cell copy per state.

    Internal nodes between two off devices float, and a transient settles them only over milliseconds,
    so each copy is seeded with .nodeset from the switch-level state instead."""
    subcircuit, shifts = load_netlists(job)
    vdd = corners.VDD
    model = switch.SwitchLevel(subcircuit)
    outputs = [pin.lower() for pin in job.cell.outputs]
    pins = [job.cell.clock, "D", "Q"]
    states = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    op_points = []
    for index, state in enumerate(states):
        name = f"p{index}"
        when = when_string(state)
        levels = model.sequence(flop_state_steps(job.cell, state), label=when)
        if levels.get("Q") != state["Q"]:
            raise CharacterizationError(f"{job.cell.full_name}: the switch-level model does not reach {when}")
        inputs = [(pin.lower(), f"{state[pin] * vdd:g}") for pin in job.cell.inputs]
        nodeset = []
        for device in subcircuit.pmos:
            if levels.get(device.gate) is not None:
                nodeset.append((f"x{name}.{netlist.gate_net(device.instance)}", levels[device.gate] * vdd))
        for net, level in sorted(levels.items(), key=lambda item: item[0]):
            if level is None or net in subcircuit.ports and net not in job.cell.outputs:
                continue
            node = f"{name}_{net.lower()}" if net in subcircuit.ports else f"x{name}.{net}"
            nodeset.append((node, level * vdd))
        op_points.append(dict(
            name=name, when=when,
            nodes=" ".join(f"{name}_{port.lower()}" for port in subcircuit.ports),
            inputs=inputs, nodeset=[(node, f"{volts:g}") for node, volts in nodeset],
            sources=[("vpwr", f"{vdd:g}"), ("vpb", f"{vdd:g}")] + inputs,
            outputs=outputs,
        ))
    context = deck_context(job, "leakage", subcircuit, shifts, op_points)
    context["alters"] = [line for entry in op_points
                         for line in netlist.alter_lines(subcircuit, shifts, instance=f"x{entry['name']}")]
    deck = decks.render("leakage.sp.j2", **context)
    expect = [f"power_{entry['name']}" for entry in op_points]
    values = ngspice.run(deck, "leakage", job.run_dir("leakage"), job.cache, expect)

    entries = []
    for entry, state in zip(op_points, states):
        level = values[f"level_{entry['name']}_{outputs[0]}"]
        if abs(level - state["Q"] * vdd) > cells.SETTLED_SHARE * vdd:
            raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: leakage state {entry['when']} "
                                        f"settled with Q at {level:.3f} V")
        power = values[f"power_{entry['name']}"]
        if power <= 0:
            raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: leakage of {entry['when']} "
                                        f"is {power:.3e} W, not positive")
        entries.append(dict(when=entry["when"], power_w=power))
    return dict(cell=job.cell.full_name, corner=job.corner, group="leakage", states=entries)
