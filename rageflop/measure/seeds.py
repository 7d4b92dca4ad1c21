"""Order and seeds of the constraint searches, as nutmeg expressions over earlier results."""
from . import tables
from .bench import NS

FIRST_SEEDS_S = {"setup": 0.2e-9, "hold": -0.1e-9}
FIRST_HALF_WIDTH_S = 100e-12
# On dfxtp_1's fresh tables, extrapolations along one axis missed by a median of 7 to 10 ps and at
# most 21 ps, and predictions from both axes by a median of 0.3 to 0.4 ps and at most 6 ps.
ROW_HALF_WIDTH_S = 5e-12
PREDICTED_HALF_WIDTH_S = 1e-12


def snake(rows, columns):
    """Grid order in which every point follows a neighbour."""
    order = []
    for row in range(rows):
        line = [(row, column) for column in range(columns)]
        order += line if row % 2 == 0 else line[::-1]
    return order


def store_name(edge, index):
    return f"found_{edge}_{index}"


def snake_order(grid_points):
    wanted = set(grid_points)
    rows = sorted({point[0] for point in grid_points})
    columns = sorted({point[1] for point in grid_points})
    order = [(rows[row], columns[column]) for row, column in snake(len(rows), len(columns))]
    return [point for point in order if point in wanted]


def _extrapolated(term, first, second, scale):
    return f"{term(second)} + ({term(second)} - {term(first)}) * {scale:.6g}"


def grid_seeds(order, base=None):
    """Seeds for a grid searched in snake order, as nutmeg expressions over earlier results.

    Row 0 extrapolates along the data slew, and the first point of a later row along the clock slew.
    The other points follow the row above, offset by the difference that the previous point of the
    row showed. With base, {edge: {point: seconds}}, the same rules predict each point's difference
    from its base value."""
    seeds = {}
    position = {point: index for index, point in enumerate(order)}
    for edge in ("rise", "fall"):
        def term(point):
            name = store_name(edge, position[point])
            return f"({name} - {base[edge][point]:.6e})" if base else name

        for index, (clock_slew, data_slew) in enumerate(order):
            earlier = order[:index]
            above = sorted(point for point in earlier if point[1] == data_slew and point[0] < clock_slew)
            row = [point for point in earlier if point[0] == clock_slew]
            if index == 0:
                prediction, half_width = None, FIRST_HALF_WIDTH_S
            elif above and row and (above[-1][0], row[-1][1]) in earlier:
                last_above, neighbour = above[-1], row[-1]
                prediction = f"{term(last_above)} + ({term(neighbour)} - {term((last_above[0], neighbour[1]))})"
                half_width = PREDICTED_HALF_WIDTH_S
            elif len(above) >= 2:
                first, second = above[-2], above[-1]
                scale = (clock_slew - second[0]) / (second[0] - first[0])
                prediction, half_width = _extrapolated(term, first, second, scale), ROW_HALF_WIDTH_S
            elif above:
                prediction, half_width = term(above[-1]), ROW_HALF_WIDTH_S
            elif len(row) >= 2:
                first, second = row[-2], row[-1]
                scale = (data_slew - second[1]) / (second[1] - first[1])
                prediction, half_width = _extrapolated(term, first, second, scale), ROW_HALF_WIDTH_S
            else:
                prediction, half_width = term(row[-1]), FIRST_HALF_WIDTH_S / 2
            if base:
                value = base[edge][(clock_slew, data_slew)]
                center = value if prediction is None else f"{value:.6e} + {prediction}"
                seeds[(edge, (clock_slew, data_slew))] = (center, min(half_width, ROW_HALF_WIDTH_S))
            else:
                seeds[(edge, (clock_slew, data_slew))] = (prediction, half_width)
    return seeds


def aged_seeds(order, fresh):
    """Each aged point starts from its fresh value plus the ageing shift that its searched
    neighbours predict, by the rules of the fresh grid's seeds."""
    base = {edge: {point: tables.interpolate(fresh["index_1"], fresh["index_2"], fresh["tables"][edge], *point) * NS
                   for point in order}
            for edge in ("rise", "fall")}
    return grid_seeds(order, base)
