"""Grid refinement: add index points where linear interpolation misses between them."""
from dataclasses import dataclass, field

from . import tables


class RefineError(RuntimeError):
    pass


@dataclass
class Tolerance:
    """A point is added when interpolation misses by more than both bounds."""
    relative: float
    absolute: float

    def exceeded(self, measured, interpolated):
        error = abs(interpolated - measured)
        return error > self.absolute and error > self.relative * abs(measured)


@dataclass
class Refinement:
    axis_1: list
    axis_2: list
    results: dict
    added_1: list = field(default_factory=list)
    added_2: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    residual: list = field(default_factory=list)

    def table(self, metric):
        if self.axis_2 is None:
            return [self.results[(x1,)][metric] for x1 in self.axis_1]
        return [[self.results[(x1, x2)][metric] for x2 in self.axis_2] for x1 in self.axis_1]


def grid(axis_1, axis_2):
    return [(x1, x2) for x1 in axis_1 for x2 in axis_2]


def midpoint(low, high):
    return round((low + high) / 2, 6)


def lines(axis, count):
    """The first, last and evenly spread index values of an axis, count in all."""
    if count is None or count >= len(axis):
        return list(axis)
    picks = sorted({round(position * (len(axis) - 1) / (count - 1)) for position in range(count)})
    return [axis[index] for index in picks]


def check_points(axis_1, axis_2, checked, line_count=None, centres=True):
    """Midpoints of every interval against index values of the other axis (all of them, or line_count
    spread over it), and optionally every cell centre."""
    points = {}
    for low, high in zip(axis_1, axis_1[1:]):
        middle = midpoint(low, high)
        for x2 in lines(axis_2, line_count):
            points[(middle, x2)] = ("index_1", (low, high))
        if centres:
            for low_2, high_2 in zip(axis_2, axis_2[1:]):
                points[(middle, midpoint(low_2, high_2))] = ("both", ((low, high), (low_2, high_2)))
    for low, high in zip(axis_2, axis_2[1:]):
        middle = midpoint(low, high)
        for x1 in lines(axis_1, line_count):
            points[(x1, middle)] = ("index_2", (low, high))
    return {point: reason for point, reason in points.items() if point not in checked}


def _centre_axes(results, point, interval, metric, tolerance):
    """Which axis a missed cell centre needs: each is judged by interpolating along it alone,
    between the measured midpoints of the cell's edges."""
    (low_1, high_1), (low_2, high_2) = interval
    measured = results[point][metric]
    along_1 = (results[(low_1, point[1])][metric] + results[(high_1, point[1])][metric]) / 2
    along_2 = (results[(point[0], low_2)][metric] + results[(point[0], high_2)][metric]) / 2
    needs_1 = tolerance.exceeded(measured, along_1)
    needs_2 = tolerance.exceeded(measured, along_2)
    if not needs_1 and not needs_2:
        return True, True
    return needs_1, needs_2


