"""Look-up tables as static timing reads them."""
from bisect import bisect_right

import numpy as np


class TableError(ValueError):
    pass


def check_index(index, label="index"):
    try:
        values = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{label} is not a list of numbers: {error}") from None
    if values.ndim != 1:
        raise TableError(f"{label} must be a flat list, got {values.ndim} dimensions")
    if values.size < 2:
        raise TableError(f"{label} needs at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{label} holds a NaN or infinite value: {values.tolist()}")
    steps = np.diff(values)
    if np.any(steps == 0):
        raise TableError(f"{label} has a duplicate value: {values.tolist()}")
    if np.any(steps < 0):
        raise TableError(f"{label} is not in increasing order: {values.tolist()}")
    return values


def check_table(index_1, index_2, values):
    """Return the indexes and values as arrays; index_2 None means a 1-D table."""
    axis_1 = check_index(index_1, "index_1")
    axis_2 = None if index_2 is None else check_index(index_2, "index_2")
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"values are not a rectangular table of numbers: {error}") from None
    shape = (axis_1.size,) if axis_2 is None else (axis_1.size, axis_2.size)
    if table.shape != shape:
        raise TableError(f"values have shape {table.shape}, the indexes need {shape}")
    if not np.all(np.isfinite(table)):
        raise TableError("values hold a NaN or infinite entry")
    return axis_1, axis_2, table


def _interval(axis, point, label):
    if not np.isfinite(point):
        raise TableError(f"{label} point {point} is not a number")
    if point < axis[0] or point > axis[-1]:
        raise TableError(f"{label} point {point} is outside the index range [{axis[0]}, {axis[-1]}]")
    lower = min(bisect_right(axis.tolist(), point) - 1, axis.size - 2)
    fraction = (point - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def interpolate(index_1, index_2, values, x1, x2):
    """Bilinear value at (x1, x2); rows follow index_1 and columns index_2."""
    axis_1, axis_2, table = check_table(index_1, index_2, values)
    if axis_2 is None:
        raise TableError("index_2 is missing, a 2-D table is needed")
    row, dx1 = _interval(axis_1, float(x1), "index_1")
    column, dx2 = _interval(axis_2, float(x2), "index_2")

    y00 = table[row, column]
    y10 = table[row + 1, column]
    y01 = table[row, column + 1]
    y11 = table[row + 1, column + 1]
    return float((1 - dx1) * (1 - dx2) * y00
                 + dx1 * (1 - dx2) * y10
                 + dx1 * dx2 * y11
                 + (1 - dx1) * dx2 * y01)


def interpolate_line(index_1, values, x1):
    """Linear value at x1 of a one-axis table."""
    axis_1, _, table = check_table(index_1, None, values)
    row, dx1 = _interval(axis_1, float(x1), "index_1")
    return float((1 - dx1) * table[row] + dx1 * table[row + 1])
