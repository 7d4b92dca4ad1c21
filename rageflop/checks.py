"""Own checks of the written tables against direct transistor-level runs."""
from dataclasses import dataclass
from pathlib import Path

from . import cells, characterize, liberty, tables
from .stimulus import kit_thresholds

NS = 1e-9
PS = 1e-12

# (clock slew, data slew) in ns: off every base grid point and every refinement midpoint,
# one of them in the last interval of both axes
OFFGRID_POINTS = [(0.07, 0.3), (0.3, 1.2), (1.2, 0.02)]
CONSTRAINT_LIMIT_PS = 5.0


class CheckError(RuntimeError):
    pass


@dataclass
class Row:
    group: str
    edge: str
    point: tuple
    table_ps: float
    direct_ps: float

    @property
    def error_ps(self):
        return self.direct_ps - self.table_ps


def worst(rows):
    if not rows:
        raise CheckError("no rows to judge")
    return max(rows, key=lambda row: abs(row.error_ps))


def judge(rows, limit_ps):
    """Rows whose table value misses the direct run by more than the limit."""
    if limit_ps <= 0:
        raise CheckError(f"limit {limit_ps} ps must be positive")
    worst(rows)
    return [row for row in rows if abs(row.error_ps) > limit_ps]


def table_rows(group_data, direct, points):
    rows = []
    for point in points:
        if point not in direct:
            raise CheckError(f"{group_data['group']}: no direct run at {point}")
        for edge in ("rise", "fall"):
            table = tables.interpolate(group_data["index_1"], group_data["index_2"], group_data["tables"][edge], *point)
            rows.append(Row(group_data["group"], edge, point, table * 1e3, direct[point][edge] / PS))
    return rows


def offgrid(cell_name, corner, group, build="build", points=OFFGRID_POINTS):
    """Direct searches on the corner's own netlist at points the tables never saw, against the written library."""
    cell = cells.cell(cell_name)
    job = characterize.Job(cell, corner, Path(build))
    arcs = [arc for arc in cell.constraint_arcs if f"{arc.timing_type.split('_')[0]}_{arc.pin}" == group]
    if not arcs:
        raise CheckError(f"{cell.full_name} has no constraint group {group}")
    arc = arcs[0]
    library = Path(build) / "lib" / f"{corner}.lib"
    data = liberty.read_constraint(library, cell.full_name, arc.pin, arc.related_pin, arc.timing_type, arc.when)
    data["group"] = group
    for point in points:
        for axis, value in zip(("index_1", "index_2"), point):
            if any(abs(value - grid) < 1e-9 for grid in data[axis]):
                raise CheckError(f"check point {point} lies on the {axis} grid of {library}")
    seeds = {(edge, point): (tables.interpolate(data["index_1"], data["index_2"], data["tables"][edge], *point) * NS,
                             characterize.PREDICTED_HALF_WIDTH_S)
             for edge in ("rise", "fall") for point in points}
    direct = characterize.search(job, arc, list(points), seeds, kit_thresholds(), f"offgrid_{group}", direct=True)
    return table_rows(data, direct, points)
