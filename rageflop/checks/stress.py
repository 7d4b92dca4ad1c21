"""Stress probability by transient: the stressed share of every pMOS in ngspice, against the enumeration."""
import argparse
import datetime
import json
import logging
import math
import random
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import cells, files, kit
from ..ageing import corners
from ..ageing.shift import threshold_shift
from ..ageing.stress import check_profile, input_chain, stress_probabilities
from ..measure.bench import OPTIONS
from ..spice import netlist, ngspice
from ..spice.decks import render as render_deck
from . import pending

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
DECK = "stress"
LIMIT = 0.05
STEP_LIMIT = 0.01
# rounding of the printed shares and of the stationary distribution
SHARE_SLACK = 1e-6
SEED = 1
# the slew is the 20% to 80% time, as in the kit's header
SLEW_SHARE = 0.6
PENDING_PREFIX = "plan:stress"
# ngspice's smallest time step is 1e-11 of the largest. Runs of 2,000 cycles stopped with "timestep too small"
# at a PWL corner just past 2^-19 s at a 4.87 ps step and past 2^-16 s at 48.7 ps, where the spacing of the time
# values grows to 7 smallest steps or more, so the run is split into segments that each start at t = 0 and end
# before 2^-20 s.
MAX_SEGMENT_NS = 2 ** -20 * 1e9
# ngspice cuts a longer control line short without a word, so the deck reads back every altered source
MAX_LINE = 8000


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transient:
    """Run settings; times in ns, the load in pF."""
    cycles: int = 2000
    segment: int = 80
    startup: int = 5
    period: float = 10.0
    slew: float = 0.04
    load: float = 0.002
    step: float = 0.00487
    seed: int = SEED
    first_edge: float = 1.0

    @property
    def ramp(self):
        return self.slew / SLEW_SHARE

    def cycle_start(self, index):
        return self.first_edge + index * self.period

    @property
    def segments(self):
        return self.cycles // self.segment

    @property
    def stop(self):
        return self.cycle_start(self.startup + self.segment)


FINE = Transient()
COARSE = Transient(step=0.0487)
STEPS = {"fine": FINE, "coarse": COARSE}


# input sequence

def input_sequence(profile, cycles, seed):
    """Level of every data input in each cycle. Each input follows its own two-state chain, drawn from
    a generator seeded by the seed and the pin name, so adding an input leaves the others unchanged."""
    sequence = {}
    for pin in sorted(profile.data):
        probability, activity = profile.data[pin]
        chain = input_chain(pin, probability, activity)
        generator = random.Random(f"{seed}:{pin}")
        level = 1 if generator.random() < probability else 0
        levels = []
        for _ in range(cycles):
            levels.append(level)
            level = 1 if generator.random() < chain[level][1] else 0
        sequence[pin] = levels
    return sequence


def statistics(levels):
    """Share of cycles at 1 and share of cycle boundaries where the level changes."""
    if len(levels) < 2:
        raise CheckError("a sequence needs two cycles at least")
    changes = sum(1 for before, after in zip(levels, levels[1:]) if before != after)
    return sum(levels) / len(levels), changes / (len(levels) - 1)


# stimulus

def pwl_lines(points, per_line=6):
    pairs = [f"{when:.9g}n {volts:.6g}" for when, volts in points]
    return [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]


def data_points(levels, settings, vdd):
    """Ramps centred on the cycle starts where the level changes."""
    half = settings.ramp / 2
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = settings.cycle_start(index)
            points += [(centre - half, levels[index - 1] * vdd), (centre + half, levels[index] * vdd)]
    return points


def clock_points(duty, count, settings, vdd):
    """High until the first cycle starts; each cycle falls at its start and rises after 1 - duty of it."""
    half = settings.ramp / 2
    points = [(0.0, vdd)]
    for index in range(count):
        fall = settings.cycle_start(index)
        rise = fall + (1 - duty) * settings.period
        points += [(fall - half, vdd), (fall + half, 0.0), (rise - half, 0.0), (rise + half, vdd)]
    return points


def check_settings(settings):
    if settings.segment < 1 or settings.cycles < 1 or settings.startup < 0:
        raise CheckError(f"{settings.cycles} cycles in segments of {settings.segment} after {settings.startup} "
                         f"start-up cycles is no run")
    if settings.cycles % settings.segment:
        raise CheckError(f"{settings.cycles} cycles do not split into segments of {settings.segment}")
    if settings.stop > MAX_SEGMENT_NS:
        raise CheckError(f"a segment of {settings.stop:g} ns runs past {MAX_SEGMENT_NS:.1f} ns")
    if not 0 < settings.step < settings.ramp:
        raise CheckError(f"step {settings.step} ns must be positive and shorter than the {settings.ramp:.4g} ns ramp")
    if not 0 < settings.ramp < settings.first_edge:
        raise CheckError(f"ramp {settings.ramp:.4g} ns must be shorter than the {settings.first_edge} ns lead-in")
    if settings.load < 0:
        raise CheckError(f"load {settings.load} pF is negative")


def check_duty(profile, settings):
    if profile.clock is None:
        return
    for share in (profile.duty, 1 - profile.duty):
        if share * settings.period <= settings.ramp:
            raise CheckError(f"clock duty {profile.duty} leaves a phase no longer than the {settings.ramp:.4g} ns ramp")