def refine(measure, axis_1, axis_2, metrics, tolerance, rounds, line_count=None, centres=True, check=True):
    """measure(points, predict, neighbours) returns {point: {metric: value}}. predict(point) gives the
    current grid's interpolated metrics, as a seed, and is None in the first call, which holds the grid
    and its first check points; neighbours then maps each check point to the two grid points whose
    mean predicts it (None for a cell centre). Runs until every midpoint holds or
    rounds run out; with check False it measures the grid alone."""
    axis_1 = sorted(axis_1)
    axis_2 = sorted(axis_2)

    # first grid and its first check points in one call, so that a grid that holds costs one session
    first = grid(axis_1, axis_2)
    neighbours = {}
    if check:
        for point, (axis, interval) in check_points(axis_1, axis_2, set(), line_count, centres).items():
            if axis == "index_1":
                neighbours[point] = ((interval[0], point[1]), (interval[1], point[1]))
            elif axis == "index_2":
                neighbours[point] = ((point[0], interval[0]), (point[0], interval[1]))
            else:
                neighbours[point] = None
    results = dict(measure(first + list(neighbours), None, neighbours))
    checked = set()
    refinement = Refinement(axis_1, axis_2, results)

    def predictor(axis_1, axis_2):
        snapshot = {metric: [[results[(x1, x2)][metric] for x2 in axis_2] for x1 in axis_1] for metric in metrics}

        def predict(point):
            return {metric: tables.interpolate(axis_1, axis_2, snapshot[metric], *point) for metric in metrics}
        return predict

    for round_number in range(rounds + 1 if check else 0):
        candidates = check_points(axis_1, axis_2, checked, line_count, centres)
        if not candidates:
            break
        missing = [point for point in candidates if point not in results]
        if missing:
            results.update(measure(missing, predictor(axis_1, axis_2), None))
        flagged_1, flagged_2 = set(), set()
        misses = []
        for point, (axis, interval) in candidates.items():
            checked.add(point)
            for metric in metrics:
                measured = results[point][metric]
                interpolated = tables.interpolate(axis_1, axis_2, refinement.table(metric), *point)
                if not tolerance.exceeded(measured, interpolated):
                    continue
                misses.append(dict(point=point, metric=metric, measured=measured, interpolated=interpolated))
                if axis == "index_1":
                    flagged_1.add(point[0])
                elif axis == "index_2":
                    flagged_2.add(point[1])
                else:
                    along_1, along_2 = _centre_axes(results, point, interval, metric, tolerance)
                    if along_1:
                        flagged_1.add(point[0])
                    if along_2:
                        flagged_2.add(point[1])
        if not misses:
            refinement.residual = []
            break
        if round_number == rounds:
            refinement.residual = misses
            break
        refinement.misses.extend(misses)
        refinement.added_1.extend(sorted(flagged_1))
        refinement.added_2.extend(sorted(flagged_2))
        predict = predictor(axis_1, axis_2)
        axis_1 = sorted(set(axis_1) | flagged_1)
        axis_2 = sorted(set(axis_2) | flagged_2)
        refinement.axis_1, refinement.axis_2 = axis_1, axis_2
        missing = [point for point in grid(axis_1, axis_2) if point not in results]
        if missing:
            results.update(measure(missing, predict, None))

    for point in grid(refinement.axis_1, refinement.axis_2):
        if point not in results:
            raise RefineError(f"grid point {point} was never measured")
    return refinement


def thirds(low, high):
    return [round(low + (high - low) * share, 6) for share in (1 / 3, 2 / 3)]


def refine_line(measure, axis, metrics, tolerance, rounds, check=True, bend=None, bends_only=False):
    """refine for a table of one axis, whose points are 1-tuples.

    Each interval is checked a third and two thirds of the way along. Where interpolation misses at
    either, both join the grid, so that every interval centre stays unseen for the off-grid check.
    bend is (tolerance, crosses) with crosses(results_low, results_high, metric) true for an interval
    that needs that tolerance instead, and with bends_only no other interval is checked.
    neighbours maps each first check point to its interval's ends."""
    axis = sorted(axis)
    neighbours = {}
    if check and not bends_only:
        neighbours = {(x,): ((low,), (high,)) for low, high in zip(axis, axis[1:]) for x in thirds(low, high)}
    results = dict(measure([(x,) for x in axis] + list(neighbours), None, neighbours))
    refinement = Refinement(axis, None, results)
    checked = set()

    def predictor(axis):
        snapshot = {metric: [results[(x,)][metric] for x in axis] for metric in metrics}

        def predict(point):
            return {metric: tables.interpolate_line(axis, snapshot[metric], point[0]) for metric in metrics}
        return predict

    def crosses(low, high, metric):
        return bool(bend) and bend[1](results[(low,)], results[(high,)], metric)

    def bound(low, high, metric):
        return bend[0] if crosses(low, high, metric) else tolerance

    for round_number in range(rounds + 1 if check else 0):
        intervals = [(low, high) for low, high in zip(axis, axis[1:])
                     if any((x,) not in checked for x in thirds(low, high))
                     and (not bends_only or any(crosses(low, high, metric) for metric in metrics))]
        if not intervals:
            break
        missing = [(x,) for low, high in intervals for x in thirds(low, high) if (x,) not in results]
        if missing:
            results.update(measure(missing, predictor(axis), None))
        flagged, misses = set(), []
        for low, high in intervals:
            for x in thirds(low, high):
                checked.add((x,))
                for metric in metrics:
                    measured = results[(x,)][metric]
                    interpolated = tables.interpolate_line(axis, refinement.table(metric), x)
                    if bound(low, high, metric).exceeded(measured, interpolated):
                        misses.append(dict(point=(x,), metric=metric, measured=measured, interpolated=interpolated))
                        flagged.update(thirds(low, high))
        if not misses:
            refinement.residual = []
            break
        if round_number == rounds:
            refinement.residual = misses
            break
        refinement.misses.extend(misses)
        refinement.added_1.extend(sorted(flagged))
        axis = sorted(set(axis) | flagged)
        refinement.axis_1 = axis

    for x in refinement.axis_1:
        if (x,) not in results:
            raise RefineError(f"grid point {x} was never measured")
    return refinement
