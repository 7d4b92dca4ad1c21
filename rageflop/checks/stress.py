"""Stress probability by transient: the stressed share of every pMOS in ngspice, against the enumeration."""
import argparse
import datetime
import json
import logging
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import cells, files, kit
from ..ageing.shift import threshold_shift
from ..ageing.stress import stress_probabilities
from ..generated import commit, rst_table
from ..spice import netlist, ngspice
from . import pending
from .stress_deck import COARSE, FINE, STEPS, CheckError, Transient, input_sequence, simulate, statistics

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
LIMIT = 0.05
STEP_LIMIT = 0.01
# rounding of the printed shares and of the stationary distribution
SHARE_SLACK = 1e-6
PENDING_PREFIX = "plan:stress"


# judging

@dataclass(frozen=True)
class Row:
    key: str
    enumerated: float
    transient: float

    @property
    def difference(self):
        return self.transient - self.enumerated


def share(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{what} is {value!r}, not a number")
    if not -SHARE_SLACK <= value <= 1 + SHARE_SLACK:
        raise CheckError(f"{what} is {value!r}, outside 0 to 1")
    return min(max(float(value), 0.0), 1.0)


def compare(enumerated, transient):
    """One row per pMOS; a device that either method leaves out fails."""
    missing = sorted(set(enumerated) - set(transient))
    if missing:
        raise CheckError(f"the transient gives no share for {len(missing)} pMOS, first {missing[0]}")
    unknown = sorted(set(transient) - set(enumerated))
    if unknown:
        raise CheckError(f"the transient gives a share for {unknown[0]}, which the enumeration does not know")
    if not enumerated:
        raise CheckError("no pMOS to compare")
    return [Row(key, share(enumerated[key], f"enumerated SP of {key}"), share(transient[key], f"transient SP of {key}"))
            for key in enumerated]


def worst(rows):
    if not rows:
        raise CheckError("no rows to judge")
    return max(rows, key=lambda row: abs(row.difference))


def judge(rows, limit=LIMIT):
    """Rows whose two values differ by more than the limit."""
    if not limit > 0:
        raise CheckError(f"limit {limit} must be positive")
    worst(rows)
    return [row for row in rows if abs(row.difference) > limit]


def listed_keys(pending_rows, cell_name):
    """Device keys of the cell whose miss stands in the pending list."""
    prefix = f"{PENDING_PREFIX}:{kit.short_name(cell_name)}:"
    return {row.key[len(prefix):] for row in pending_rows if row.key.startswith(prefix)}


def verdicts(rows, misses, listed):
    """pass, miss or listed miss per row, and the problems that fail the check.

    A listed device that now agrees fails too, so that its row leaves the list."""
    keys = {row.key for row in rows}
    problems = [f"{key} is listed as a miss but the cell has no such pMOS" for key in sorted(listed - keys)]
    lines = []
    for row in rows:
        if row in misses:
            verdict = "listed miss" if row.key in listed else "miss"
            if row.key not in listed:
                problems.append(f"{row.key} misses by {row.difference:+.4f}")
        else:
            verdict = "pass"
            if row.key in listed:
                problems.append(f"{row.key} agrees within the limit but is listed as a miss; remove its row")
        lines.append((verdict, row))
    return lines, problems


# one cell

def settings_named(name):
    if name not in STEPS:
        raise CheckError(f"step {name} is not defined (known: {', '.join(STEPS)})")
    return STEPS[name]


def results_path(build, cell_name, step_name):
    return Path(build) / "checks" / f"stress.{kit.full_name(cell_name)}.{step_name}.json"


def profile_data(profile):
    return dict(clock=profile.clock, duty=profile.duty,
                data={pin: list(values) for pin, values in sorted(profile.data.items())},
                fixed=dict(sorted(profile.fixed.items())))


def measure(cell_name, build, step_name):
    """Both methods on one cell's fresh extracted netlist, and the time of the transient."""
    settings = settings_named(step_name)
    full_name = kit.full_name(cell_name)
    profile = cells.activity(cell_name)
    extracted = Path(build) / "extracted" / f"{full_name}.spice"
    subcircuit = netlist.read_subcircuit(extracted, full_name)
    enumerated = stress_probabilities(subcircuit, profile)
    sequence = input_sequence(profile, settings.startup + settings.cycles, settings.seed)
    transient, seconds = simulate(subcircuit, extracted, profile, sequence, settings,
                                  Path(build) / "runs" / "stress" / full_name / step_name, Path(build) / "cache")
    rows = compare(enumerated, transient)
    return dict(cell=full_name, step_name=step_name, settings=asdict(settings), profile=profile_data(profile),
                seconds=seconds, devices=[dict(key=row.key, enumerated=row.enumerated, transient=row.transient)
                                          for row in rows])


def read_results(path):
    """The results of one cell and step, as rows; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run make check-stress first")
    try:
        data = json.loads(path.read_text())
        devices = data["devices"]
        if not isinstance(devices, list):
            raise TypeError("devices is not a list")
        enumerated = {item["key"]: item["enumerated"] for item in devices}
        transient = {item["key"]: item["transient"] for item in devices if item["transient"] is not None}
        if len(enumerated) != len(devices):
            raise ValueError("a device is listed twice")
        seconds = data["seconds"]
        if seconds is not None and (isinstance(seconds, bool) or not isinstance(seconds, (int, float))
                                    or not seconds >= 0):
            raise ValueError(f"run time {seconds!r} is not a time")
        settings = Transient(**data["settings"])
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path} does not read: {error!r}") from None
    try:
        rows = compare(enumerated, transient)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None
    return dict(data, settings=settings), rows


# commands

def command_measure(arguments):
    for cell_name in arguments.cells:
        data = measure(cell_name, arguments.build, arguments.step)
        path = files.write_json(results_path(arguments.build, cell_name, arguments.step), data)
        took = "from the cache" if data["seconds"] is None else f"in {ngspice.elapsed(data['seconds'])}"
        print(f"measured stress {data['cell']} at the {arguments.step} step {took}: {path}")
    return 0


def command_check(arguments):
    pending_rows = pending.read(arguments.pending)
    status = 0
    for cell_name in arguments.cells:
        full_name = kit.full_name(cell_name)
        try:
            _, rows = read_results(results_path(arguments.build, cell_name, arguments.step))
        except CheckError as error:
            print(f"stress {full_name}: {error}", file=sys.stderr)
            status = 1
            continue
        lines, problems = verdicts(rows, judge(rows), listed_keys(pending_rows, cell_name))
        for verdict, row in lines:
            print(f"{verdict} stress {full_name} {row.key}: enumeration {row.enumerated:.4f}, "
                  f"transient {row.transient:.4f}, difference {row.difference:+.4f} (limit {LIMIT:g})")
        largest = worst(rows)
        print(f"stress {full_name} at the {arguments.step} step: {len(rows)} pMOS, largest difference "
              f"{largest.difference:+.4f} at {largest.key}")
        for problem in problems:
            print(f"stress {full_name}: {problem}", file=sys.stderr)
        status = status or (1 if problems else 0)
    return status


def step_moves(fine_rows, coarse_rows):
    """Change of every share from the fine step to the coarse one."""
    fine = {row.key: row.transient for row in fine_rows}
    coarse = {row.key: row.transient for row in coarse_rows}
    if set(fine) != set(coarse):
        different = sorted(set(fine) ^ set(coarse))
        raise CheckError(f"the two steps name different pMOS, first {different[0]}")
    return {key: coarse[key] - fine[key] for key in fine}


def largest_move(moves):
    if not moves:
        raise CheckError("no shares to compare")
    return max(moves.items(), key=lambda item: abs(item[1]))


def command_steps(arguments):
    status = 0
    for cell_name in arguments.cells:
        full_name = kit.full_name(cell_name)
        _, fine_rows = read_results(results_path(arguments.build, cell_name, "fine"))
        _, coarse_rows = read_results(results_path(arguments.build, cell_name, "coarse"))
        key, move = largest_move(step_moves(fine_rows, coarse_rows))
        verdict = "pass" if abs(move) < STEP_LIMIT else "miss"
        print(f"{verdict} stress step {full_name}: the coarse step moves {key} by {move:+.4f} "
              f"(bound {STEP_LIMIT:g})")
        status = status or (0 if verdict == "pass" else 1)
    return status


def report_text(cell_names, build, command):
    summary = []
    sections = []
    for cell_name in cell_names:
        fine, fine_rows = read_results(results_path(build, cell_name, "fine"))
        coarse, coarse_rows = read_results(results_path(build, cell_name, "coarse"))
        largest = worst(fine_rows)
        largest_coarse = worst(coarse_rows)
        key, move = largest_move(step_moves(fine_rows, coarse_rows))
        summary.append([cell_name, str(len(fine_rows)), sequence_text(fine),
                        f"{largest.difference:+.4f} (``{largest.key}``)",
                        f"{largest_coarse.difference:+.4f}", f"{move:+.4f}",
                        run_time(fine["seconds"]), run_time(coarse["seconds"])])
        body = [[f"``{row.key}``", f"{row.enumerated:.4f}", f"{row.transient:.4f}", f"{row.difference:+.4f}",
                 f"{threshold_shift(row.enumerated) * 1000:.1f}"] for row in sorted(fine_rows, key=lambda row: row.key)]
        sections += [cell_name, "~" * len(cell_name), "",
                     rst_table(["device", "SP enumerated", "SP transient", "difference", "shift (mV)"], body), ""]
    header = ["cell", "pMOS", "inputs in the measured cycles (probability, activity)",
              f"largest difference at {FINE.step * 1000:g} ps", f"at {COARSE.step * 1000:g} ps",
              "largest move between the steps", f"transient at {FINE.step * 1000:g} ps",
              f"at {COARSE.step * 1000:g} ps"]
    text = [f".. Generated by ``{command}`` from ``{build}/checks`` at commit {commit()} on "
            f"{datetime.date.today().isoformat()}. Do not edit.", "",
            rst_table(header, summary), "",
            "Stress probability of every pMOS by both methods, the transient at the fine step, and the threshold "
            "shift of the enumerated SP at the mission profile:", ""] + sections
    return "\n".join(text)


def sequence_text(data):
    """Probability and activity that each data input had in the measured cycles of a run."""
    settings = data["settings"]
    profile = data["profile"]
    levels = input_sequence(cells.Activity(profile["clock"], profile["duty"], profile["data"]),
                            settings.startup + settings.cycles, settings.seed)
    parts = []
    for pin in sorted(levels):
        probability, activity = statistics(levels[pin][settings.startup:])
        parts.append(f"{pin} {probability:.3f}, {activity:.3f}")
    return "; ".join(parts) or "none"


def run_time(seconds):
    return "cached" if seconds is None else ngspice.elapsed(seconds)


def command_report(arguments):
    command = (f"python3 -m rageflop.checks.stress --build {arguments.build} report {' '.join(arguments.cells)} "
               f"--output {arguments.output}")
    files.write_text(arguments.output, report_text(arguments.cells, arguments.build, command))
    print(f"wrote {arguments.output}")
    return 0


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m rageflop.checks.stress",
                                     description="Stress probability of every pMOS, enumeration against transient.")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    measure_command = commands.add_parser("measure", help="run the enumeration and the transient of cells")
    measure_command.add_argument("cells", nargs="+")
    measure_command.add_argument("--step", default="coarse", choices=sorted(STEPS))
    measure_command.set_defaults(run=command_measure)

    check = commands.add_parser("check", help="judge the measured cells, each pMOS within 0.05")
    check.add_argument("cells", nargs="+")
    check.add_argument("--step", default="coarse", choices=sorted(STEPS))
    check.add_argument("--pending", default=str(PENDING))
    check.set_defaults(run=command_check)

    steps = commands.add_parser("steps", help="largest move of a share from the fine step to the coarse one")
    steps.add_argument("cells", nargs="+")
    steps.set_defaults(run=command_steps)

    report = commands.add_parser("report", help="write the SP tables of cells measured at both steps")
    report.add_argument("cells", nargs="+")
    report.add_argument("--output", required=True)
    report.set_defaults(run=command_report)
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    logging.basicConfig(level=logging.INFO, format=f"stress {arguments.command}: %(message)s")
    try:
        return arguments.run(arguments)
    except Exception as error:
        if not type(error).__module__.startswith("rageflop.") and not isinstance(error, OSError):
            raise
        print(f"stress {arguments.command}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
