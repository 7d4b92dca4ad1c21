"""Constraint bench: setup, hold, recovery, removal and pulse-width searches."""
import logging
from concurrent.futures import ThreadPoolExecutor

from .. import cells
from ..spice import decks, ngspice
from . import history, refine
from .bench import NS, REFINE_ROUNDS, CharacterizationError, SLEWS_NS, added_points, deck_context, jsonable, load_netlists, start_grid
from .constraint_layout import CONSTRAINT_LOAD_PF, constraint_point
from .seeds import FIRST_SEEDS_S, PREDICTED_HALF_WIDTH_S, aged_seeds, first_seeds, search_order, store_name

log = logging.getLogger(__name__)

CONSTRAINT_TOLERANCE = refine.Tolerance(relative=0.0, absolute=3e-12)
# Constraint curvature along one axis barely changes across the other, so constraint midpoints are
# checked on the first and last lines of the other axis only, and cell centres are left to the
# off-grid check.
CONSTRAINT_LINES = 2
# edfxtp_1 has sharp bends: its DE-rising setup at a 0.01 ns clock slew falls by 10 ps between DE slews
# of 0.335 and 0.355 ns (the same at half the time step), and its DE-rising hold at a 1.5 ns DE slew by
# 8.6 ps between clock slews of 0.975 and 0.9825 ns. Each added index value halves the interval that
# holds a bend, and three rounds left misses of 3.4 ps and 6.1 ps, so four more rounds are allowed.
CONSTRAINT_ROUNDS = REFINE_ROUNDS + 4

# A pulse-width table has one axis, and the floor of the shortest full-swing pulse bends it sharply
# where the cell's own width meets it. Ageing moves the bend, so every corner refines the intervals
# that hold its own bend, the aged ones starting from the fresh grid, and interpolation across a bend
# must hold to 0.3 ps: the aged-minus-fresh change is judged to 1 ps, and a bend cut at one corner
# and not at the other does not cancel. Pulse widths are searched to 0.1 ps for that.
BEND_TOLERANCE = refine.Tolerance(relative=0.0, absolute=0.3e-12)
WIDTH_RESOLUTION_S = 0.1e-12
WIDTH_ROUNDS = 8

# A table with block rows in the catalogue runs each data edge in sessions of that many clock-slew
# rows, and its check points, seeded as numbers, in sessions of at most this many points
BLOCK_POINTS = 8

SEARCH_RESOLUTION_S = 0.5e-12
RETRY_FAILURE = "Timestep too small"
MAX_PROBES = 20
# Once bracketed, a probe lies this share of the resolution beside the secant estimate, so that an
# estimate within it closes the bracket with the next probe.
STRADDLE_SHARE = 0.3

def search_settings(points, resolution_s=SEARCH_RESOLUTION_S, max_probes=MAX_PROBES):
    """What search.sp.j2 needs besides the bench and the points."""
    return dict(time_names=["t_1", "t_2"] + [point["store"] for point in points], pushout=cells.PUSHOUT_LIMIT,
                resolution=f"{resolution_s:.3e}", margin=f"{STRADDLE_SHARE * resolution_s:.3e}",
                max_probes=max_probes, variant_count=max(len(point["variants"]) for point in points))


def search_deck(job, bench_name, points, direct=False, resolution_s=SEARCH_RESOLUTION_S, max_probes=MAX_PROBES):
    """The search deck of laid-out points, each with the name of the vector that keeps its result."""
    subcircuit, shifts = load_netlists(job)
    context = deck_context(job, bench_name, subcircuit, shifts, points, direct, tolerance_set="probe")
    context.update(search_settings(points, resolution_s, max_probes))
    return decks.render("search.sp.j2", **context)


