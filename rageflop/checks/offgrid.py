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


def offgrid_points(index_1, index_2):
    """Centres of the first cell, of an interior cell and of the last cell of a grid.

    Constraint refinement simulates interval midpoints on grid lines only, so no cell centre of the
    final grid was ever simulated."""
    picks = []
    for label, axis in (("index_1", index_1), ("index_2", index_2)):
        intervals = len(axis) - 1
        if intervals < 3:
            raise CheckError(f"{label} {list(axis)} has {intervals} intervals, and no interior cell")
        picks.append([0, intervals // 2, intervals - 1])
    return [(float(refine.midpoint(index_1[i], index_1[i + 1])), float(refine.midpoint(index_2[j], index_2[j + 1])))
            for i, j in zip(*picks)]


def refuse_seen_points(points, index_1, index_2, simulated):
    """A check point on a grid line, or one that the refinement simulated, tests nothing."""
    for point in points:
        for label, axis, value in (("index_1", index_1, point[0]), ("index_2", index_2, point[1])):
            if any(abs(value - grid) < 1e-9 for grid in axis):
                raise CheckError(f"check point {point} lies on the {label} grid {list(axis)}")
        if any(abs(point[0] - seen[0]) < 1e-9 and abs(point[1] - seen[1]) < 1e-9 for seen in simulated):
            raise CheckError(f"check point {point} was simulated by the fresh corner's refinement")


def table_rows(group_data, direct, points):
    rows = []
    for point in points:
        if point not in direct:
            raise CheckError(f"{group_data['group']}: no direct run at {point}")
        for edge in ("rise", "fall"):
            table = tables.interpolate(group_data["index_1"], group_data["index_2"], group_data["tables"][edge], *point)
            rows.append(Row(group_data["group"], edge, point, table * 1e3, direct[point][edge] / PS,
                            direct[point].get(f"{edge}_probes")))
    return rows


def simulated_points(cell, group, build):
    """Every point that the fresh corner's table run simulated, check points included."""
    path = Job(cell, corners.FRESH, Path(build)).tables / f"{group}.json"
    if not path.is_file():
        raise CheckError(f"{path} is missing; the check points are chosen against its simulated points")
    try:
        return [(float(point["index_1"]), float(point["index_2"])) for point in json.loads(path.read_text())["points"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path} does not read: {error!r}") from None


def offgrid(cell_name, corner, group, build="build"):
    """Direct searches on the corner's own netlist at cell centres of the written table."""
    cell = cells.cell(cell_name)
    job = Job(cell, corner, Path(build))
    arcs = [arc for arc in cell.constraint_arcs if f"{arc.timing_type.split('_')[0]}_{arc.pin}" == group]
    if not arcs:
        raise CheckError(f"{cell.full_name} has no constraint group {group}")
    arc = arcs[0]
    library = Path(build) / "lib" / corner / f"{cell.full_name}.lib"
    data = read_constraint(library, cell.full_name, arc.pin, arc.related_pin, arc.timing_type, arc.when)
    data["group"] = group
    points = offgrid_points(data["index_1"], data["index_2"])
    refuse_seen_points(points, data["index_1"], data["index_2"], simulated_points(cell, group, build))
    seeds = {(edge, point): (tables.interpolate(data["index_1"], data["index_2"], data["tables"][edge], *point) * NS,
                             PREDICTED_HALF_WIDTH_S)
             for edge in ("rise", "fall") for point in points}
    direct = constraint.search(job, arc, points, seeds, kit_thresholds(), f"offgrid_{group}", direct=True,
                               resolution_s=DIRECT_RESOLUTION_S, max_probes=DIRECT_MAX_PROBES)
    return table_rows(data, direct, points)


# Off-grid results, as the aged-minus-fresh check reads them
def results_path(build, cell_name, corner, group):
    return Path(build) / "checks" / f"offgrid.{kit.full_name(cell_name)}.{corner}.{group}.json"


def results_data(rows):
    return dict(limit_ps=CONSTRAINT_LIMIT_PS, resolution_ps=DIRECT_RESOLUTION_S / PS,
                rows=[dict(group=row.group, edge=row.edge, clock_slew_ns=row.point[0], data_slew_ns=row.point[1],
                           table_ps=row.table_ps, direct_ps=row.direct_ps, error_ps=row.error_ps, probes=row.probes)
                      for row in rows])


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run make check-offgrid first")
    try:
        data = json.loads(path.read_text())
        resolution_ps = float(data["resolution_ps"])
        rows = [Row(item["group"], item["edge"], (float(item["clock_slew_ns"]), float(item["data_slew_ns"])),
                    float(item["table_ps"]), float(item["direct_ps"]), item.get("probes")) for item in data["rows"]]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path} does not read: {error!r}") from None
    if resolution_ps > DIRECT_RESOLUTION_S / PS + 1e-9:
        raise CheckError(f"{path} holds searches of {resolution_ps:g} ps resolution, "
                         f"coarser than the {DIRECT_RESOLUTION_S / PS:g} ps that the change needs")
    if not rows:
        raise CheckError(f"{path} holds no rows")
    return rows
