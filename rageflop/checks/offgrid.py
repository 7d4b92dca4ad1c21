"""Off-grid check: direct searches at cell centres of the written tables, on the corner's own netlist."""
import json
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..ageing import corners
from ..liberty.header import kit_thresholds
from ..liberty.reader import read_constraint
from ..measure import constraint, refine, tables
from ..measure.bench import Job
from ..measure.seeds import PREDICTED_HALF_WIDTH_S

NS = 1e-9
PS = 1e-12

CONSTRAINT_LIMIT_PS = 5.0

# Direct searches close their bracket to 0.02 ps, so that the difference of two of them is good to
# 0.02 ps against the 1 ps bound of the aged-minus-fresh change. The probe limit is the tables' 20
# and five halvings from 0.5 ps to 0.02 ps.
DIRECT_RESOLUTION_S = 0.02e-12
DIRECT_MAX_PROBES = constraint.MAX_PROBES + 5


class CheckError(RuntimeError):
    pass


@dataclass
class Row:
    group: str
    edge: str
    point: tuple
    table_ps: float
    direct_ps: float
    probes: int = None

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


def axes(index_1, index_2):
    return (("index_1", index_1),) if index_2 is None else (("index_1", index_1), ("index_2", index_2))


def offgrid_points(index_1, index_2=None):
    """Centres of the first cell, of an interior cell and of the last cell of a grid, or of the first,
    an interior and the last interval of a table with one axis.

    Constraint refinement simulates interval midpoints on grid lines only, and a one-axis table is
    checked at the thirds of each interval, so no such centre of the final grid was ever
    simulated."""
    picks = []
    for label, axis in axes(index_1, index_2):
        intervals = len(axis) - 1
        if intervals < 3:
            raise CheckError(f"{label} {list(axis)} has {intervals} intervals, and no interior cell")
        picks.append([0, intervals // 2, intervals - 1])
    centres = [[float(refine.midpoint(axis[i], axis[i + 1])) for i in pick]
               for (_, axis), pick in zip(axes(index_1, index_2), picks)]
    return list(zip(*centres))


def refuse_seen_points(points, index_1, index_2, simulated):
    """A check point on a grid line, or one that the refinement simulated, tests nothing."""
    for point in points:
        for (label, axis), value in zip(axes(index_1, index_2), point):
            if any(abs(value - grid) < 1e-9 for grid in axis):
                raise CheckError(f"check point {point} lies on the {label} grid {list(axis)}")
        for seen in simulated:
            if len(seen) == len(point) and all(abs(value - other) < 1e-9 for value, other in zip(point, seen)):
                raise CheckError(f"check point {point} was simulated by the fresh corner's refinement")


def table_value(group_data, edge, point):
    if group_data.get("index_2") is None:
        return tables.interpolate_line(group_data["index_1"], group_data["tables"][edge], *point)
    return tables.interpolate(group_data["index_1"], group_data["index_2"], group_data["tables"][edge], *point)


def table_rows(group_data, direct, points, edges=("rise", "fall")):
    rows = []
    for point in points:
        if point not in direct:
            raise CheckError(f"{group_data['group']}: no direct run at {point}")
        for edge in edges:
            if edge not in group_data["tables"]:
                raise CheckError(f"{group_data['group']}: the table of the {edge} edge is missing")
            rows.append(Row(group_data["group"], edge, point, table_value(group_data, edge, point) * 1e3,
                            direct[point][edge] / PS, direct[point].get(f"{edge}_probes")))
    return rows


def read_group(path):
    """A table group as the table step wrote it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path} is not JSON: {error}") from None


def fresh_group(cell, group, build):
    path = Job(cell, corners.FRESH, Path(build)).tables / f"{group}.json"
    if not path.is_file():
        raise CheckError(f"{path} is missing; the check points are chosen from its grid and simulated points")
    return path, read_group(path)


def simulated_points(cell, group, build, corner=corners.FRESH):
    """Every point that the table run of the fresh corner, and of the given one, simulated, check points
    included."""
    paths = [fresh_group(cell, group, build)[0]]
    if corner != corners.FRESH:
        paths.append(Job(cell, corner, Path(build)).tables / f"{group}.json")
    points = []
    for path in paths:
        try:
            points += [tuple(float(point[name]) for name in ("index_1", "index_2") if name in point)
                       for point in read_group(path)["points"]]
        except (ValueError, KeyError, TypeError) as error:
            raise CheckError(f"{path} does not read: {error!r}") from None
    return points


def fresh_grid(cell, group, build):
    """The fresh table's indexes, from which every corner's check points are taken: an aged corner keeps
    that grid, and a pulse-width table only adds points to it."""
    path, data = fresh_group(cell, group, build)
    try:
        return [float(value) for value in data["index_1"]], (
            None if data.get("index_2") is None else [float(value) for value in data["index_2"]])
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path} does not read: {error!r}") from None


def written_group(cell, arc, corner, build, source):
    """The arc's tables from the written library, or with source "tables" from the table step's own file."""
    if source == "tables":
        path = Job(cell, corner, Path(build)).tables / f"{arc.group}.json"
        data = read_group(path)
        try:
            return dict(index_1=data["index_1"], index_2=data.get("index_2"),
                        tables={edge: data["tables"][edge] for edge in arc.edges})
        except (KeyError, TypeError) as error:
            raise CheckError(f"{path} does not read: {error!r}") from None
    if source != "liberty":
        raise CheckError(f"table source {source!r} is neither liberty nor tables")
    library = Path(build) / "lib" / corner / f"{cell.full_name}.lib"
    # constraint groups are written without when
    return read_constraint(library, cell.full_name, arc.pin, arc.related_pin, arc.timing_type, None, arc.edges)


def offgrid(cell_name, corner, group, build="build", source="liberty"):
    """Direct searches on the corner's own netlist at cell centres of the fresh table's grid, against the
    written table."""
    cell = cells.cell(cell_name)
    job = Job(cell, corner, Path(build))
    try:
        arc = cell.constraint_arc(group)
    except cells.CatalogueError as error:
        raise CheckError(error.args[0]) from None
    data = written_group(cell, arc, corner, build, source)
    data["group"] = group
    points = offgrid_points(*fresh_grid(cell, group, build))
    refuse_seen_points(points, data["index_1"], data.get("index_2"), simulated_points(cell, group, build, corner))
    seeds = {(edge, point): (table_value(data, edge, point) * NS, PREDICTED_HALF_WIDTH_S)
             for edge in arc.edges for point in points}
    direct = constraint.search(job, arc, points, seeds, kit_thresholds(), f"offgrid_{group}", direct=True,
                               resolution_s=DIRECT_RESOLUTION_S, max_probes=DIRECT_MAX_PROBES)
    return table_rows(data, direct, points, arc.edges)


def point_text(point):
    if len(point) == 1:
        return f"{point[0]} ns slew"
    return f"clock {point[0]} ns, data {point[1]} ns"


# Off-grid results, as the aged-minus-fresh check reads them
def results_path(build, cell_name, corner, group):
    return Path(build) / "checks" / f"offgrid.{kit.full_name(cell_name)}.{corner}.{group}.json"


def results_data(rows, source="liberty"):
    return dict(limit_ps=CONSTRAINT_LIMIT_PS, resolution_ps=DIRECT_RESOLUTION_S / PS, source=source,
                rows=[dict(group=row.group, edge=row.edge, point_ns=list(row.point), table_ps=row.table_ps,
                           direct_ps=row.direct_ps, error_ps=row.error_ps, probes=row.probes)
                      for row in rows])


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run make check-offgrid first")
    try:
        data = json.loads(path.read_text())
        resolution_ps = float(data["resolution_ps"])
        if not all(isinstance(item["point_ns"], list) and len(item["point_ns"]) in (1, 2) for item in data["rows"]):
            raise ValueError("a row's point_ns is not a list of one or two slews")
        rows = [Row(item["group"], item["edge"], tuple(float(value) for value in item["point_ns"]),
                    float(item["table_ps"]), float(item["direct_ps"]), item.get("probes")) for item in data["rows"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path} does not read: {error!r}") from None
    if resolution_ps > DIRECT_RESOLUTION_S / PS + 1e-9:
        raise CheckError(f"{path} holds searches of {resolution_ps:g} ps resolution, "
                         f"coarser than the {DIRECT_RESOLUTION_S / PS:g} ps that the change needs")
    if not rows:
        raise CheckError(f"{path} holds no rows")
    return rows
