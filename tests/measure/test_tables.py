import math

import pytest

from rageflop.measure.tables import TableError, check_table, interpolate, interpolate_line

# Corners 1, 5, 6 and 15 all differ and 1 + 15 != 5 + 6, so the table is no plane.
SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.002, 0.01, 0.05]
VALUES = [
    [1.0, 2.0, 5.0],
    [3.0, 4.5, 9.0],
    [6.0, 8.0, 15.0],
]


@pytest.mark.parametrize("x1, x2, expected", [
    # first interval of both axes, dx1 = 0.25, dx2 = 0.75
    # 0.75*0.25*1 + 0.25*0.25*3 + 0.25*0.75*4.5 + 0.75*0.75*2
    (0.2, 0.008, 2.34375),
    # last interval of both axes, dx1 = 0.7, dx2 = 0.75
    # 0.3*0.25*4.5 + 0.7*0.25*8 + 0.7*0.75*15 + 0.3*0.75*9
    (1.2, 0.04, 11.6375),
    # first row interval, last column interval, dx1 = 0.75, dx2 = 0.25
    # 0.25*0.75*2 + 0.75*0.75*4.5 + 0.75*0.25*9 + 0.25*0.25*5
    (0.4, 0.02, 4.90625),
    # last row interval, first column interval, dx1 = 0.4, dx2 = 0.5
    # 0.6*0.5*3 + 0.4*0.5*6 + 0.4*0.5*8 + 0.6*0.5*4.5
    (0.9, 0.006, 5.05),
])
def test_off_grid(x1, x2, expected):
    assert interpolate(SLEWS, LOADS, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12)


def test_axes_are_not_swapped():
    swapped = [list(row) for row in zip(*VALUES)]
    assert interpolate(SLEWS, LOADS, swapped, 0.2, 0.008) == pytest.approx(2.84375, rel=1e-12)


@pytest.mark.parametrize("x1, x2, expected", [
    (0.1, 0.002, 1.0),
    (0.1, 0.05, 5.0),
    (1.5, 0.002, 6.0),
    (0.5, 0.01, 4.5),
    (1.5, 0.05, 15.0),
])
def test_grid_points(x1, x2, expected):
    assert interpolate(SLEWS, LOADS, VALUES, x1, x2) == expected


def test_on_a_row_between_columns():
    assert interpolate(SLEWS, LOADS, VALUES, 0.5, 0.03) == pytest.approx(6.75, rel=1e-12)


@pytest.mark.parametrize("x1, x2", [
    (0.0999999, 0.01),
    (1.5000001, 0.01),
    (0.5, 0.0019999),
    (0.5, 0.0500001),
    (math.nan, 0.01),
])
def test_outside_the_range(x1, x2):
    with pytest.raises(TableError, match="point"):
        interpolate(SLEWS, LOADS, VALUES, x1, x2)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.5, 0.1, 1.5], LOADS, VALUES, "index_1 is not in increasing order"),
    (SLEWS, [0.002, 0.01, 0.01], VALUES, "index_2 has a duplicate value"),
    (SLEWS, LOADS, [row[:2] for row in VALUES], r"shape \(3, 2\)"),
    (SLEWS, LOADS, VALUES[:2], r"shape \(2, 3\)"),
    (SLEWS, LOADS, [VALUES[0], VALUES[1], [6.0, 8.0]], "not a rectangular table"),
    (SLEWS, LOADS, [VALUES[0], [3.0, math.nan, 9.0], VALUES[2]], "NaN"),
    ([0.1, math.nan, 1.5], LOADS, VALUES, "index_1 holds a NaN"),
    ([0.1], LOADS, [VALUES[0]], "at least two values"),
    (SLEWS, LOADS, [["1", "2", "x"]] * 3, "not a rectangular table of numbers"),
    (SLEWS, None, VALUES, r"shape \(3, 3\)"),
])
def test_garbled_tables(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        interpolate(index_1, index_2, values, 0.5, 0.01)


def test_missing_second_index():
    with pytest.raises(TableError, match="index_2 is missing"):
        interpolate(SLEWS, None, VALUES[0], 0.5, 0.01)


def test_one_dimensional_check():
    axis_1, axis_2, table = check_table(SLEWS, None, [1.0, 2.0, 3.0])
    assert axis_2 is None and table.shape == (3,)


# a pulse-width table: one index, ends that differ and a bend in the middle
WIDTHS = [0.2, 0.3, 0.7]


@pytest.mark.parametrize("x1, expected", [
    # first interval, 0.25 of the way: 0.2 + 0.25 * 0.1
    (0.2, 0.225),
    # last interval, 0.7 of the way: 0.3 + 0.7 * 0.4
    (1.2, 0.58),
    (0.1, 0.2), (0.5, 0.3), (1.5, 0.7),
])
def test_one_index_off_and_on_the_grid(x1, expected):
    assert interpolate_line(SLEWS, WIDTHS, x1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, values, x1, message", [
    (SLEWS, WIDTHS, 1.6, "outside the index range"),
    (SLEWS, WIDTHS, 0.05, "outside the index range"),
    (SLEWS, WIDTHS[:2], 0.2, "shape"),
    (SLEWS, [0.2, "x", 0.7], 0.2, "not a rectangular table"),
])
def test_one_index_garbled_or_outside_fails(index_1, values, x1, message):
    with pytest.raises(TableError, match=message):
        interpolate_line(index_1, values, x1)


# one axis: every interval of unequal width and slope
LINE = [0.01, 0.15, 0.5, 1.5]
LINE_VALUES = [0.16, 0.25, 0.83, 2.5]


@pytest.mark.parametrize("x, expected", [
    # first interval, 0.04 / 0.14 of the way
    (0.05, 0.16 + 0.04 / 0.14 * 0.09),
    # interior interval, halfway
    (0.325, (0.25 + 0.83) / 2),
    # last interval, 0.8 of the way
    (1.3, 0.83 + 0.8 * 1.67),
    (0.01, 0.16), (1.5, 2.5), (0.5, 0.83),
])
def test_one_axis_off_and_on_the_grid(x, expected):
    assert interpolate_line(LINE, LINE_VALUES, x) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x", [0.0099999, 1.5000001, math.nan])
def test_one_axis_outside_its_range_raises(x):
    with pytest.raises(TableError):
        interpolate_line(LINE, LINE_VALUES, x)


@pytest.mark.parametrize("values", [[0.16, 0.25, 0.83], [[0.16], [0.25], [0.83], [2.5]], [0.16, None, 0.83, 2.5]])
def test_one_axis_of_the_wrong_shape_or_garbled_raises(values):
    with pytest.raises(TableError):
        interpolate_line(LINE, values, 0.3)
