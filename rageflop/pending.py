"""The list of unmet figures and unbuilt parts: print it, and refuse accuracy gates on it."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")

# Keys of accuracy gates: the kit median, delays and slews against ngspice, unseen points, timed paths
ACCURACY_KEYS = [
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^[^:]+:arcs:.*/(delay|slew)/"),
    re.compile(r"^[^:]+:arcs$"),
    re.compile(r"(^|:)offgrid(:|$)"),
    re.compile(r"(^|:)timed_path(:|$)"),
    re.compile(r"kit_median"),
]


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


def accuracy_rows(rows):
    return [row for row in rows if any(pattern.search(row.key) for pattern in ACCURACY_KEYS)]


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
