import pytest

from rageflop.measure.refine import Tolerance, grid, refine, refine_line
from rageflop.measure.tables import interpolate_line

AXIS_1 = [1.0, 2.0, 4.0]
AXIS_2 = [10.0, 20.0, 40.0]
TIGHT = Tolerance(relative=1e-9, absolute=1e-12)


class Bench:
    """Analytic stand-in for ngspice that records every point it is asked for."""

    def __init__(self, function):
        self.function = function
        self.asked = []

    def __call__(self, points, predict, neighbours=None):
        self.predicted = None if predict is None else {point: predict(point) for point in points}
        self.asked.extend(points)
        return {point: {"delay": self.function(*point)} for point in points}


def test_bilinear_function_needs_no_point():
    bench = Bench(lambda x1, x2: 3 + 2 * x1 + 5 * x2 + 0.5 * x1 * x2)
    result = refine(bench, AXIS_1, AXIS_2, ["delay"], TIGHT, 2)
    assert (result.axis_1, result.axis_2) == (AXIS_1, AXIS_2)
    assert result.added_1 == result.added_2 == result.misses == result.residual == []


@pytest.mark.parametrize("function, added_1, added_2", [
    (lambda x1, x2: x1 ** 2 + 5 * x2, [1.5, 3.0], []),
    (lambda x1, x2: 2 * x1 + x2 ** 2, [], [15.0, 30.0]),
])
def test_curved_axis_alone_gets_points(function, added_1, added_2):
    result = refine(Bench(function), AXIS_1, AXIS_2, ["delay"], TIGHT, 1)
    assert (result.added_1, result.added_2) == (added_1, added_2)


# A flat table with one bump at the check point (2, 10); the bump sets the interpolation error
# and the measured value there is 100, so the relative bound is 100 * relative.
@pytest.mark.parametrize("relative, absolute, error, added", [
    (0.02, 0.5, 2.0 * 1.01, True),
    (0.02, 0.5, 2.0 * 0.99, False),
    (0.001, 1.0, 1.0 * 1.01, True),
    (0.001, 1.0, 1.0 * 0.99, False),
])
def test_tolerance_bounds(relative, absolute, error, added):
    bench = Bench(lambda x1, x2: 100.0 if (x1, x2) == (2.0, 10.0) else 100.0 - error)
    result = refine(bench, [1.0, 3.0], [10.0, 30.0], ["delay"], Tolerance(relative, absolute), 1)
    assert result.added_1 == ([2.0] if added else [])
    assert result.added_2 == []


def test_rounds_running_out_leave_residual_misses():
    bench = Bench(lambda x1, x2: x1 ** 3 + x2)
    once = refine(bench, AXIS_1, AXIS_2, ["delay"], TIGHT, 0)
    assert (once.axis_1, once.added_1, once.misses) == (AXIS_1, [], [])
    assert {miss["point"] for miss in once.residual} >= {(1.5, 10.0), (3.0, 40.0)}

    twice = refine(Bench(lambda x1, x2: x1 ** 3 + x2), AXIS_1, AXIS_2, ["delay"], TIGHT, 1)
    assert twice.residual
    for miss in twice.residual:
        assert abs(miss["measured"] - miss["interpolated"]) > 1e-6


def test_final_grid_was_measured_once():
    bench = Bench(lambda x1, x2: x1 ** 2 * x2 ** 0.5)
    result = refine(bench, AXIS_1, AXIS_2, ["delay"], Tolerance(relative=0.01, absolute=1e-12), 2)
    assert len(result.axis_1) > 3 and len(result.axis_2) > 3
    assert len(bench.asked) == len(set(bench.asked))
    for point in grid(result.axis_1, result.axis_2):
        assert point in bench.asked
        assert result.results[point]["delay"] == point[0] ** 2 * point[1] ** 0.5


def test_prediction_is_the_grid_interpolation():
    bench = Bench(lambda x1, x2: x1 ** 2 + x2)
    refine(bench, AXIS_1, AXIS_2, ["delay"], TIGHT, 1)
    # last call measured new grid points, predicted from the grid before the points were added
    assert bench.predicted
    point, value = next(iter(bench.predicted.items()))
    assert value["delay"] != pytest.approx(point[0] ** 2 + point[1])


def test_lines_spread_over_the_axis():
    from rageflop.measure.refine import lines
    assert lines([1, 2, 3, 4, 5, 6, 7], 3) == [1, 4, 7]
    assert lines([1, 2], 3) == [1, 2]
    assert lines([1, 2, 3], None) == [1, 2, 3]


def test_checks_on_three_lines_without_centres():
    bench = Bench(lambda x1, x2: x1 ** 2 + 5 * x2)
    axis_1 = [1.0, 2.0, 3.0, 4.0, 5.0]
    refinement = refine(bench, axis_1, AXIS_2, ["delay"], TIGHT, 1, line_count=3, centres=False)
    first_checks = [point for point in bench.asked[len(axis_1) * len(AXIS_2):]
                    if point[0] not in axis_1 and point[1] not in AXIS_2]
    assert first_checks == []
    assert refinement.added_1 == [1.5, 2.5, 3.5, 4.5]
    assert refinement.added_2 == []


# one axis

