"""Constraint bench: setup, hold, recovery, removal and pulse-width searches."""
from .. import cells
from ..ageing import corners
from ..spice import decks, ngspice
from . import bench, logic, refine
from .bench import (LOADS_PF, NS, PF, REFINE_ROUNDS, SLEWS_NS, added_points, deck_context, jsonable, load_netlists,
                    start_grid)
from .seeds import FIRST_SEEDS_S, PREDICTED_HALF_WIDTH_S, aged_seeds, first_seeds, search_order, store_name
from .stimulus import Waveform

CONSTRAINT_TOLERANCE = refine.Tolerance(relative=0.0, absolute=3e-12)
# Constraint curvature along one axis barely changes across the other, so constraint midpoints are
# checked on the first and last lines of the other axis only, and cell centres are left to the
# off-grid check.
CONSTRAINT_LINES = 2

# A pulse-width table has one axis, and the floor of the shortest full-swing pulse bends it sharply
# where the cell's own width meets it. Ageing moves the bend, so every corner refines the intervals
# that hold its own bend, the aged ones starting from the fresh grid, and interpolation across a bend
# must hold to 0.3 ps: the aged-minus-fresh change is judged to 1 ps, and a bend cut at one corner
# and not at the other does not cancel. Pulse widths are searched to 0.1 ps for that.
BEND_TOLERANCE = refine.Tolerance(relative=0.0, absolute=0.3e-12)
WIDTH_RESOLUTION_S = 0.1e-12
WIDTH_ROUNDS = 8

# a still output passes while its peak excursion stays under this share of the swing
STILL_SHARE = 0.10

SEARCH_RESOLUTION_S = 0.5e-12
MAX_PROBES = 20
# Once bracketed, a probe lies this share of the resolution beside the secant estimate, so that an
# estimate within it closes the bracket with the next probe.
STRADDLE_SHARE = 0.3

# Q carries the smallest grid load during constraint searches
CONSTRAINT_LOAD_PF = LOADS_PF[0]

# Probe layout. The preset pulse that loads Q with the opposite value rises at the smallest grid
# slew, because a slow rise only lengthens every transient. Its fall keeps the table's clock slew,
# and the hold bench settles D at the table's data slew: with both fast, dfxtp_1's D-falling setup
# and hold moved by up to 0.49 ps.
PRESET_SLEW_NS = SLEWS_NS[0]
PRESET_START_S = 0.1e-9
# from the end of the preset's rise to the start of its fall
PRESET_HIGH_S = 0.5e-9
# D may move this long after the preset's rise has ended
PRESET_HOLD_S = 0.4e-9
# from the end of the preset's fall to the start of the measured clock edge, at least
PRESET_REST_S = 0.8e-9
DATA_GAP_S = 0.05e-9
# the relaxed setup edge and the failing end of a hold search end this long before the clock ramp starts
SETTLE_S = 0.9e-9
# Q is sampled this long after the clock ramp has ended; a data ramp may run on past the end
WINDOW_S = 1.0e-9


def ramp_pwl(initial, moves, vdd):
    """PWL text of a pin that starts at a level and makes the given (start, end, level) moves."""
    points = [f"0 {initial * vdd:g}"]
    level = initial
    for start, end, value in moves:
        if value != level:
            points.append(f"{start:.6e} {level * vdd:g} {end:.6e} {value * vdd:g}")
            level = value
    return " ".join(points)


def output_tests(plan, output, thresholds, vdd):
    """What a probe of one stored value looks for at the output."""
    direction = "rise" if plan.final == 1 else "fall"
    if plan.final == 1:
        captured_test = f"> {(1 - cells.SETTLED_SHARE) * vdd:g}"
    else:
        captured_test = f"< {cells.SETTLED_SHARE * vdd:g}"
    if plan.stored == 1:
        peak, excursion, back_test = "min", f"{vdd:g} - output_peak", f"> {(1 - cells.SETTLED_SHARE) * vdd:g}"
    else:
        peak, excursion, back_test = "max", "output_peak", f"< {cells.SETTLED_SHARE * vdd:g}"
    return dict(stored=plan.stored, label=f", {output} stored at {plan.stored}", captured_test=captured_test,
                mid=f"{thresholds.output(direction) * vdd:g}", direction=direction, peak=peak, excursion=excursion,
                back_test=back_test)


