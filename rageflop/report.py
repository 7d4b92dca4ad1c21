"""Result tables for the method document, from the built table groups."""
import argparse
import datetime
import json
import statistics
import sys
from pathlib import Path

from . import cells, files
from .generated import GeneratedError, commit, rst_table
from .ageing import corners, shift, stress
from .measure import tables
from .spice import netlist

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReportError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} is not JSON: {error}") from None


def load_group(build, corner, cell, group):
    return load(Path(build) / "tables" / corner / cell.full_name / f"{group}.json")


def changes(fresh, aged, table):
    """Aged minus fresh at every point of the aged grid, with the fresh table interpolated there. A table
    without index_2 (a pulse width) is compared along index_1 alone."""
    for name, data in (("fresh", fresh), ("aged", aged)):
        if table not in data.get("tables", {}):
            raise ReportError(f"{table}: the {name} group has no such table")
    rows = []
    line = aged.get("index_2") is None
    points = [((first,), (row,)) for row, first in enumerate(aged["index_1"])] if line else [
        ((first, second), (row, column)) for row, first in enumerate(aged["index_1"])
        for column, second in enumerate(aged["index_2"])]
    for point, place in points:
        try:
            if line:
                before = tables.interpolate_line(fresh["index_1"], fresh["tables"][table], *point)
            else:
                before = tables.interpolate(fresh["index_1"], fresh["index_2"], fresh["tables"][table], *point)
            after = aged["tables"][table]
            for index in place:
                after = after[index]
        except (tables.TableError, IndexError, TypeError) as error:
            raise ReportError(f"{table}: {error}") from None
        rows.append(dict(point=point, fresh=before, aged=after, change=after - before))
    if not rows:
        raise ReportError(f"{table}: no points to compare")
    return rows


def with_percent(rows):
    return [dict(row, percent=100 * row["change"] / row["fresh"]) for row in rows]


def summary(rows, key):
    """Least, median and greatest of one key over all points."""
    if not rows:
        raise ReportError("no points to summarise")
    ordered = sorted(rows, key=lambda row: row[key])
    return dict(least=ordered[0], median=statistics.median(row[key] for row in rows),
                greatest=ordered[-1], count=len(rows))


def delay_point(row):
    slew, load = row["point"]
    return f"{slew:g} ns, {load * 1000:g} fF"


def constraint_point(row):
    if len(row["point"]) == 1:
        return f"{row['point'][0]:g} ns slew"
    clock, data = row["point"]
    return f"{clock:g} ns clock, {data:g} ns data"


def delay_text(row):
    return f"{row['percent']:+.2f}% ({row['change'] * 1000:+.1f} ps at {delay_point(row)})"


def constraint_text(row):
    return f"{row['change'] * 1000:+.1f} ps at {constraint_point(row)}"


HEADER = ["table", "corner", "points", "least", "median", "greatest"]


def arc_groups(group, count):
    """Each delay arc's tables with the group's grid, in the form that changes() takes."""
    arcs = group.get("arcs")
    if not isinstance(arcs, list) or len(arcs) != count:
        raise ReportError(f"the delay group holds {len(arcs) if isinstance(arcs, list) else 'no'} arcs, "
                          f"the catalogue {count}")
    return [dict(index_1=group["index_1"], index_2=group["index_2"], tables=arc.get("tables", {})) for arc in arcs]


def delay_section(cell, fresh_corner, aged_corners, build):
    count = len(cell.delay_arcs)
    fresh = arc_groups(load_group(build, fresh_corner, cell, "delay"), count)
    aged = {corner: arc_groups(load_group(build, corner, cell, "delay"), count) for corner in aged_corners}
    body = []
    for number, arc in enumerate(cell.delay_arcs):
        prefix = "" if count == 1 else f"{arc.related_pin} to {arc.pin} {arc.timing_sense} "
        for table in DELAY_TABLES:
            if ("rise" if "rise" in table else "fall") not in arc.edges:
                continue
            for corner in aged_corners:
                result = summary(with_percent(changes(fresh[number], aged[corner][number], table)), "percent")
                body.append([f"{prefix}``{table}``", corner, str(result["count"]), delay_text(result["least"]),
                             f"{result['median']:+.2f}%", delay_text(result["greatest"])])
    return rst_table(HEADER, body)