class Line(Bench):
    def __call__(self, points, predict, neighbours=None):
        self.calls = getattr(self, "calls", []) + [(list(points), predict, neighbours)]
        self.asked.extend(points)
        return {point: {"width": self.function(point[0])} for point in points}


def test_straight_line_needs_no_point_and_checks_the_thirds_of_each_interval():
    bench = Line(lambda x: 3 + 2 * x)
    result = refine_line(bench, [1.0, 2.0, 4.0], ["width"], TIGHT, 2)
    assert (result.axis_1, result.added_1, result.residual) == ([1.0, 2.0, 4.0], [], [])
    points, predict, neighbours = bench.calls[0]
    assert points == [(1.0,), (2.0,), (4.0,), (1.333333,), (1.666667,), (2.666667,), (3.333333,)]
    assert predict is None and neighbours == {(1.333333,): ((1.0,), (2.0,)), (1.666667,): ((1.0,), (2.0,)),
                                              (2.666667,): ((2.0,), (4.0,)), (3.333333,): ((2.0,), (4.0,))}
    assert result.table("width") == [5.0, 7.0, 11.0]


def test_bend_between_points_gets_points_until_it_holds():
    # a floor that takes over at x = 2.2: the bend needs points close to it
    bench = Line(lambda x: max(1.0 + 0.1 * x, 1.5 * x - 2.08))
    result = refine_line(bench, [1.0, 2.0, 4.0], ["width"], Tolerance(relative=0.0, absolute=0.003), 8)
    assert result.residual == []
    assert result.added_1 and all(2.0 < x < 4.0 for x in result.added_1)
    # between the check points too, the table stays within twice the tolerance of the line, the bend
    # included
    errors = [abs(interpolate_line(result.axis_1, result.table("width"), x) - bench.function(x))
              for x in (1.0 + step / 1000 for step in range(3001))]
    assert max(errors) < 2 * 0.003
    assert len(bench.asked) == len(set(bench.asked))
    for x in result.axis_1:
        assert (x,) in bench.asked


def test_one_axis_rounds_running_out_leave_residual_misses():
    result = refine_line(Line(lambda x: x ** 3), [1.0, 2.0, 4.0], ["width"], TIGHT, 0)
    assert result.residual and result.added_1 == []


def test_one_axis_without_check_measures_the_grid_alone():
    bench = Line(lambda x: x ** 3)
    result = refine_line(bench, [4.0, 1.0, 2.0], ["width"], TIGHT, 3, check=False)
    assert bench.asked == [(1.0,), (2.0,), (4.0,)]
    assert result.axis_1 == [1.0, 2.0, 4.0]


class Floored(Line):
    """A curve under a floor line that takes over at x = 3: the floor of a pulse width."""

    def __init__(self, curve):
        super().__init__(lambda x: max(curve(x), self.floor(x)))

    @staticmethod
    def floor(x):
        return 1.5 * x - 3.11

    def __call__(self, points, predict, neighbours=None):
        results = super().__call__(points, predict, neighbours)
        for point in points:
            results[point]["width_floor"] = self.floor(point[0])
        return results


def floor_bend(tolerance):
    """The bend tolerance for intervals with the floor at one end alone."""
    def crosses(low, high, metric):
        return (low[metric] - low[f"{metric}_floor"] < 1e-12) != (high[metric] - high[f"{metric}_floor"] < 1e-12)
    return Tolerance(relative=0.0, absolute=tolerance), crosses


def test_bend_alone_takes_its_own_tolerance():
    # a gentle curve that the loose tolerance lets pass, and a bend that it does not
    curve = lambda x: 1.0 + 0.1 * x + 0.01 * x * x
    loose = Tolerance(relative=0.0, absolute=0.5)
    plain = refine_line(Floored(curve), [1.0, 2.0, 4.0, 6.0], ["width"], loose, 8)
    assert plain.added_1 == []
    bent = refine_line(Floored(curve), [1.0, 2.0, 4.0, 6.0], ["width"], loose, 8, bend=floor_bend(0.003))
    assert bent.added_1 and all(2.0 < x < 4.0 for x in bent.added_1) and bent.residual == []


def test_bends_only_checks_no_other_interval():
    bench = Floored(lambda x: 1.0 + 0.1 * x + 0.1 * x * x)
    result = refine_line(bench, [1.0, 2.0, 4.0, 6.0], ["width"], TIGHT, 8, bend=floor_bend(0.003), bends_only=True)
    points, _, neighbours = bench.calls[0]
    assert points == [(1.0,), (2.0,), (4.0,), (6.0,)] and neighbours == {}
    # a curve this bent would gain points everywhere with the tight tolerance, but only the interval
    # that holds the bend (x = 4.19) is checked
    assert result.added_1 and all(4.0 < x < 6.0 for x in result.added_1)


def test_both_thirds_join_the_grid_so_that_no_interval_centre_was_simulated():
    bench = Line(lambda x: x ** 3)
    result = refine_line(bench, [1.0, 4.0], ["width"], Tolerance(relative=0.0, absolute=0.05), 3)
    centres = {round((low + high) / 2, 6) for low, high in zip(result.axis_1, result.axis_1[1:])}
    assert not centres & {point[0] for point in bench.asked}
