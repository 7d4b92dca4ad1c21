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
        misses=jsonable(refinement.misses), residual=jsonable(refinement.residual),
        tables={edge: [[value / NS for value in row] for row in refinement.table(edge)] for edge in ("rise", "fall")},
        points=[dict(index_1=x1, index_2=x2, values=values) for (x1, x2), values in sorted(refinement.results.items())],
    )


