"""Order and seeds of the constraint searches, as nutmeg expressions over earlier results."""
from . import tables
from .bench import NS

EDGES = ("rise", "fall")
# dfrtp_4 recovers with RESET_B released after the clock and removes with it released well after,
# at 0.04 ns slews (fresh, 2026-12-20)
FIRST_SEEDS_S = {"setup": 0.2e-9, "hold": -0.1e-9, "recovery": -0.2e-9, "removal": 0.2e-9, "width": 0.3e-9}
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


def grid_seeds(order, base=None, edges=EDGES):
    """Seeds for a grid searched in snake order, as nutmeg expressions over earlier results.

    Row 0 extrapolates along the data slew, and the first point of a later row along the clock slew.
    The other points follow the row above, offset by the difference that the previous point of the
    row showed. With base, {edge: {point: seconds}}, the same rules predict each point's difference
    from its base value."""
    seeds = {}
    position = {point: index for index, point in enumerate(order)}
    for edge in edges:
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


def line_seeds(order, base=None, edges=EDGES):
    """Seeds for a one-axis table searched in rising order, by the rules of a grid's first row."""
    row = [(0.0, point[0]) for point in order]
    row_base = None if base is None else {edge: {(0.0, point[0]): value for point, value in base[edge].items()}
                                          for edge in edges}
    seeds = grid_seeds(row, row_base, edges)
    return {(edge, (point[1],)): seed for (edge, point), seed in seeds.items()}


def search_order(points):
    """Snake order on a grid, rising order on one axis."""
    if all(len(point) == 1 for point in points):
        return sorted(points)
    return snake_order(points)


def first_seeds(order, edges=EDGES):
    return line_seeds(order, None, edges) if len(order[0]) == 1 else grid_seeds(order, None, edges)


def fresh_value(fresh, edge, point):
    if len(point) == 1:
        return tables.interpolate_line(fresh["index_1"], fresh["tables"][edge], point[0])
    return tables.interpolate(fresh["index_1"], fresh["index_2"], fresh["tables"][edge], *point)


def aged_seeds(order, fresh, edges=EDGES):
    """Each aged point starts from its fresh value plus the ageing shift that its searched
    neighbours predict, by the rules of the fresh grid's seeds."""
    base = {edge: {point: fresh_value(fresh, edge, point) * NS for point in order} for edge in edges}
    if len(order[0]) == 1:
        return line_seeds(order, base, edges)
    return grid_seeds(order, base, edges)