def constraint_section(cell, fresh_corner, aged_corners, build):
    body = []
    for group in cell.arc_groups():
        if group == "delay":
            continue
        fresh = load_group(build, fresh_corner, cell, group)
        aged = {corner: load_group(build, corner, cell, group) for corner in aged_corners}
        for table in cell.constraint_arc(group).edges:
            for corner in aged_corners:
                result = summary(changes(fresh, aged[corner], table), "change")
                body.append([f"{group} {table}", corner, str(result["count"]), constraint_text(result["least"]),
                             f"{result['median'] * 1000:+.1f} ps", constraint_text(result["greatest"])])
    return rst_table(HEADER, body)


def shift_section(cell, aged_corners, build):
    path = Path(build) / "extracted" / f"{cell.full_name}.spice"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        subcircuit = netlist.read_subcircuit(path, cell.full_name)
        probabilities = stress.stress_probabilities(subcircuit, cells.activity(cell.name))
        shifts = {corner: corners.shift_set(corner, subcircuit) for corner in aged_corners}
    except (netlist.NetlistError, stress.StressError, shift.ShiftError, cells.CatalogueError) as error:
        raise ReportError(f"{cell.full_name}: {error}") from None
    body = [[f"``{key}``", f"{probabilities[key]:.3f}",
             *(f"{shifts[corner][key] * 1000:.1f} mV" for corner in aged_corners)]
            for key in sorted(probabilities, key=lambda key: (probabilities[key], key))]
    return rst_table(["pMOS (gate:channel:channel)", "SP", *aged_corners], body)


def grid_section(cell, corner_names, build):
    body = []
    for corner in corner_names:
        for group in cell.arc_groups():
            data = load_group(build, corner, cell, group)
            added_1 = ", ".join(f"{value:g}" for value in data["added_1"]) or "none"
            if data.get("index_2") is None:
                body.append([corner, group, str(len(data["index_1"])), added_1, "(one axis)"])
                continue
            added_2 = ", ".join(f"{value:g}" for value in data["added_2"]) or "none"
            size = f"{len(data['index_1'])}" if data.get("index_2") is None else \
                f"{len(data['index_1'])} x {len(data['index_2'])}"
            body.append([corner, group, size, added_1, added_2])
    return rst_table(["corner", "group", "grid", "added to index_1", "added to index_2"], body)


def write(cell_name, aged_corners, build, output):
    cell = cells.cell(cell_name)
    fresh_corner = corners.FRESH
    for corner in aged_corners:
        try:
            corners.corner(corner)
        except corners.CornerError as error:
            raise ReportError(error.args[0]) from None
        if corner == fresh_corner:
            raise ReportError(f"{corner} is the fresh corner; name aged corners")
    named = ", ".join(f"``{corner}``" for corner in aged_corners)
    command = f"python3 -m rageflop.report {cell_name} {' '.join(aged_corners)} --output {output}"
    text = [
        f".. Generated by ``{command}`` from ``{build}/tables`` at commit {commit()} on "
        f"{datetime.date.today().isoformat()}. Do not edit.",
        "",
        f"Threshold shift of each pMOS of {cell.full_name} at {named}. SP is the device's stress probability under "
        f"the cell's activity profile, which a per-device SP corner takes, and a uniform DC corner takes SP = 1 for "
        f"every pMOS:",
        "",
        shift_section(cell, aged_corners, build),
        "",
        f"Change of the CK-to-Q tables from ``{fresh_corner}`` to {named}, over every point of the aged "
        f"delay grid (the fresh table is interpolated where its grid differs):",
        "",
        delay_section(cell, fresh_corner, aged_corners, build),
        "",
        "Change of the constraint tables (aged minus fresh), by the edge of the constrained pin (for a pulse "
        "width, rise is the high pulse and fall the low one):",
        "",
        constraint_section(cell, fresh_corner, aged_corners, build),
        "",
        "Grids after refinement (index_1 is the input or clock slew in ns, index_2 the load in pF or the data "
        "slew in ns; a pulse width has the pin's own slew alone):",
        "",
        grid_section(cell, [fresh_corner, *aged_corners], build),
        "",
    ]
    files.write_text(output, "\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rageflop.report")
    parser.add_argument("cell")
    parser.add_argument("corners", nargs="+", metavar="corner", help="aged corners, compared with the fresh one")
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.cell, arguments.corners, arguments.build, arguments.output)
    except (ReportError, GeneratedError, cells.CatalogueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
