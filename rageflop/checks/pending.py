"""The list of unmet figures and unbuilt parts: print it, and refuse accuracy gates on it."""
import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..ageing import corners

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
# an arc left out of one corner's written library while its model misses
WITHHELD = re.compile(r"^plan:arc:([^/]+)/([^/]+)/([^/]+)/([^/]+)$")
WORD = re.compile(r"[a-z0-9]+")

# Accuracy gates. signoff's are whole checks, named by the CHECK field of NAME:CHECK:ITEM: the kit
# median (reference) and delays, slews and constraints against ngspice on and off the grid (arcs).
SIGNOFF_GATES = ["reference", "arcs"]
# Our own are found as words in any field after the first, because a row may name them as a part of
# a longer item (plan:check:offgrid_setup) or as its kind (plan:timed_path:counter8).
OWN_GATES = ["offgrid", "off_grid", "unseen", "aged_minus_fresh", "timed_path", "timed_paths", "paths",
             "counter_path", "kit_median"]


class PendingError(ValueError):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ROW.match(stripped)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: '{stripped}'")
        key, reason = match.groups()
        if key.count(":") < 1:
            raise PendingError(f"{path}:{number}: key '{key}' has no NAME:CHECK form")
        rows.append(Row(number, key, reason))
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: keys listed twice: {', '.join(repeated)}")
    return rows


def words(field):
    return WORD.findall(field.lower())


def names_gate(field):
    found = words(field)
    for gate in map(words, OWN_GATES):
        if any(found[start:start + len(gate)] == gate for start in range(len(found))):
            return True
    return False


def matches(field, names):
    return any(fnmatch.fnmatchcase(name, field.lower()) for name in names)


def is_accuracy_gate(key):
    """A wildcard in the field that names a check covers every gate that it matches."""
    name, check, *items = key.split(":")
    if name != "plan" and matches(check, SIGNOFF_GATES):
        return True
    if name == "plan" and check == "check" and items and matches(items[0], OWN_GATES):
        return True
    return any(names_gate(field) for field in [check] + items)


def accuracy_rows(rows):
    return [row for row in rows if is_accuracy_gate(row.key)]


def withheld(rows, cell_name, corner):
    """The constraint groups of a cell that rows plan:arc:CELL/PIN/TIMING_TYPE/CORNER leave out of that
    corner's written library, by group, with the row's key."""
    groups = {}
    for row in rows:
        match = WITHHELD.match(row.key)
        if not match:
            continue
        name, pin, timing_type, row_corner = match.groups()
        try:
            cell = cells.cell(name)
            corners.corner(row_corner)
        except (cells.CatalogueError, corners.CornerError) as error:
            raise PendingError(f"line {row.line}: {row.key} names no known cell and corner ({error})") from None
        arcs = [arc for arc in cell.constraint_arcs if (arc.pin, arc.timing_type) == (pin, timing_type)]
        if not arcs:
            raise PendingError(f"line {row.line}: {row.key}: {cell.full_name} has no {pin} {timing_type} constraint")
        if cell.full_name == kit.full_name(cell_name) and row_corner == corner:
            groups[arcs[0].group] = row.key
    return groups


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{len(rows)} open items in {path}:")
    for row in rows:
        print(f"  {row.key:48s} {row.reason}")
    gates = accuracy_rows(rows)
    for row in gates:
        print(f"pending: accuracy gate on the list at line {row.line}: {row.key}", file=sys.stderr)
    return 1 if gates else 0


if __name__ == "__main__":
    sys.exit(main())