def point_fields(job, name, label, criterion, load_pf, stop, ramps):
    output = job.cell.outputs[0].lower()
    return dict(
        name=name, label=label, criterion=criterion, floor=False,
        loads={output: f"{load_pf * PF:.6e}"},
        step=f"{min([bench.MAX_STEP_S] + [ramp / 10 for ramp in ramps]):.3e}",
        stop=f"{stop:.6e}",
        end=f"{stop - 1e-12:.6e}",
        max_step=f"{bench.MAX_STEP_S:.3e}",
        output=output,
        still_limit=f"{STILL_SHARE * corners.VDD:g}",
    )


def clocked_point(job, arc, edge, index, clock_slew_ns, data_slew_ns, thresholds, center, half_width,
                  load_pf=CONSTRAINT_LOAD_PF):
    """Probe layout for one search of a pin against the rising edge of the cell's clock or enable.

    x is the time from the pin edge's input-threshold crossing to the related edge's, positive for
    the pin first in a setup or recovery search and for the pin last in a hold or removal search."""
    cell = job.cell
    vdd = corners.VDD
    plans = logic.clocked_plans(cell, arc, edge)
    flop = cell.state["kind"] == "ff"
    old, new = logic.edge_levels(edge)
    clock_slew = clock_slew_ns * NS
    rise_ramp, rise_lead = thresholds.placement(clock_slew, "rise")
    fall_ramp, fall_lead = thresholds.placement(clock_slew, "fall")
    rise_trail = rise_ramp - rise_lead
    rd, lead = thresholds.placement(data_slew_ns * NS, edge)
    trail = rd - lead
    preset = PRESET_SLEW_NS * NS
    preset_rise, preset_lead = thresholds.placement(preset, "rise")

    # A flop stores its value at a preset clock pulse, and the pins move after it: the pin under test
    # at the table's data slew, the other inputs at the preset slew. A latch stores it while open, with
    # every input at its measured level from the start.
    clock = Waveform(0, vdd, thresholds)
    if flop:
        fall_start = PRESET_START_S + preset_rise + PRESET_HIGH_S
        after_init = PRESET_START_S + preset_rise + PRESET_HOLD_S
        data_start = after_init + rd + DATA_GAP_S
        clock_start = max(data_start + rd + SETTLE_S, fall_start + fall_ramp + PRESET_REST_S)
        clock.edge(PRESET_START_S + preset_lead, 1, preset)
        clock.edge(fall_start + fall_lead, 0, clock_slew)
    else:
        data_start = PRESET_START_S
        clock_start = data_start + rd + SETTLE_S
    clock_time = clock_start + rise_lead
    clock.edge(clock_time, 1, clock_slew)
    stop = clock_time + rise_trail + WINDOW_S
    last_start = stop - DATA_GAP_S

    before = arc.kind in logic.BEFORE
    if before:
        lets = [f"let t_1 = {clock_time:.6e} - x - {lead:.6e}", f"let t_2 = {clock_time:.6e} - x + {trail:.6e}"]
        x_max = clock_time - lead - data_start
        x_min = clock_time - lead - last_start
        pin_time = f"({clock_time:.6e} - x)"
    else:
        lets = [f"let t_1 = {clock_time:.6e} + x - {lead:.6e}", f"let t_2 = {clock_time:.6e} + x + {trail:.6e}"]
        x_min = data_start + lead - clock_time
        x_max = last_start + lead - clock_time
        pin_time = f"({clock_time:.6e} + x)"

    variants = []
    for plan in plans:
        fixed = {cell.clock.lower(): clock.pwl()}
        if flop:
            initial = plan.load[arc.pin]
            settle = [(after_init, after_init + rd, old)]
            for pin, level in plan.levels.items():
                preset_ramp = thresholds.ramp(preset, "rise" if level > plan.load[pin] else "fall")
                fixed[pin.lower()] = ramp_pwl(plan.load[pin], [(after_init, after_init + preset_ramp, level)], vdd)
        else:
            initial, settle = old, []
            fixed.update({pin.lower(): f"0 {level * vdd:g}" for pin, level in plan.levels.items()})
        data_pwl = ramp_pwl(initial, settle, vdd) + f" $&t_1 {old * vdd:g} $&t_2 {new * vdd:g}"
        variants.append(dict(output_tests(plan, cell.outputs[0], thresholds, vdd), fixed_pwl=fixed, data_pwl=data_pwl))

    # A latch times its capture from the pin's own edge, since Q follows D while the latch is open.
    # The output of a flop or clock gate can only move at the related edge.
    latch = cell.state["kind"] == "latch"
    criterion = arc.criteria[edge]
    label = (f"{cell.full_name} {arc.pin} {arc.kind} {edge} at {arc.related_pin} slew {clock_slew_ns} ns, "
             f"{arc.pin} slew {data_slew_ns} ns, corner {job.corner}")
    point = point_fields(job, f"{arc.kind}_{edge}.p{index}", label, criterion, load_pf, stop,
                         [rise_ramp, fall_ramp, rd])
    point.update(
        variants=variants,
        data_pin=arc.pin.lower(),
        data_lets=lets,
        delay_from=f"{(data_start if latch else clock_start):.6e}",
        reference=pin_time if latch and before else f"{clock_time:.6e}",
        window_start=f"{(data_start if latch else clock_start):.6e}",
        clock_start=f"{clock_start:.6e}",
        clock_time=f"{clock_time:.6e}",
        relaxed_x=f"{x_max:.6e}",
        x_min=f"{x_min:.6e}",
        x_max=f"{x_max:.6e}",
        center=center if isinstance(center, str) else f"{center:.6e}",
        half_width=f"{half_width:.6e}",
    )
    return point


