"""Command line for the make targets."""
import argparse
import json
import logging
import sys
from pathlib import Path

# The steps import numpy, jinja2 and liberty-parser when they run, so that make can list the
# table groups with the standard library alone, before it installs requirements.txt.
from . import cells, files, kit
from .ageing import corners

PENDING = "signoff/pending"


class CommandError(RuntimeError):
    pass


def command_template(arguments):
    from .measure import bench
    bench.write_template(bench.Job(cells.cell(arguments.cell), corners.FRESH, Path(arguments.build)))


def command_netlist(arguments):
    from .measure import bench
    corners.corner(arguments.corner)
    bench.write_netlist(bench.Job(cells.cell(arguments.cell), arguments.corner, Path(arguments.build)))


def read_seed(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CommandError(f"seed table {path} is missing; make the fresh corner's table first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CommandError(f"seed table {path} is not JSON ({error}); delete it and make it again") from None


def command_table(arguments):
    from .liberty.header import kit_thresholds
    from .measure import bench, constraint, delay, leakage

    cell = cells.cell(arguments.cell)
    corners.corner(arguments.corner)
    groups = table_groups(cell)
    if arguments.group not in groups:
        raise CommandError(f"{cell.full_name} has no table group {arguments.group} (groups: {', '.join(groups)})")
    job = bench.Job(cell, arguments.corner, Path(arguments.build))
    limits = kit_thresholds()
    fresh = read_seed(arguments.seed) if arguments.seed else None
    if arguments.group == "delay":
        data = delay.delay_group(job, limits, fresh)
    elif arguments.group == "leakage":
        data = leakage.leakage_group(job, limits)
    else:
        data = constraint.constraint_group(job, cell.constraint_arc(arguments.group), limits, fresh,
                                           arguments.workers, not arguments.no_check)
    files.write_json(job.tables / f"{arguments.group}.json", data)


def withheld(arguments):
    """Groups of the cell that signoff/pending leaves out of this corner's written library."""
    from .checks import pending
    return pending.withheld(pending.read(arguments.pending), arguments.cell, arguments.corner)


def command_liberty(arguments):
    from .liberty import assemble
    groups = withheld(arguments)
    for group, key in groups.items():
        print(f"{arguments.cell} {arguments.corner}: {group} is left out of the written library ({key})")
    assemble.write(arguments.cell, arguments.corner, arguments.build, groups)


def command_merge(arguments):
    from .liberty import merge
    merge.merge(arguments.files, arguments.output)


def command_measure_offgrid(arguments):
    from .checks import offgrid
    source = "tables" if arguments.tables or arguments.group in withheld(arguments) else "liberty"
    rows = offgrid.offgrid(arguments.cell, arguments.corner, arguments.group, arguments.build, source)
    path = offgrid.results_path(arguments.build, arguments.cell, arguments.corner, arguments.group)
    files.write_json(path, offgrid.results_data(rows, source))
    where = "the written Liberty" if source == "liberty" else "the table step's file"
    print(f"measured offgrid {path.stem.removeprefix('offgrid.')} against {where}: {len(rows)} rows, "
          f"{sum(row.probes for row in rows):.0f} probes")


def check_name(arguments):
    return f"{kit.full_name(arguments.cell)}.{arguments.corner}.{arguments.group}"


def stored_rows(arguments, corner):
    from .checks import offgrid
    return offgrid.read_results(offgrid.results_path(arguments.build, arguments.cell, corner, arguments.group))


def withheld_row(arguments):
    key = withheld(arguments).get(arguments.group)
    return f"{key} in {arguments.pending}" if key else None


def print_verdicts(rows, misses, limit_ps, check, values, withheld_key=None, stale=None):
    """One pass or miss line per row; status 1 when any row misses. A group that signoff/pending leaves
    out of the written library is printed as pending under its row's key, and its misses do not fail,
    but a stale row does (one whose group passes every check that judges its corner)."""
    from .checks.offgrid import point_text
    for row in rows:
        verdict = "miss" if row in misses else "pass"
        if withheld_key:
            verdict = f"pending ({verdict})"
        print(f"{verdict} {check} {row.edge} at {point_text(row.point)}: "
              f"{values(row)}, error {row.error_ps:+.2f} ps (limit {limit_ps:g} ps)")
    if withheld_key and stale:
        print(f"miss {check}: the group passes, but it is still left out of the written library "
              f"({withheld_key}); remove the row")
        return 1
    if withheld_key:
        print(f"pending {check}: left out of the written library, {withheld_key}")
        return 0
    return 1 if misses else 0


def command_offgrid(arguments):
    from .checks import offgrid
    rows = stored_rows(arguments, arguments.corner)
    misses = offgrid.judge(rows, offgrid.CONSTRAINT_LIMIT_PS)
    # an aged corner's group is also judged by check-aged, which decides whether its row is stale
    return print_verdicts(rows, misses, offgrid.CONSTRAINT_LIMIT_PS, f"offgrid {check_name(arguments)}",
                          lambda row: f"table {row.table_ps:.2f} ps, direct {row.direct_ps:.2f} ps",
                          withheld_row(arguments), stale=not misses and arguments.corner == corners.FRESH)


def command_aged(arguments):
    from .checks import offgrid
    from .checks.aged import AGED_LIMIT_PS, aged_changes, aged_data
    if arguments.corner == corners.FRESH:
        raise offgrid.CheckError(f"{arguments.corner} is the fresh corner; name an aged corner")
    corner_rows = stored_rows(arguments, arguments.corner)
    rows = aged_changes(stored_rows(arguments, corners.FRESH), corner_rows)
    misses = offgrid.judge(rows, AGED_LIMIT_PS)
    stale = not misses and not offgrid.judge(corner_rows, offgrid.CONSTRAINT_LIMIT_PS)
    files.write_json(Path(arguments.build) / "checks" / f"aged.{check_name(arguments)}.json", aged_data(rows))
    return print_verdicts(rows, misses, AGED_LIMIT_PS, f"aged {check_name(arguments)}",
                          lambda row: f"table change {row.table_ps:+.2f} ps, direct change {row.direct_ps:+.2f} ps",
                          withheld_row(arguments), stale)


def table_groups(cell):
    return cell.arc_groups() + ["leakage"]


def command_groups(arguments):
    print(" ".join(table_groups(cells.cell(arguments.cell))))


def catalogue():
    """Cells, corners and the order of the steps, for --help."""
    width = max(len(name) for name in [*cells.CATALOGUE, *corners.CORNERS])
    lines = ["cells and their table groups:"]
    lines += [f"  {name:{width}}  {' '.join(table_groups(cell))}" for name, cell in cells.CATALOGUE.items()]
    lines += ["", "corners and their shift sets:"]
    lines += [f"  {name:{width}}  {corner.method}" for name, corner in corners.CORNERS.items()]
    example = f"build/lib/{corners.FRESH}/{kit.full_name(next(iter(cells.CATALOGUE)))}.lib"
    lines += [
        "",
        "make runs the steps of a cell in this order (commands in parentheses):",
        "  1. extraction  build/extracted/CELL.spice from the kit's layout (signoff extract)",
        "  2. netlists    the template and one netlist per corner (template, netlist)",
        "  3. tables      one JSON file per table group and corner, the fresh corner first (table)",
        "  4. liberty     one file per cell and corner in build/lib/CORNER/ (liberty)",
        "  5. merge       build/lib/CORNER.lib from the cells of a corner (merge)",
        "",
        f"One cell at one corner, with every step before it: make {example}",
    ]
    return "\n".join(lines)


def parser():
    parser = argparse.ArgumentParser(
        prog="rageflop", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="NBTI-aged Liberty for sky130_fd_sc_hd sequential cells, from ngspice runs. "
                    "make calls these commands, one target each.",
        epilog=catalogue())
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--debug", action="store_true", help="print the traceback of an error")
    parser.add_argument("--pending", default=PENDING,
                        help=f"the list of open items, whose plan:arc:CELL/PIN/TIMING_TYPE/CORNER rows leave "
                             f"arcs out of a corner's library (default: {PENDING})")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    template = commands.add_parser("template", help="write a cell's template netlist, with zero gate sources")
    template.add_argument("cell")
    template.set_defaults(run=command_template)

    netlist = commands.add_parser("netlist", help="write a cell's netlist at a corner, with its shifts")
    netlist.add_argument("cell")
    netlist.add_argument("corner")
    netlist.set_defaults(run=command_netlist)

    table = commands.add_parser("table", help="characterise one table group")
    table.add_argument("cell")
    table.add_argument("corner")
    table.add_argument("group")
    table.add_argument("--seed", help="the fresh corner's group, to seed aged searches")
    table.add_argument("--workers", type=int, default=1,
                       help="ngspice sessions of a constraint job at a time")
    table.add_argument("--no-check", action="store_true",
                       help="a two-axis constraint table keeps its start grid, with no check round")
    table.set_defaults(run=command_table)

    lib = commands.add_parser("liberty", help="write one cell's Liberty at a corner")
    lib.add_argument("cell")
    lib.add_argument("corner")
    lib.set_defaults(run=command_liberty)

    merge = commands.add_parser("merge", help="merge per-cell Liberty files of one corner")
    merge.add_argument("output")
    merge.add_argument("files", nargs="*")
    merge.set_defaults(run=command_merge)

    measure = commands.add_parser("measure-offgrid", help="direct constraint searches off the grid, with the tables")
    measure.add_argument("cell")
    measure.add_argument("corner")
    measure.add_argument("group")
    measure.add_argument("--tables", action="store_true",
                         help="read the table step's own file instead of the written Liberty, for a cell whose "
                              "Liberty is not written")
    measure.set_defaults(run=command_measure_offgrid)

    offgrid = commands.add_parser("check-offgrid", help="judge the off-grid searches against the tables")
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
    return parser


def known(error):
    """Our own errors and missing or unreadable files; anything else keeps its traceback."""
    return isinstance(error, (CommandError, OSError)) or type(error).__module__.startswith(f"{__package__}.")


def one_line(error):
    message = error.args[0] if isinstance(error, KeyError) and error.args else str(error)
    return " ".join(str(message).split())


def main(argv=None):
    arguments = parser().parse_args(argv)
    words = [arguments.command] + [getattr(arguments, name) for name in ("cell", "corner", "group")
                                   if getattr(arguments, name, None)]
    logging.basicConfig(level=logging.INFO, format=f"{' '.join(words[1:]) or arguments.command}: %(message)s")
    try:
        return arguments.run(arguments) or 0
    except Exception as error:
        if arguments.debug or not known(error):
            raise
        print(f"rageflop {' '.join(words)}: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
