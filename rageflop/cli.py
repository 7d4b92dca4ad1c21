"""Command line for the make targets."""
import argparse
import json
import sys
from pathlib import Path

from . import assemble, cells, characterize, checks, corners, files, kit, liberty
from .stimulus import kit_thresholds as thresholds




def write_json(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


def command_netlist(arguments):
    job = characterize.Job(cells.cell(arguments.cell), arguments.corner, Path(arguments.build))
    characterize.write_netlists(job)


def command_table(arguments):
    cell = cells.cell(arguments.cell)
    job = characterize.Job(cell, arguments.corner, Path(arguments.build))
    limits = thresholds()
    fresh = json.loads(Path(arguments.seed).read_text()) if arguments.seed else None
    if arguments.group == "delay":
        data = characterize.delay_group(job, limits, fresh)
    elif arguments.group == "leakage":
        data = characterize.leakage_group(job, limits)
    else:
        arcs = [arc for arc in cell.constraint_arcs
                if f"{arc.timing_type.split('_')[0]}_{arc.pin}" == arguments.group]
        if not arcs:
            raise SystemExit(f"{cell.full_name} has no table group {arguments.group} "
                             f"(groups: {', '.join(cell.arc_groups() + ['leakage'])})")
        data = characterize.constraint_group(job, arcs[0], limits, fresh)
    write_json(data, job.tables / f"{arguments.group}.json")


def command_liberty(arguments):
    assemble.write(arguments.cell, arguments.corner, arguments.build)


def command_merge(arguments):
    liberty.merge(arguments.files, arguments.output)


def command_offgrid(arguments):
    rows = checks.offgrid(arguments.cell, arguments.corner, arguments.group, arguments.build)
    misses = checks.judge(rows, checks.CONSTRAINT_LIMIT_PS)
    files.write_json(checks.results_path(arguments.build, arguments.cell, arguments.corner, arguments.group),
                     checks.results_data(rows))
    name = f"{kit.full_name(arguments.cell)}.{arguments.corner}.{arguments.group}"
    for row in rows:
        verdict = "miss" if row in misses else "pass"
        print(f"{verdict} offgrid {name} {row.edge} at clock {row.point[0]} ns, data {row.point[1]} ns: "
              f"table {row.table_ps:.2f} ps, direct {row.direct_ps:.2f} ps, error {row.error_ps:+.2f} ps "
              f"(limit {checks.CONSTRAINT_LIMIT_PS:g} ps, {row.probes:.0f} probes)")
    return 1 if misses else 0


def command_aged(arguments):
    if arguments.corner == corners.FRESH:
        raise checks.CheckError(f"{arguments.corner} is the fresh corner; name an aged corner")
    fresh = checks.read_results(checks.results_path(arguments.build, arguments.cell, corners.FRESH, arguments.group))
    aged = checks.read_results(checks.results_path(arguments.build, arguments.cell, arguments.corner, arguments.group))
    rows = checks.aged_changes(fresh, aged)
    misses = checks.judge(rows, checks.AGED_LIMIT_PS)
    name = f"{kit.full_name(arguments.cell)}.{arguments.corner}.{arguments.group}"
    files.write_json(Path(arguments.build) / "checks" / f"aged.{name}.json", checks.aged_data(rows))
    for row in rows:
        verdict = "miss" if row in misses else "pass"
        print(f"{verdict} aged {name} {row.edge} at clock {row.point[0]} ns, data {row.point[1]} ns: "
              f"table change {row.table_ps:+.2f} ps, direct change {row.direct_ps:+.2f} ps, "
              f"error {row.error_ps:+.2f} ps (limit {checks.AGED_LIMIT_PS:g} ps)")
    return 1 if misses else 0


def command_groups(arguments):
    print(" ".join(cells.cell(arguments.cell).arc_groups() + ["leakage"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rageflop")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the template and corner netlists of a cell")
    netlist.add_argument("cell")
    netlist.add_argument("corner")
    netlist.set_defaults(run=command_netlist)

    table = commands.add_parser("table", help="characterise one table group")
    table.add_argument("cell")
    table.add_argument("corner")
    table.add_argument("group")
    table.add_argument("--seed", help="the fresh corner's group, to seed aged searches")
    table.set_defaults(run=command_table)

    lib = commands.add_parser("liberty", help="write one cell's Liberty at a corner")
    lib.add_argument("cell")
    lib.add_argument("corner")
    lib.set_defaults(run=command_liberty)

    merge = commands.add_parser("merge", help="merge per-cell Liberty files of one corner")
    merge.add_argument("output")
    merge.add_argument("files", nargs="+")
    merge.set_defaults(run=command_merge)

    offgrid = commands.add_parser("check-offgrid", help="direct constraint searches off the grid against the tables")
    offgrid.add_argument("cell")
    offgrid.add_argument("corner")
    offgrid.add_argument("group")
    offgrid.set_defaults(run=command_offgrid)

    aged = commands.add_parser("check-aged", help="aged-minus-fresh constraint change, direct runs against the tables")
    aged.add_argument("cell")
    aged.add_argument("corner", help="the aged corner")
    aged.add_argument("group")
    aged.set_defaults(run=command_aged)

    groups = commands.add_parser("groups", help="print the table groups of a cell")
    groups.add_argument("cell")
    groups.set_defaults(run=command_groups)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments) or 0


if __name__ == "__main__":
    sys.exit(main())