# deck

def node(net, ports):
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def deck_devices(subcircuit):
    keys = subcircuit.device_keys()
    ports = set(subcircuit.ports)
    return [dict(name=device.instance.lower(), key=keys[device.instance], gate=node(device.gate, ports),
                 source=node(device.source, ports), drain=node(device.drain, ports))
            for device in subcircuit.pmos]


def segment_sources(profile, sequence, settings, vdd):
    """Per segment, the data sources as alter vectors in seconds and their expected lengths. A segment
    replays the start-up cycles just before its own cycles, so that the cell enters them in the state
    that a single long run would give."""
    segments = []
    for index in range(settings.segments):
        first = index * settings.segment
        sources = []
        for pin in sorted(profile.data):
            points = data_points(sequence[pin][first:first + settings.startup + settings.segment], settings, vdd)
            values = " ".join(f"{when * 1e-9:.9g} {volts:g}" for when, volts in points)
            line = f"alter @v{pin.lower()}[pwl] = [ {values} ]"
            if len(line) > MAX_LINE:
                raise CheckError(f"input {pin} of segment {index} needs a control line of {len(line)} characters, "
                                 f"longer than {MAX_LINE}")
            sources.append((pin.lower(), values, 2 * len(points)))
        segments.append(dict(name=f"s{index}", pwl=[(pin, values) for pin, values, _ in sources],
                             lengths={pin: length for pin, _, length in sources}))
    return segments


def render(subcircuit, netlist_path, profile, sequence, settings):
    return deck_text(subcircuit, netlist_path, profile, sequence, settings)[0]


def deck_text(subcircuit, netlist_path, profile, sequence, settings):
    """Transient deck of one cell, with its segments and devices. The extracted netlist has no gate
    sources, so each pMOS is judged against its own gate net."""
    check_profile(subcircuit, profile)
    check_settings(settings)
    check_duty(profile, settings)
    total = settings.startup + settings.cycles
    for pin in profile.data:
        if len(sequence.get(pin, ())) != total:
            raise CheckError(f"{subcircuit.name}: input {pin} has {len(sequence.get(pin, ()))} levels, "
                             f"the run needs {total}")
    vdd = corners.VDD
    segments = segment_sources(profile, sequence, settings, vdd)
    clock = None
    if profile.clock:
        clock = dict(pin=profile.clock.lower(),
                     lines=pwl_lines(clock_points(profile.duty, settings.startup + settings.segment, settings, vdd)))
    named = set(profile.data) | set(profile.fixed) | ({profile.clock} if profile.clock else set())
    outputs = [port.lower() for port in subcircuit.ports if port not in named and port not in POWER_PINS]
    devices = deck_devices(subcircuit)
    saved = sorted({f"v({device[terminal]})" for device in devices for terminal in ("gate", "source", "drain")})
    deck = render_deck(
        "stress.sp.j2",
        cell=subcircuit.name,
        cycles=settings.segment,
        startup=settings.startup,
        period=f"{settings.period:g}",
        models=str(kit.model_library()),
        netlist=str(Path(netlist_path).resolve()),
        temp=corners.TEMP,
        options=OPTIONS,
        dut_nodes=" ".join(port.lower() for port in subcircuit.ports),
        vdd=vdd,
        fixed=[(pin.lower(), f"{level * vdd:g}") for pin, level in sorted(profile.fixed.items())],
        clock=clock,
        data=[pin.lower() for pin in sorted(profile.data)],
        outputs=outputs,
        load=f"{settings.load:g}p",
        saved=saved,
        segments=segments,
        step=f"{settings.step:g}n",
        stop=f"{settings.stop:.9g}n",
        start=f"{settings.cycle_start(settings.startup):.9g}n",
        half=f"{vdd / 2:g}",
        devices=devices,
    )
    return deck, segments, devices


def simulate(subcircuit, netlist_path, profile, sequence, settings, run_dir, cache_dir):
    """Stressed share of every pMOS by device key, and the seconds that ngspice took (None from the cache)."""
    deck, segments, devices = deck_text(subcircuit, netlist_path, profile, sequence, settings)
    expect = [f"{segment['name']}_points_{pin}" for segment in segments for pin in segment["lengths"]]
    expect += [f"{segment['name']}_{device['name']}" for segment in segments for device in devices]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cached = (Path(cache_dir) / f"{ngspice.cache_key(deck, run_dir)}.json").is_file()
    began = time.monotonic()
    values = ngspice.run(deck, DECK, run_dir, cache_dir, expect)
    seconds = None if cached else time.monotonic() - began
    for segment in segments:
        for pin, length in segment["lengths"].items():
            read = values[f"{segment['name']}_points_{pin}"]
            if read != length:
                raise CheckError(f"{subcircuit.name}: input {pin} of segment {segment['name']} has {read:g} "
                                 f"PWL values in ngspice, the deck gave {length}")
    measured = settings.cycles * settings.period * 1e-9
    return {device["key"]: sum(values[f"{segment['name']}_{device['name']}"] for segment in segments) / measured
            for device in devices}, seconds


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


def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def commit():
    """Short hash of the checkout, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=ROOT).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, cwd=ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckError(f"git did not give the commit: {error}") from None
    return head + ("+changes" if changed else "")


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
