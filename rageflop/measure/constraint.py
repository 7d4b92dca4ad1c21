"""Clocked constraint bench: setup and hold searches of a data pin against the clock."""
from .. import cells
from ..ageing import corners
from ..spice import decks, ngspice
from . import bench, refine
from .bench import (LOADS_PF, NS, PF, REFINE_ROUNDS, SLEWS_NS, added_points, deck_context, jsonable, load_netlists,
                    start_grid)
from .seeds import (FIRST_SEEDS_S, PREDICTED_HALF_WIDTH_S, aged_seeds, grid_seeds, snake_order,
                    store_name)
from .stimulus import Waveform

CONSTRAINT_TOLERANCE = refine.Tolerance(relative=0.0, absolute=3e-12)
# Constraint curvature along one axis barely changes across the other, so constraint midpoints are
# checked on the first and last lines of the other axis only, and cell centres are left to the
# off-grid check.
CONSTRAINT_LINES = 2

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

    # preset pulse, the hold bench's settling data edge, then the data edge's earliest start
    preset = PRESET_SLEW_NS * NS
    preset_rise, preset_lead = thresholds.placement(preset, "rise")
    first = PRESET_START_S + preset_lead
    fall_start = PRESET_START_S + preset_rise + PRESET_HIGH_S
    after_init = PRESET_START_S + preset_rise + PRESET_HOLD_S
    data_start = after_init + rd + DATA_GAP_S
    clock_start = max(data_start + rd + SETTLE_S, fall_start + fall_ramp + PRESET_REST_S)
    clock_time = clock_start + rise_lead
    stop = clock_time + rise_trail + WINDOW_S
    last_start = stop - DATA_GAP_S

    clock = Waveform(0, vdd, thresholds)
    clock.edge(first, 1, preset)
    clock.edge(fall_start + fall_lead, 0, clock_slew)
    clock.edge(clock_time, 1, clock_slew)

    level = 1 if edge == "rise" else 0
    if kind == "setup":
        captured = level
        start_level = 1 - level
        fixed = f"0 {start_level * vdd:g}"
        lets = [f"let t_1 = {clock_time:.6e} - x - {lead:.6e}", f"let t_2 = {clock_time:.6e} - x + {trail:.6e}"]
        pwl = f"{fixed} $&t_1 {start_level * vdd:g} $&t_2 {level * vdd:g}"
        x_max = clock_time - lead - data_start
        x_min = clock_time - lead - last_start
    else:
        captured = 1 - level
        lets = [f"let t_1 = {clock_time:.6e} + x - {lead:.6e}", f"let t_2 = {clock_time:.6e} + x + {trail:.6e}"]
        pwl = (f"0 {level * vdd:g} {after_init:.6e} {level * vdd:g} {after_init + rd:.6e} {captured * vdd:g} "
               f"$&t_1 {captured * vdd:g} $&t_2 {level * vdd:g}")
        x_min = data_start + lead - clock_time
        x_max = last_start + lead - clock_time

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
        step=f"{min(bench.MAX_STEP_S, rise_ramp / 10, fall_ramp / 10, rd / 10):.3e}",
        stop=f"{stop:.6e}",
        end=f"{stop - 1e-12:.6e}",
        max_step=f"{bench.MAX_STEP_S:.3e}",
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


def search_settings(points, resolution_s=SEARCH_RESOLUTION_S, max_probes=MAX_PROBES):
    """What search.sp.j2 needs besides the bench and the points."""
    return dict(time_names=["t_1", "t_2"] + [point["store"] for point in points], pushout=cells.PUSHOUT_LIMIT,
                resolution=f"{resolution_s:.3e}", margin=f"{STRADDLE_SHARE * resolution_s:.3e}",
                max_probes=max_probes)


def search_deck(job, kind, points, direct=False, resolution_s=SEARCH_RESOLUTION_S, max_probes=MAX_PROBES):
    """The search deck of laid-out points, each with the name of the vector that keeps its result."""
    subcircuit, shifts = load_netlists(job)
    context = deck_context(job, kind, subcircuit, shifts, points, direct)
    context.update(search_settings(points, resolution_s, max_probes))
    return decks.render("search.sp.j2", **context)


def search(job, arc, order, seeds, thresholds, name, direct=False, resolution_s=SEARCH_RESOLUTION_S,
           max_probes=MAX_PROBES, load_pf=CONSTRAINT_LOAD_PF):
    """Setup or hold searches at (clock slew, data slew) points, both data edges, in one session.

    seeds maps (edge, point) to (center, half width): a center in seconds, a nutmeg expression over
    earlier results of the same deck, or None for the kind's first seed."""
    kind = arc.timing_type.split("_")[0]
    group = f"{kind}_{arc.pin}"
    points, names = [], {}
    for edge in ("rise", "fall"):
        for index, point in enumerate(order):
            center, half_width = seeds[(edge, point)]
            if center is None:
                center = FIRST_SEEDS_S[kind]
            entry = flop_constraint_point(job, arc, kind, edge, len(points), point[0], point[1], thresholds,
                                          center, half_width, load_pf)
            entry["store"] = store_name(edge, index)
            points.append(entry)
            names[(edge, point)] = entry["name"]
    deck = search_deck(job, kind, points, direct, resolution_s, max_probes)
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
        misses=jsonable(refinement.misses), residual=jsonable(refinement.residual),
        tables={edge: [[value / NS for value in row] for row in refinement.table(edge)] for edge in ("rise", "fall")},
        points=[dict(index_1=x1, index_2=x2, values=values) for (x1, x2), values in sorted(refinement.results.items())],
    )