def width_point(job, arc, edge, index, slew_ns, thresholds, center, half_width, load_pf=CONSTRAINT_LOAD_PF):
    """Probe layout for one pulse-width search: rise is a high pulse, fall a low one.

    x is the time between the input-threshold crossings of the pulse's two edges. A pulse is always
    full swing, so x starts where the second ramp starts as the first one ends, and where the shortest
    such pulse passes, it is the result."""
    cell = job.cell
    vdd = corners.VDD
    plans = logic.width_plans(cell, arc, edge)
    kind = cell.state["kind"]
    base = 0 if edge == "rise" else 1
    first, second = ("rise", "fall") if base == 0 else ("fall", "rise")
    slew = slew_ns * NS
    ramp_1, lead_1 = thresholds.placement(slew, first)
    ramp_2, lead_2 = thresholds.placement(slew, second)
    preset = PRESET_SLEW_NS * NS
    preset_rise, preset_lead = thresholds.placement(preset, "rise")
    preset_fall = thresholds.ramp(preset, "fall")
    rise_end = PRESET_START_S + preset_rise
    after_init = rise_end + PRESET_HOLD_S
    moves_end = after_init + max(preset_rise, preset_fall)

    # The clock or enable stores the value with a fast rise. A flop's clock then falls at the pulse's
    # slew before a high pulse, or falls fast before a pulse on the clear pin; the low pulse of a
    # clock or enable starts from the level that the rise left.
    loader = Waveform(0, vdd, thresholds)
    loader.edge(PRESET_START_S + preset_lead, 1, preset)
    on_clock = arc.pin == cell.clock
    if kind == "ff" and not (on_clock and base == 1):
        fall_slew = slew if on_clock else preset
        fall_ramp, fall_lead = thresholds.placement(fall_slew, "fall")
        fall_start = rise_end + PRESET_HIGH_S
        loader.edge(fall_start + fall_lead, 0, fall_slew)
        first_start = max(fall_start + fall_ramp + PRESET_REST_S, moves_end + SETTLE_S)
    else:
        first_start = max(rise_end + PRESET_HIGH_S, moves_end + SETTLE_S)
    first_time = first_start + lead_1

    x_min = (ramp_1 - lead_1) + lead_2
    x_max = x_min + WINDOW_S
    stop = first_time + x_max + (ramp_2 - lead_2) + WINDOW_S
    lets = [f"let t_1 = {first_time:.6e} + x - {lead_2:.6e}",
            f"let t_2 = {first_time:.6e} + x + {ramp_2 - lead_2:.6e}"]
    if on_clock:
        pulsed = loader
    else:
        pulsed = Waveform(base, vdd, thresholds)
    pulsed.edge(first_time, 1 - base, slew)
    data_pwl = pulsed.pwl() + f" $&t_1 {(1 - base) * vdd:g} $&t_2 {base * vdd:g}"

    variants = []
    for plan in plans:
        fixed = {} if on_clock else {cell.clock.lower(): loader.pwl()}
        for pin, level in plan.levels.items():
            if pin == cell.clock:
                continue
            preset_ramp = thresholds.ramp(preset, "rise" if level > plan.load[pin] else "fall")
            fixed[pin.lower()] = ramp_pwl(plan.load[pin], [(after_init, after_init + preset_ramp, level)], vdd)
        variants.append(dict(output_tests(plan, cell.outputs[0], thresholds, vdd), fixed_pwl=fixed, data_pwl=data_pwl))

    # The output moves after the clock's rise in a flop and a clock gate, and after the first edge of
    # a pulse on a clear pin or a latch enable.
    from_second = kind in ("ff", "clock_gate") and on_clock and base == 1
    label = f"{cell.full_name} {arc.pin} {'high' if base == 0 else 'low'} pulse at {slew_ns} ns slew, corner {job.corner}"
    point = point_fields(job, f"width_{edge}.p{index}", label, arc.criteria[edge], load_pf, stop,
                         [ramp_1, ramp_2])
    point.update(
        floor=True,
        variants=variants,
        data_pin=arc.pin.lower(),
        data_lets=lets,
        delay_from=f"{first_start:.6e}",
        reference=f"({first_time:.6e} + x)" if from_second else f"{first_time:.6e}",
        window_start=f"{first_start:.6e}",
        clock_start=f"{first_start:.6e}",
        clock_time=f"{first_time:.6e}",
        relaxed_x=f"{x_max:.6e}",
        x_min=f"{x_min:.6e}",
        x_max=f"{x_max:.6e}",
        center=center if isinstance(center, str) else f"{center:.6e}",
        half_width=f"{half_width:.6e}",
    )
    return point


