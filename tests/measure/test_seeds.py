import re

import pytest

from rageflop.measure import refine, seeds

NS = 1e-9
# seeds carry six significant digits, so a prediction that is exact in theory is good to 0.001 ps
EXACT = 1e-15
CLOCK_SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
DATA_SLEWS = [0.01, 0.04, 0.15, 0.325, 0.5, 1.5]


def plane(a, b, c):
    return lambda point: a + b * point[0] * NS + c * point[1] * NS


def evaluate(center, found):
    """A seed's center, with the searched values of earlier points put in for their vectors."""
    if not isinstance(center, str):
        return center
    text = re.sub(r"found_(rise|fall)_(\d+)", lambda m: repr(found[(m[1], int(m[2]))]), center)
    assert re.fullmatch(r"[\d.e()+\-* ]+", text), text
    return eval(text)


def seed_errors(seed_map, order, values):
    found = {(edge, index): values[edge](point) for edge in ("rise", "fall") for index, point in enumerate(order)}
    errors = {}
    for (edge, point), (center, _) in seed_map.items():
        if center is not None:
            errors[(edge, point)] = evaluate(center, found) - values[edge](point)
    return errors


ORDER = seeds.snake_order(refine.grid(CLOCK_SLEWS, DATA_SLEWS))
# first point, second point, and the first point of the second row: seeded from one neighbour alone
ONE_NEIGHBOUR = {ORDER[0], ORDER[1], ORDER[len(DATA_SLEWS)]}


def test_grid_seeds_predict_a_plane_exactly_from_two_neighbours_or_more():
    # unequal slopes on the two axes and unequal edges, so that a swapped axis or edge shows
    values = {"rise": plane(70e-12, 0.13, 0.02), "fall": plane(110e-12, -0.04, 0.31)}
    seed_map = seeds.grid_seeds(ORDER)
    errors = seed_errors(seed_map, ORDER, values)
    for (edge, point), error in errors.items():
        if point not in ONE_NEIGHBOUR:
            assert abs(error) < EXACT, (edge, point, error)
    assert seed_map[("rise", ORDER[0])][0] is None


def test_grid_seeds_half_widths_follow_the_prediction():
    seed_map = seeds.grid_seeds(ORDER)
    widths = {point: seed_map[("rise", point)][1] for point in ORDER}
    assert widths[ORDER[0]] == seeds.FIRST_HALF_WIDTH_S
    assert widths[ORDER[1]] == seeds.FIRST_HALF_WIDTH_S / 2
    # the first row and the first point of every later row extrapolate along one axis
    row_starts = [ORDER[row * len(DATA_SLEWS)] for row in range(1, len(CLOCK_SLEWS))]
    for point in ORDER[2:len(DATA_SLEWS)] + row_starts:
        assert widths[point] == seeds.ROW_HALF_WIDTH_S, point
    for point in set(ORDER) - set(ORDER[:len(DATA_SLEWS)]) - set(row_starts):
        assert widths[point] == seeds.PREDICTED_HALF_WIDTH_S, point


def test_row_starts_extrapolate_along_the_clock_slew():
    # a table that is straight along the clock slew and bent along the data slew
    values = {edge: (lambda point: 0.2 * point[0] * NS + 0.5 * (point[1] * NS) ** 2 / NS) for edge in ("rise", "fall")}
    errors = seed_errors(seeds.grid_seeds(ORDER), ORDER, values)
    for row in range(2, len(CLOCK_SLEWS)):
        assert abs(errors[("rise", ORDER[row * len(DATA_SLEWS)])]) < EXACT


def fresh_table(values):
    return dict(index_1=CLOCK_SLEWS, index_2=DATA_SLEWS,
                tables={edge: [[values[edge]((x1, x2)) / NS for x2 in DATA_SLEWS] for x1 in CLOCK_SLEWS]
                        for edge in ("rise", "fall")})


def test_aged_seeds_add_an_ageing_shift_predicted_from_the_neighbours():
    fresh = {"rise": plane(70e-12, 0.13, 0.02), "fall": plane(110e-12, -0.04, 0.31)}
    shift = {"rise": plane(6e-12, 0.004, -0.001), "fall": plane(13e-12, 0.004, 0.05)}
    aged = {edge: (lambda point, edge=edge: fresh[edge](point) + shift[edge](point)) for edge in ("rise", "fall")}
    seed_map = seeds.aged_seeds(ORDER, fresh_table(fresh))
    errors = seed_errors(seed_map, ORDER, aged)
    for (edge, point), error in errors.items():
        if point not in ONE_NEIGHBOUR:
            assert abs(error) < EXACT, (edge, point, error)

    # the first point starts from its fresh value, and no aged seed is wider than a row's
    center, half_width = seed_map[("fall", ORDER[0])]
    assert center == pytest.approx(fresh["fall"](ORDER[0]), rel=1e-9)
    assert half_width == seeds.ROW_HALF_WIDTH_S
    assert max(width for _, width in seed_map.values()) == seeds.ROW_HALF_WIDTH_S


def test_aged_seeds_refuse_a_fresh_table_without_an_edge():
    fresh = fresh_table({"rise": plane(70e-12, 0.13, 0.02), "fall": plane(110e-12, -0.04, 0.31)})
    del fresh["tables"]["fall"]
    with pytest.raises(KeyError):
        seeds.aged_seeds(ORDER, fresh)


# one axis: a pulse width, searched in rising order
LINE_ORDER = [(0.01,), (0.04,), (0.15,), (0.5,), (1.5,)]


def line(a, b):
    return lambda point: a + b * point[0] * NS


def test_line_seeds_follow_the_first_row_of_a_grid():
    values = {"rise": line(160e-12, 0.3), "fall": line(230e-12, 0.7)}
    seed_map = seeds.first_seeds(LINE_ORDER, ("rise", "fall"))
    assert seeds.search_order(list(reversed(LINE_ORDER))) == LINE_ORDER
    assert seed_map[("fall", (0.01,))] == (None, seeds.FIRST_HALF_WIDTH_S)
    assert seed_map[("fall", (0.04,))][1] == seeds.FIRST_HALF_WIDTH_S / 2
    found = {(edge, index): values[edge](point) for edge in values for index, point in enumerate(LINE_ORDER)}
    # two points on: straight extrapolation, exact on a line
    for point in LINE_ORDER[2:]:
        for edge in values:
            center, half_width = seed_map[(edge, point)]
            assert half_width == seeds.ROW_HALF_WIDTH_S
            assert abs(evaluate(center, found) - values[edge](point)) < EXACT


def test_line_seeds_of_one_edge():
    seed_map = seeds.first_seeds(LINE_ORDER, ("fall",))
    assert {edge for edge, _ in seed_map} == {"fall"}


def test_aged_line_seeds_add_the_shift_of_the_neighbours():
    fresh = {"index_1": [point[0] for point in LINE_ORDER],
             "tables": {"fall": [line(230e-12, 0.7)(point) / NS for point in LINE_ORDER]}}
    aged = line(236e-12, 0.75)
    seed_map = seeds.aged_seeds(LINE_ORDER, fresh, ("fall",))
    found = {("fall", index): aged(point) for index, point in enumerate(LINE_ORDER)}
    center, half_width = seed_map[("fall", (0.01,))]
    assert center == pytest.approx(line(230e-12, 0.7)((0.01,)), rel=1e-9)
    for point in LINE_ORDER[2:]:
        assert abs(evaluate(seed_map[("fall", point)][0], found) - aged(point)) < EXACT
    assert max(width for _, width in seed_map.values()) == seeds.ROW_HALF_WIDTH_S