def search(job, arc, order, seeds, thresholds, name, direct=False, resolution_s=SEARCH_RESOLUTION_S,
           max_probes=MAX_PROBES, load_pf=CONSTRAINT_LOAD_PF, workers=1, blocks=None):
    """Searches of every edge of an arc at its table points, in one session, or with workers above 1
    in one session an edge, that many at a time. With blocks, a partition of order, each block and
    edge is a session of its own, whatever the number of workers.

    seeds maps (edge, point) to (center, half width): a center in seconds, a nutmeg expression over
    earlier results of the same edge and block, or None for the kind's first seed."""
    if workers < 1:
        raise CharacterizationError(f"{job.cell.full_name} {arc.group}: {workers} workers")
    subcircuit, _ = load_netlists(job)
    floating = history.Floating(job.cell, subcircuit)
    parts = [order] if blocks is None else blocks

    def lay_out(edge, point, index, number, fixed_step=False):
        center, half_width = seeds[(edge, point)]
        if center is None:
            center = FIRST_SEEDS_S[arc.kind]
        entry = constraint_point(job, arc, edge, number, point, thresholds, center, half_width, load_pf, floating,
                                 fixed_step)
        entry["store"] = store_name(edge, index)
        return entry

    entries = {}
    placed = {}
    part_entries = []
    for part in parts:
        part_entries.append({})
        for edge in arc.edges:
            for index, point in enumerate(part):
                entry = lay_out(edge, point, index, len(entries))
                placed[entry["name"]] = (edge, point, index, len(entries))
                entries[(edge, point)] = entry
                part_entries[-1][(edge, point)] = entry
    if sorted(point for part in parts for point in part) != sorted(order):
        raise CharacterizationError(f"{job.cell.full_name} {arc.group}: blocks that do not partition the points")

    if blocks is not None:
        sessions = [(f"{name}_{number}_{edge}", job.run_dir(arc.group) / f"{name}_{number}_{edge}",
                     [entry for (other, _), entry in part.items() if other == edge])
                    for number, part in enumerate(part_entries) for edge in arc.edges]
    elif workers > 1:
        sessions = [(f"{name}_{edge}", job.run_dir(arc.group) / edge,
                     [entry for (other, _), entry in entries.items() if other == edge]) for edge in arc.edges]
    else:
        sessions = [(name, job.run_dir(arc.group), list(entries.values()))]

    def session_deck(points):
        # every probe opens every history switch of the deck that its own history leaves open
        switches = sorted({switch for entry in points for switch in entry["history_sources"]})
        for entry in points:
            entry["history_sources"] = switches
        expect = []
        for entry in points:
            expect += [f"{entry['name']}.value", f"{entry['name']}.probes"]
            expect += [f"{entry['name']}.relaxed_{variant['key']}" for variant in entry["variants"]
                       if variant["criterion"] == cells.CAPTURE and "relaxed_from" not in variant]
        return search_deck(job, arc.kind, points, direct, resolution_s, max_probes), expect

    retried = set()

    def session(part):
        session_name, run_dir, points = part
        deck, expect = session_deck(points)
        try:
            return ngspice.run(deck, session_name, run_dir, job.cache, expect)
        except ngspice.NgspiceError as error:
            if RETRY_FAILURE not in str(error):
                raise
            failure = error

        # History switches closing under the error control stopped edfxtp_1 sessions at the SP corner,
        # and the same probes ran at the fixed step, so such a session runs again at the fixed step.
        fixed = [lay_out(*placed[entry["name"]], fixed_step=True) for entry in points]
        retry_deck, expect = session_deck(fixed)
        if retry_deck == deck:
            raise failure
        log.warning(f"{session_name}: {RETRY_FAILURE.lower()}, run again at the fixed step")
        values = ngspice.run(retry_deck, f"{session_name}_fixed", run_dir.with_name(f"{run_dir.name}_fixed"), job.cache,
                             expect)
        for entry in fixed:
            edge, point, _, _ = placed[entry["name"]]
            entries[(edge, point)] = entry
            retried.add((edge, point))
        return values

    values = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for found in pool.map(session, sessions):
            values.update(found)

    results = {point: {} for part in parts for point in part}
    for (edge, point), entry in entries.items():
        results[point][edge] = values[f"{entry['name']}.value"]
        results[point][f"{edge}_probes"] = values[f"{entry['name']}.probes"]
        if (edge, point) in retried:
            results[point][f"{edge}_fixed_step"] = True
        if entry["floor"]:
            results[point][f"{edge}_floor"] = float(entry["x_min"])
        for variant in entry["variants"]:
            if variant["criterion"] == cells.CAPTURE and "relaxed_from" not in variant:
                key = f"relaxed_{variant['key']}"
                results[point][f"{edge}_{key}"] = values[f"{entry['name']}.{key}"]
    return results


