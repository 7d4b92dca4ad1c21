import pytest

from rageflop.measure import constraint
from rageflop.measure.seeds import PREDICTED_HALF_WIDTH_S, store_name

PS = 1e-12
AXIS_1 = [0.01, 0.04, 0.15, 0.325, 0.5]
AXIS_2 = [0.01, 0.15, 1.5]


def grid(axis_1=AXIS_1, axis_2=AXIS_2):
    return [(x1, x2) for x1 in axis_1 for x2 in axis_2]


def test_blocks_hold_two_rows_each_and_the_odd_row_alone():
    blocks = constraint.row_blocks(grid(), 2)
    assert [sorted({point[0] for point in block}) for block in blocks] == [[0.01, 0.04], [0.15, 0.325], [0.5]]
    assert sorted(point for block in blocks for point in block) == sorted(grid())


def test_a_block_runs_in_snake_order():
    first = constraint.row_blocks(grid(), 2)[0]
    assert first == [(0.01, 0.01), (0.01, 0.15), (0.01, 1.5), (0.04, 1.5), (0.04, 0.15), (0.04, 0.01)]


def test_blocks_do_not_depend_on_the_order_of_the_points():
    assert constraint.row_blocks(grid()[::-1], 2) == constraint.row_blocks(grid(), 2)


def test_check_rows_are_blocked_by_their_own_values():
    checks = [(0.025, 0.01), (0.025, 1.5), (0.0875, 0.01), (0.01, 0.08)]
    blocks = constraint.row_blocks(checks, 2)
    assert [sorted({point[0] for point in block}) for block in blocks] == [[0.01, 0.025], [0.0875]]


def test_count_blocks_are_as_equal_as_they_can_be():
    points = [(0.01, 0.01 * number) for number in range(1, 18)]
    blocks = constraint.count_blocks(points, 8)
    assert [len(block) for block in blocks] == [5, 6, 6]
    assert [point for block in blocks for point in block] == sorted(points)
    assert [len(block) for block in constraint.count_blocks(points[:8], 8)] == [8]
    assert [len(block) for block in constraint.count_blocks(points[:9], 8)] == [4, 5]


def test_check_seed_lies_between_its_neighbours_on_either_axis():
    results = {(0.01, 0.01): {"rise": 100 * PS, "fall": 40 * PS}, (0.04, 0.01): {"rise": 130 * PS, "fall": 10 * PS},
               (0.01, 0.15): {"rise": 80 * PS, "fall": 90 * PS}}
    neighbours = {(0.025, 0.01): ((0.01, 0.01), (0.04, 0.01)), (0.01, 0.115): ((0.01, 0.01), (0.01, 0.15))}
    seeds = constraint.interpolated_seeds(list(neighbours), neighbours, results, ("rise", "fall"))
    assert seeds[("rise", (0.025, 0.01))] == (pytest.approx(115 * PS), PREDICTED_HALF_WIDTH_S)
    assert seeds[("fall", (0.025, 0.01))] == (pytest.approx(25 * PS), PREDICTED_HALF_WIDTH_S)
    assert seeds[("rise", (0.01, 0.115))] == (pytest.approx(85 * PS), PREDICTED_HALF_WIDTH_S)
    assert seeds[("fall", (0.01, 0.115))] == (pytest.approx(77.5 * PS), PREDICTED_HALF_WIDTH_S)


def test_check_seed_without_a_measured_neighbour_fails():
    neighbours = {(0.025, 0.01): ((0.01, 0.01), (0.04, 0.01))}
    with pytest.raises(KeyError):
        constraint.interpolated_seeds(list(neighbours), neighbours, {(0.01, 0.01): {"rise": 0.0}}, ("rise",))


def test_every_block_seeds_from_its_own_points_alone():
    fresh = {"index_1": AXIS_1, "index_2": AXIS_2,
             "tables": {edge: [[0.1 + x1 + x2 for x2 in AXIS_2] for x1 in AXIS_1] for edge in ("rise", "fall")}}
    for block in constraint.row_blocks(grid(), 2):
        seeds = constraint.aged_seeds(block, fresh, ("rise", "fall"))
        outside = {store_name(edge, index) for edge in ("rise", "fall") for index in range(len(block), 40)}
        for center, _ in seeds.values():
            assert not any(name in str(center) for name in outside)
        head = seeds[("rise", block[0])][0]
        assert head == pytest.approx((0.1 + sum(block[0])) * 1e-9)