def constraint_point(job, arc, edge, index, point, thresholds, center, half_width, load_pf=CONSTRAINT_LOAD_PF):
    """The layout of a search at a table point: (related slew, pin slew), or (slew,) for a pulse width."""
    if arc.kind == "width":
        return width_point(job, arc, edge, index, point[0], thresholds, center, half_width, load_pf)
    return clocked_point(job, arc, edge, index, point[0], point[1], thresholds, center, half_width, load_pf)


def search_settings(points, resolution_s=SEARCH_RESOLUTION_S, max_probes=MAX_PROBES):
    """What search.sp.j2 needs besides the bench and the points."""
    return dict(time_names=["t_1", "t_2"] + [point["store"] for point in points], pushout=cells.PUSHOUT_LIMIT,
                resolution=f"{resolution_s:.3e}", margin=f"{STRADDLE_SHARE * resolution_s:.3e}",
                max_probes=max_probes, variant_count=max(len(point["variants"]) for point in points))


def search_deck(job, bench_name, points, direct=False, resolution_s=SEARCH_RESOLUTION_S, max_probes=MAX_PROBES):
    """The search deck of laid-out points, each with the name of the vector that keeps its result."""
    subcircuit, shifts = load_netlists(job)
    context = deck_context(job, bench_name, subcircuit, shifts, points, direct)
    context.update(search_settings(points, resolution_s, max_probes))
    return decks.render("search.sp.j2", **context)


def search(job, arc, order, seeds, thresholds, name, direct=False, resolution_s=SEARCH_RESOLUTION_S,
           max_probes=MAX_PROBES, load_pf=CONSTRAINT_LOAD_PF):
    """Searches of every edge of an arc at its table points, in one session.

    seeds maps (edge, point) to (center, half width): a center in seconds, a nutmeg expression over
    earlier results of the same deck, or None for the kind's first seed."""
    points, entries = [], {}
    for edge in arc.edges:
        for index, point in enumerate(order):
            center, half_width = seeds[(edge, point)]
            if center is None:
                center = FIRST_SEEDS_S[arc.kind]
            entry = constraint_point(job, arc, edge, len(points), point, thresholds, center, half_width, load_pf)
            entry["store"] = store_name(edge, index)
            points.append(entry)
            entries[(edge, point)] = entry
    deck = search_deck(job, arc.kind, points, direct, resolution_s, max_probes)
    expect = []
    for entry in entries.values():
        expect += [f"{entry['name']}.value", f"{entry['name']}.probes"]
        if entry["criterion"] == cells.CAPTURE:
            expect += [f"{entry['name']}.relaxed_q{variant['stored']}" for variant in entry["variants"]]
    values = ngspice.run(deck, name, job.run_dir(arc.group), job.cache, expect)
    results = {point: {} for point in order}
    for (edge, point), entry in entries.items():
        results[point][edge] = values[f"{entry['name']}.value"]
        results[point][f"{edge}_probes"] = values[f"{entry['name']}.probes"]
        if entry["floor"]:
            results[point][f"{edge}_floor"] = float(entry["x_min"])
        if entry["criterion"] == cells.CAPTURE:
            for variant in entry["variants"]:
                key = f"relaxed_q{variant['stored']}"
                results[point][f"{edge}_{key}"] = values[f"{entry['name']}.{key}"]
    return results