def constraint_group(job, arc, thresholds, fresh=None, workers=1, check=True):
    """The tables of one constraint arc, every edge, refined to the constraint bound.

    fresh is the same group at the fresh corner: its grid is the aged grid and its tables seed the
    aged searches, and the refinement check runs at the fresh corner only, unless check is False, when a
    two-axis table keeps its start grid (a pulse width still refines its bends)."""
    group = arc.group
    line = arc.kind == "width"
    edges = arc.edges
    rows = None if line else job.cell.block_rows.get(group)
    decks_run = []

    def measure(grid_points, predict, neighbours):
        name = f"{group}_{len(decks_run)}"
        decks_run.append(name)
        resolution_s = WIDTH_RESOLUTION_S if line else SEARCH_RESOLUTION_S
        if rows is not None:
            return measure_blocks(grid_points, predict, neighbours, name)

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
            seeds = predicted_seeds(order, predict, edges)
        else:
            order = search_order(grid_points)
            seeds = first_seeds(order, edges)
        return search(job, arc, order, seeds, thresholds, name, resolution_s=resolution_s, workers=workers)

    def measure_blocks(grid_points, predict, neighbours, name):
        if predict is not None:
            blocks = count_blocks(grid_points)
            seeds = predicted_seeds(grid_points, predict, edges)
        else:
            blocks = row_blocks([point for point in grid_points if point not in (neighbours or {})], rows)
            seeds = {}
            for block in blocks:
                seeds.update(aged_seeds(block, fresh, edges) if fresh is not None else first_seeds(block, edges))
        results = search(job, arc, [point for block in blocks for point in block], seeds, thresholds, name,
                         workers=workers, blocks=blocks)

        # first check points after the whole grid, from their measured neighbours
        checks = [point for point in grid_points if neighbours and point in neighbours]
        if checks:
            name = f"{group}_{len(decks_run)}"
            decks_run.append(name)
            blocks = count_blocks(checks)
            seeds = interpolated_seeds(checks, neighbours, results, edges)
            results.update(search(job, arc, [point for block in blocks for point in block], seeds, thresholds, name,
                                  workers=workers, blocks=blocks))
        return results

    if line:
        slews_ns = fresh["index_1"] if fresh is not None else job.cell.grids.get(group, SLEWS_NS)
        refinement = refine.refine_line(measure, slews_ns, edges, CONSTRAINT_TOLERANCE, WIDTH_ROUNDS,
                                        bend=(BEND_TOLERANCE, crosses_floor), bends_only=fresh is not None)
    else:
        clock_slews_ns, data_slews_ns = start_grid(job, group, fresh, (SLEWS_NS, SLEWS_NS))
        refinement = refine.refine(measure, clock_slews_ns, data_slews_ns, edges, CONSTRAINT_TOLERANCE,
                                   CONSTRAINT_ROUNDS, CONSTRAINT_LINES, centres=False, check=check and fresh is None)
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


def row_blocks(points, rows):
    """Points of a two-axis table in blocks of consecutive clock-slew rows, each in snake order."""
    values = sorted({point[0] for point in points})
    return [search_order([point for point in points if point[0] in values[start:start + rows]])
            for start in range(0, len(values), rows)]


def count_blocks(points, size=BLOCK_POINTS):
    """Points in blocks of at most size, as equal as they can be, in index order."""
    ordered = sorted(points)
    count = -(-len(ordered) // size)
    return [ordered[number * len(ordered) // count:(number + 1) * len(ordered) // count] for number in range(count)]


def predicted_seeds(order, predict, edges):
    seeds = {}
    for point in order:
        predicted = predict(point)
        for edge in edges:
            seeds[(edge, point)] = (predicted[edge], PREDICTED_HALF_WIDTH_S)
    return seeds


def interpolated_seeds(order, neighbours, results, edges):
    """Check points seeded between their two measured neighbours."""
    seeds = {}
    for point in order:
        first, second = neighbours[point]
        axis = 0 if first[0] != second[0] else 1
        share = (point[axis] - first[axis]) / (second[axis] - first[axis])
        for edge in edges:
            low, high = results[first][edge], results[second][edge]
            seeds[(edge, point)] = (low + (high - low) * share, PREDICTED_HALF_WIDTH_S)
    return seeds


def floored(values, edge):
    return values[edge] - values[f"{edge}_floor"] < 1e-15


def crosses_floor(low, high, edge):
    """An interval of a pulse-width table with the shortest full-swing pulse at one end alone."""
    return floored(low, edge) != floored(high, edge)


def scaled(table):
    """A table in ns, from seconds."""
    return [scaled(row) if isinstance(row, list) else row / NS for row in table]
