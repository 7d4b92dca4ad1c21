"""How far a fault copy's tables of one cell move from the reference build's, against 5% or 2 ps."""
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..measure.delay import DELAY_METRICS

RELATIVE = 0.05
ABSOLUTE_NS = 0.002


class MoveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Move:
    table: str
    point: tuple
    reference: float
    moved: float

    @property
    def change(self):
        return self.moved - self.reference

    @property
    def bound(self):
        return max(RELATIVE * abs(self.reference), ABSOLUTE_NS)

    @property
    def past(self):
        return abs(self.change) > self.bound

    @property
    def ratio(self):
        return abs(self.change) / self.bound


def largest(moves):
    """The move furthest past its own bound, the first one on a tie."""
    if not moves:
        raise MoveError("no points to compare")
    return max(moves, key=lambda move: move.ratio)


# reading

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MoveError(f"{what} is {value!r}, not a number")
    return float(value)


def grid_values(data, values, what):
    """Table values by grid point; a one-axis table has points of one value."""
    try:
        index_1 = [number(value, f"{what} index_1") for value in data["index_1"]]
        index_2 = data.get("index_2")
        if index_2 is None:
            if len(values) != len(index_1):
                raise MoveError(f"{what} has {len(values)} values for {len(index_1)} points")
            return {(first,): number(value, what) for first, value in zip(index_1, values)}
        index_2 = [number(value, f"{what} index_2") for value in index_2]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise MoveError(f"{what} is not {len(index_1)} x {len(index_2)}")
        return {(first, second): number(value, what)
                for first, row in zip(index_1, values) for second, value in zip(index_2, row)}
    except (KeyError, TypeError) as error:
        raise MoveError(f"{what} does not read: {error!r}") from None


def read_group(path):
    path = Path(path)
    if not path.is_file():
        raise MoveError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MoveError(f"{path} is not JSON: {error}") from None


def group_tables(cell, group, data):
    """Every table of a table group by its name, each as values by grid point."""
    try:
        if group == "delay":
            arcs = data["arcs"]
            if len(arcs) != len(cell.delay_arcs):
                raise MoveError(f"{cell.full_name} delay group holds {len(arcs)} arcs, the catalogue "
                                f"{len(cell.delay_arcs)}")
            result = {}
            for arc, stored in zip(cell.delay_arcs, arcs):
                for table in DELAY_METRICS:
                    if ("rise" if "rise" in table else "fall") in arc.edges:
                        name = f"{arc.related_pin} to {arc.pin} {arc.timing_type} {table}"
                        result[name] = grid_values(data, stored["tables"][table], name)
            return result
        arc = cell.constraint_arc(group)
        return {f"{group} {edge}": grid_values(data, data["tables"][edge], f"{group} {edge}") for edge in arc.edges}
    except (KeyError, TypeError) as error:
        raise MoveError(f"{cell.full_name} {group} does not read: {error!r}") from None


def moves(reference, moved):
    """One move per table and point that both builds hold."""
    if reference.keys() != moved.keys():
        raise MoveError(f"the builds hold different tables: {sorted(reference.keys() ^ moved.keys())}")
    result = []
    for table, values in reference.items():
        common = sorted(values.keys() & moved[table].keys())
        if not common:
            raise MoveError(f"{table}: the builds share no grid point")
        result += [Move(table, point, values[point], moved[table][point]) for point in common]
    return result


# command

def point_text(point):
    return ", ".join(f"{value:g}" for value in point)


def move_text(move):
    percent = f"{100 * move.change / abs(move.reference):+.2f}%" if move.reference else "n/a"
    return (f"{move.table} at ({point_text(move.point)}): reference {move.reference * 1000:.2f} ps, "
            f"moved {move.moved * 1000:.2f} ps, change {move.change * 1000:+.2f} ps ({percent}, "
            f"bound {move.bound * 1000:.2f} ps)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rageflop.checks.fault_move",
                                     description="Largest move of each table of a cell between two builds.")
    parser.add_argument("reference", help="build folder without the fault")
    parser.add_argument("moved", help="build folder of the fault copy")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("groups", nargs="*", help="table groups (default: every arc group of the cell)")
    arguments = parser.parse_args(argv)
    try:
        cell = cells.cell(arguments.cell)
        found = []
        for group in arguments.groups or cell.arc_groups():
            if group not in cell.arc_groups():
                raise MoveError(f"{cell.full_name} has no arc group {group}")
            paths = [Path(build) / "tables" / arguments.corner / cell.full_name / f"{group}.json"
                     for build in (arguments.reference, arguments.moved)]
            reference, moved = (group_tables(cell, group, read_group(path)) for path in paths)
            group_moves = moves(reference, moved)
            for table in reference:
                table_moves = [item for item in group_moves if item.table == table]
                move = largest(table_moves)
                count = sum(item.past for item in table_moves)
                print(f"{'past' if move.past else 'within'} {move_text(move)}; {count} of {len(table_moves)} "
                      f"points past")
            found += group_moves
        move = largest(found)
    except (MoveError, cells.CatalogueError, kit.KitError) as error:
        print(f"fault move: {error.args[0] if error.args else error}", file=sys.stderr)
        return 1
    past = sorted({item.table for item in found if item.past})
    print(f"{len(past)} tables of {cell.full_name} at {arguments.corner} move past 5% or 2 ps; furthest "
          f"{move_text(move)}")
    return 0 if past else 1


if __name__ == "__main__":
    sys.exit(main())
