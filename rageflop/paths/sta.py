"""OpenSTA step: the mapped design timed on the corner's library, and its report read."""
import re
from dataclasses import dataclass

from .. import files
from .design import ROOT, PathError, library_path
from .tools import run_tool

TCL = ROOT / "sta" / "path.tcl"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CLOCK_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,3}}clock (\S+) \((rise|fall) edge\)$")
NETWORK_LINE = re.compile(
    rf"^\s*(?:{NUMBER}\s+){{1,3}}clock (?:network delay \((?:ideal|propagated)\)|source latency)$")
PIN_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v])\s+(\S+)\s+\(([^)]+)\)$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
REQUIRED_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+)+\S.*$|^\s*-+$")
SLACK_LINE = re.compile(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)$")
HEADER_LINE = re.compile(r"^\s*(?:Cap\s+)?(?:Slew\s+)?Delay\s+Time\s+Description$")
EDGES = {"^": "rise", "v": "fall"}


@dataclass(frozen=True)
class Step:
    pin: str
    edge: str
    cell: str
    time: float
    slew: float = None

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0] if "/" in self.pin else None


@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    clock: str
    clock_edge: str
    steps: tuple
    arrival: float

    @property
    def launch_index(self):
        """Index of the launching flop's clock pin; the pins before it are the clock network."""
        return next(index for index, step in enumerate(self.steps) if step.instance == self.startpoint)

    @property
    def launch_clock_pin(self):
        return self.steps[self.launch_index].pin

    @property
    def launch_edge(self):
        return self.steps[self.launch_index + 1].edge

    @property
    def capture_pin(self):
        return self.steps[-1].pin


def _path(lines, start, where):
    """One path from its Startpoint line; returns the path and the index after its slack line."""
    def fail(index, message):
        raise PathError(f"{where} line {index + 1}: {message}")

    def line_at(index):
        if index >= len(lines):
            raise PathError(f"{where}: report ends inside the path that begins on line {start + 1}")
        return lines[index]

    startpoint = line_at(start).split()[1]
    index = start + 1
    fields = {}
    for label in ("Endpoint:", "Path Group:", "Path Type:"):
        line = line_at(index).strip()
        if not line.startswith(label):
            fail(index, f"expected '{label}', found '{line}'")
        fields[label] = line[len(label):].split()
        index += 1
    if fields["Path Type:"] != ["max"]:
        fail(index - 1, f"path type {' '.join(fields['Path Type:'])} is not max")
    while not line_at(index).strip():
        index += 1
    if not HEADER_LINE.match(line_at(index)):
        fail(index, f"expected the column header, found '{line_at(index).strip()}'")
    if not re.fullmatch(r"\s*-+\s*", line_at(index + 1)):
        fail(index + 1, "expected a rule under the column header")
    index += 2

    clock = None
    steps = []
    arrival = None
    while arrival is None:
        line = line_at(index)
        clock_match = CLOCK_LINE.match(line)
        pin_match = PIN_LINE.match(line)
        arrival_match = ARRIVAL_LINE.match(line)
        if clock_match and clock is None and not steps:
            clock = clock_match.groups()
        elif NETWORK_LINE.match(line) and clock is not None and not steps:
            pass
        elif pin_match:
            numbers = [float(word) for word in pin_match.group(1).split()]
            slew = numbers[-3] if len(numbers) >= 3 else None
            steps.append(Step(pin_match.group(3), EDGES[pin_match.group(2)], pin_match.group(4), numbers[-1], slew))
        elif arrival_match:
            arrival = float(arrival_match.group(1))
        elif not line.strip():
            fail(index, f"the path from {startpoint} ends without a data arrival time")
        else:
            fail(index, f"unparsed line in the path section: '{line.strip()}'")
        index += 1

    while not SLACK_LINE.match(line_at(index)):
        line = line_at(index)
        if line.strip() and not REQUIRED_LINE.match(line):
            fail(index, f"unparsed line after the data arrival time: '{line.strip()}'")
        index += 1

    endpoint = fields["Endpoint:"][0]
    if clock is None:
        raise PathError(f"{where}: the path from {startpoint} has no launch clock edge")
    if len(steps) < 3:
        raise PathError(f"{where}: the path from {startpoint} has {len(steps)} pins, "
                        f"fewer than clock pin, output and data pin")
    launch = next((index for index, step in enumerate(steps) if step.instance == startpoint), None)
    if launch is None or launch + 1 >= len(steps) or steps[launch + 1].instance != startpoint:
        raise PathError(f"{where}: the path from {startpoint} has no two pins of {startpoint} in a row")
    if launch and steps[0].instance is not None:
        raise PathError(f"{where}: the clock network of the path from {startpoint} begins at {steps[0].pin}, "
                        f"not at a port")
    if steps[-1].instance != endpoint:
        raise PathError(f"{where}: the path to {endpoint} ends at {steps[-1].pin}")
    for first, last in ((min(1, launch), launch), (launch + 2, len(steps) - 1)):
        if (last - first) % 2:
            raise PathError(f"{where}: the path from {startpoint} has a pin without its pair at "
                            f"{steps[last - 1].pin}")
        for pair in range(first, last, 2):
            if steps[pair].instance is None or steps[pair].instance != steps[pair + 1].instance:
                raise PathError(f"{where}: {steps[pair].pin} and {steps[pair + 1].pin} of the path from "
                                f"{startpoint} are not an input and an output of one cell")
    if abs(arrival - steps[-1].time) > 1e-9 * max(1.0, abs(arrival)):
        raise PathError(f"{where}: data arrival time {arrival} differs from the time {steps[-1].time} "
                        f"at {steps[-1].pin}")
    return TimedPath(startpoint, endpoint, clock[0], clock[1], tuple(steps), arrival), index + 1


def parse_report(text, where="timing report"):
    """Every path of a report_checks -format full report, in report order."""
    lines = text.splitlines()
    paths = []
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        if not line:
            index += 1
        elif line.startswith("Startpoint:") and len(line.split()) >= 2:
            path, index = _path(lines, index, where)
            paths.append(path)
        elif line == "No paths found.":
            raise PathError(f"{where}: OpenSTA found no path")
        else:
            raise PathError(f"{where} line {index + 1}: unparsed line outside a path: '{line}'")
    if not paths:
        raise PathError(f"{where}: no path in the report")
    return paths


def worst_path(paths):
    """The latest data arrival, the first in report order among equals."""
    if not paths:
        raise PathError("no path to choose from")
    return max(paths, key=lambda path: path.arrival)


def time_paths(chosen, corner, build="build"):
    """OpenSTA times the mapped design and the report must hold at least one clean path."""
    lib = library_path(build, corner)
    folder = chosen.build(build, corner)
    mapped = folder / "mapped.v"
    if not mapped.is_file():
        raise PathError(f"mapped netlist {mapped} is missing")
    if not chosen.sdc.is_file():
        raise PathError(f"constraints {chosen.sdc} are missing")
    environment = dict(LIBERTY=str(lib.resolve()), MAPPED=str(mapped.resolve()), TOP=chosen.top,
                       SDC=str(chosen.sdc))
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], environment, folder / "sta.log")
    paths = parse_report(text, str(folder / "sta.log"))
    files.write_text(folder / "sta.txt", text)
    return paths

