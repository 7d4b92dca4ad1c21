"""Order and seeds of the constraint searches, as nutmeg expressions over earlier results."""
from . import tables
from .bench import NS

FIRST_SEEDS_S = {"setup": 0.2e-9, "hold": -0.1e-9}
FIRST_HALF_WIDTH_S = 100e-12
ROW_HALF_WIDTH_S = 30e-12
PREDICTED_HALF_WIDTH_S = 5e-12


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


def aged_seeds(order, fresh):
    """Each aged point starts from its fresh value plus the ageing shift that the point before it showed."""
    seeds = {}
    for edge in ("rise", "fall"):
        values = [tables.interpolate(fresh["index_1"], fresh["index_2"], fresh["tables"][edge], *point) * NS
                  for point in order]
        for index, point in enumerate(order):
            if index == 0:
                seeds[(edge, point)] = (values[0], ROW_HALF_WIDTH_S)
            else:
                expression = f"{values[index]:.6e} + ({store_name(edge, index - 1)} - {values[index - 1]:.6e})"
                seeds[(edge, point)] = (expression, PREDICTED_HALF_WIDTH_S)
    return seeds


def grid_seeds(order):
    """Seeds for a first grid searched in snake order, as nutmeg expressions over earlier results.

    Row 0 extrapolates along the data slew; later rows follow the row above, offset by the
    difference that the previous point of the row showed."""
    seeds = {}
    position = {point: index for index, point in enumerate(order)}
    for edge in ("rise", "fall"):
        for index, (clock_slew, data_slew) in enumerate(order):
            above = [point for point in order[:index] if point[1] == data_slew and point[0] < clock_slew]
            row = [point for point in order[:index] if point[0] == clock_slew]
            name = lambda point: store_name(edge, position[point])
            if index == 0:
                seeds[(edge, order[index])] = (None, FIRST_HALF_WIDTH_S)
            elif above and row:
                last_above = max(above)
                neighbour = row[-1]
                neighbour_above = (last_above[0], neighbour[1])
                if neighbour_above in position:
                    expression = f"{name(last_above)} + ({name(neighbour)} - {name(neighbour_above)})"
                    seeds[(edge, order[index])] = (expression, PREDICTED_HALF_WIDTH_S)
                else:
                    seeds[(edge, order[index])] = (name(last_above), ROW_HALF_WIDTH_S)
            elif above:
                seeds[(edge, order[index])] = (name(max(above)), ROW_HALF_WIDTH_S)
            elif len(row) >= 2:
                first, second = row[-2], row[-1]
                scale = (data_slew - second[1]) / (second[1] - first[1])
                expression = f"{name(second)} + ({name(second)} - {name(first)}) * {scale:.6g}"
                seeds[(edge, order[index])] = (expression, ROW_HALF_WIDTH_S)
            else:
                seeds[(edge, order[index])] = (name(row[-1]), FIRST_HALF_WIDTH_S / 2)
    return seeds


