"""Aged-minus-fresh check: the change of the tables against the change of the direct runs."""
from ..ageing import corners
from .offgrid import CheckError, Row

AGED_LIMIT_PS = 1.0


def aged_changes(fresh_rows, aged_rows):
    """Aged minus fresh of the tables and of the direct runs, at the points that both corners ran."""
    fresh = {(row.group, row.edge, row.point): row for row in fresh_rows}
    aged = {(row.group, row.edge, row.point): row for row in aged_rows}
    if len(fresh) != len(fresh_rows) or len(aged) != len(aged_rows):
        raise CheckError("off-grid results hold a point twice")
    if fresh.keys() != aged.keys():
        raise CheckError(f"the corners' off-grid results differ in their points: fresh only "
                         f"{sorted(fresh.keys() - aged.keys())}, aged only {sorted(aged.keys() - fresh.keys())}")
    return [Row(row.group, row.edge, row.point, aged[key].table_ps - row.table_ps,
                aged[key].direct_ps - row.direct_ps) for key, row in fresh.items()]


def aged_data(rows):
    return dict(limit_ps=AGED_LIMIT_PS, fresh_corner=corners.FRESH,
                rows=[dict(group=row.group, edge=row.edge, point_ns=list(row.point), table_change_ps=row.table_ps,
                           direct_change_ps=row.direct_ps, error_ps=row.error_ps)
                      for row in rows])