def constraint_group(job, arc, thresholds, fresh=None):
    """The tables of one constraint arc, every edge, refined to the constraint bound.

    fresh is the same group at the fresh corner: its grid is the aged grid and its tables seed the
    aged searches, and the refinement check runs at the fresh corner only."""
    group = arc.group
    line = arc.kind == "width"
    edges = arc.edges
    decks_run = []

    def measure(grid_points, predict, neighbours):
        if fresh is not None:
            order = search_order(grid_points)
            seeds = aged_seeds(order, fresh, edges)
        elif neighbours:
            checks = [point for point in grid_points if point in neighbours]
            order = search_order([point for point in grid_points if point not in neighbours])
            seeds = first_seeds(order, edges)
            position = {point: index for index, point in enumerate(order + checks)}
            for point in checks:
                first, second = neighbours[point]
                axis = 0 if first[0] != second[0] else 1
                share = (point[axis] - first[axis]) / (second[axis] - first[axis])
                for edge in edges:
                    low, high = store_name(edge, position[first]), store_name(edge, position[second])
                    seeds[(edge, point)] = (f"({low} + ({high} - {low}) * {share:.6g})", PREDICTED_HALF_WIDTH_S)
            order = order + checks
        elif predict is not None:
            order = list(grid_points)
            seeds = {}
            for point in order:
                predicted = predict(point)
                for edge in edges:
                    seeds[(edge, point)] = (predicted[edge], PREDICTED_HALF_WIDTH_S)
        else:
            order = search_order(grid_points)
            seeds = first_seeds(order, edges)
        name = f"{group}_{len(decks_run)}"
        decks_run.append(name)
        return search(job, arc, order, seeds, thresholds, name,
                      resolution_s=WIDTH_RESOLUTION_S if line else SEARCH_RESOLUTION_S)

    if line:
        slews_ns = fresh["index_1"] if fresh is not None else job.cell.grids.get(group, SLEWS_NS)
        refinement = refine.refine_line(measure, slews_ns, edges, CONSTRAINT_TOLERANCE, WIDTH_ROUNDS,
                                        bend=(BEND_TOLERANCE, crosses_floor), bends_only=fresh is not None)
    else:
        clock_slews_ns, data_slews_ns = start_grid(job, group, fresh, (SLEWS_NS, SLEWS_NS))
        refinement = refine.refine(measure, clock_slews_ns, data_slews_ns, edges, CONSTRAINT_TOLERANCE,
                                   REFINE_ROUNDS, CONSTRAINT_LINES, centres=False, check=fresh is None)
    data = dict(
        cell=job.cell.full_name, corner=job.corner, group=group, pin=arc.pin, related_pin=arc.related_pin,
        timing_type=arc.timing_type, when=arc.when, criteria=dict(arc.criteria), decks=decks_run,
        index_1=refinement.axis_1, added_1=added_points(refinement.axis_1, SLEWS_NS),
        misses=jsonable(refinement.misses), residual=jsonable(refinement.residual),
        tables={edge: scaled(refinement.table(edge)) for edge in edges},
    )
    if line:
        data["points"] = [dict(index_1=point[0], values=values) for point, values in sorted(refinement.results.items())]
    else:
        data.update(index_2=refinement.axis_2, added_2=added_points(refinement.axis_2, SLEWS_NS))
        data["points"] = [dict(index_1=x1, index_2=x2, values=values)
                          for (x1, x2), values in sorted(refinement.results.items())]
    return data


def floored(values, edge):
    return values[edge] - values[f"{edge}_floor"] < 1e-15


def crosses_floor(low, high, edge):
    """An interval of a pulse-width table with the shortest full-swing pulse at one end alone."""
    return floored(low, edge) != floored(high, edge)


def scaled(table):
    """A table in ns, from seconds."""
    return [scaled(row) if isinstance(row, list) else row / NS for row in table]
