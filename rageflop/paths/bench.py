"""Timed register-to-register paths of small designs against ngspice."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, decks, files, kit, liberty, ngspice
from .characterize import MAX_STEP_S, OPTIONS
from .stimulus import StimulusError, Waveform, library_thresholds

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "sta" / "path.tcl"
LIMIT = 0.10
NS = 1e-9
PF = 1e-12
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
CONSTANTS = {"1'b0": 0, "1'b1": 1}


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    top: str

    @property
    def folder(self):
        return ROOT / "designs" / self.name

    @property
    def verilog(self):
        return self.folder / f"{self.name}.v"

    @property
    def script(self):
        return self.folder / "synth.tcl"

    @property
    def sdc(self):
        return self.folder / f"{self.name}.sdc"

    def build(self, build, corner):
        return Path(build) / "designs" / self.name / corner


DESIGNS = {"shift4": Design("shift4", "shift4")}


def design(name):
    if name not in DESIGNS:
        raise PathError(f"design {name} is not defined (known: {', '.join(DESIGNS)})")
    return DESIGNS[name]


def library_path(build, corner):
    path = Path(build) / "lib" / f"{corner}.lib"
    if not path.is_file():
        raise PathError(f"library {path} is missing")
    return path


# tool runs

COMPLAINT = re.compile(r"^\s*(warnings?|error)\b", re.IGNORECASE)


def complaints(text):
    return [line.strip() for line in text.splitlines() if COMPLAINT.match(line)]


def run_tool(command, environment, log):
    """Run a tool, keep its log, and fail on a non-zero exit or any warning or error line."""
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, **environment})
    text = result.stdout + result.stderr
    files.write_text(log, text)
    found = complaints(text)
    if result.returncode != 0:
        first = f": {found[0]}" if found else ""
        raise PathError(f"{command[0]} exited with {result.returncode}{first} (log {log})")
    if found:
        more = f" and {len(found) - 1} more" if len(found) > 1 else ""
        raise PathError(f"{command[0]} printed '{found[0]}'{more} (log {log})")
    return text


def tool_version(command):
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode != 0 or not lines:
        raise PathError(f"'{' '.join(command)}' printed no version")
    return lines[0].strip()


# mapped netlist, as Yosys writes it in JSON

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list


JSON_CONSTANTS = {"0": "1'b0", "1": "1'b1"}


def _bit_name(name, net, index):
    if len(net["bits"]) == 1:
        return name
    return f"{name}[{net.get('offset', 0) + index}]"


def parse_json(text, top):
    """Ports and cells of one flat module; a net is named by its port where it has one."""
    try:
        module = json.loads(text)["modules"][top]
    except json.JSONDecodeError as error:
        raise PathError(f"the mapped netlist is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise PathError(f"the mapped netlist has no module {top}") from None

    names, inputs, outputs = {}, [], []
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise PathError(f"port {name} of {top} is {port.get('direction')}, not an input or output")
        for index, bit in enumerate(port["bits"]):
            if bit in JSON_CONSTANTS:
                raise PathError(f"port {name} of {top} is tied to a constant")
            if bit in names:
                raise PathError(f"ports {names[bit]} and {name} of {top} are joined, which the bench cannot drive")
            names[bit] = _bit_name(name, port, index)
            (inputs if port["direction"] == "input" else outputs).append(names[bit])
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, _bit_name(name, net, index))

    instances = []
    for name, cell in module.get("cells", {}).items():
        pins = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise PathError(f"pin {pin} of {name} carries {len(bits)} bits, one is needed")
            bit = bits[0]
            if bit in JSON_CONSTANTS:
                pins[pin] = JSON_CONSTANTS[bit]
            elif bit in names:
                pins[pin] = names[bit]
            else:
                raise PathError(f"pin {pin} of {name} is on an undefined bit {bit!r}")
        instances.append(Instance(name, cell["type"], pins))
    return Netlist(top, inputs, outputs, instances)


def read_netlist(path, top):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"mapped netlist {path} is missing")
    try:
        return parse_json(path.read_text(), top)
    except PathError as error:
        raise PathError(f"{path}: {error}") from None


def library_cells(path):
    return set(liberty.CELL_NAME.findall(Path(path).read_text()))


def foreign_cells(netlist, known):
    return sorted({instance.cell for instance in netlist.instances if instance.cell not in known})


# mapping

def map_design(chosen, corner, build="build"):
    """Yosys maps the design onto the corner's library, and every cell must be one of the library's."""
    lib = library_path(build, corner)
    folder = chosen.build(build, corner)
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".mapped.", dir=folder) as scratch:
        temporary = Path(scratch) / "mapped.v"
        temporary_json = Path(scratch) / "mapped.json"
        environment = dict(VERILOG=str(chosen.verilog), TOP=chosen.top, LIBERTY=str(lib.resolve()),
                           MAPPED=str(temporary.resolve()), MAPPED_JSON=str(temporary_json.resolve()), TMPDIR="/tmp")
        run_tool(["yosys", "-c", str(chosen.script)], environment, folder / "yosys.log")

        netlist = read_netlist(temporary_json, chosen.top)
        foreign = foreign_cells(netlist, library_cells(lib))
        if foreign:
            raise PathError(f"{folder / 'mapped.v'}: cells {', '.join(foreign)} are not in {lib}")
        if not netlist.instances:
            raise PathError(f"{folder / 'mapped.v'}: Yosys left no cell in {chosen.top}")
        files.write_text(folder / "mapped.json", temporary_json.read_text())
        files.write_text(folder / "mapped.v", temporary.read_text())
    return netlist


# constraints

PORTS = re.compile(r"\[get_ports\s+\{?\s*([^\s\]\}]+)\s*\}?\]")
CLOCKS = re.compile(r"\[get_clocks\s+\{?\s*([^\s\]\}]+)\s*\}?\]")


@dataclass
class Constraints:
    clock: str
    clock_port: str
    period_ns: float
    clock_slew_ns: float
    loads_pf: dict
    propagated: bool


def _number(word, line_number, path):
    try:
        return float(word)
    except ValueError:
        raise PathError(f"{path} line {line_number}: '{word}' is not a number") from None


def read_sdc(path):
    """The few SDC commands the bench repeats (units ns and pF, as path.tcl sets them)."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"constraints {path} are missing")
    clock = clock_port = period = None
    slews = {}
    loads = {}
    propagated = set()
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        port = PORTS.search(line)
        if words[0] == "create_clock":
            if "-name" not in words or "-period" not in words or not port:
                raise PathError(f"{path} line {line_number}: create_clock needs -name, -period and a port")
            clock = words[words.index("-name") + 1]
            period = _number(words[words.index("-period") + 1], line_number, path)
            clock_port = port.group(1)
        elif words[0] in ("set_input_transition", "set_load") and port and len(words) >= 2:
            value = _number(words[1], line_number, path)
            (slews if words[0] == "set_input_transition" else loads)[port.group(1)] = value
        elif words[0] == "set_propagated_clock" and CLOCKS.search(line):
            propagated.add(CLOCKS.search(line).group(1))
        else:
            raise PathError(f"{path} line {line_number}: the path bench cannot repeat '{line}'")
    if clock is None:
        raise PathError(f"{path}: no create_clock")
    if clock_port not in slews:
        raise PathError(f"{path}: no set_input_transition on clock port {clock_port}")
    if period <= 0 or slews[clock_port] <= 0:
        raise PathError(f"{path}: clock period and transition must be positive")
    return Constraints(clock, clock_port, period, slews[clock_port], loads, clock in propagated)


# timing report

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CLOCK_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,3}}clock (\S+) \((rise|fall) edge\)$")
NETWORK_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,3}}clock network delay \((?:ideal|propagated)\)$")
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
    def launch_clock_pin(self):
        return self.steps[0].pin

    @property
    def launch_edge(self):
        return self.steps[1].edge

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
    if steps[0].instance != startpoint or steps[1].instance != startpoint:
        raise PathError(f"{where}: the path from {startpoint} does not begin with two pins of {startpoint}")
    if steps[-1].instance != endpoint:
        raise PathError(f"{where}: the path to {endpoint} ends at {steps[-1].pin}")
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


# transistor-level bench

def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def subcircuit_ports(path, cell):
    if not path.is_file():
        raise PathError(f"transistor netlist {path} of {cell} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PathError(f"{path} has no .subckt {cell}")


@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    outputs: dict


def flop_roles(cell_name):
    """Clock, data and output pins of a plain edge-triggered flop of the catalogue."""
    try:
        cell = cells.cell(cell_name)
    except cells.CatalogueError as error:
        raise PathError(f"the path bench cannot drive {cell_name}: {error}") from None
    state = cell.state
    if state["kind"] != "ff" or state["clear"] or state["preset"] or state["next_state"] not in cell.inputs:
        raise PathError(f"the path bench drives only plain D flip-flops, not {cell.full_name}")
    outputs = {}
    for pin in cell.outputs:
        function = cell.functions.get(pin)
        if function not in state["names"]:
            raise PathError(f"output {pin} of {cell.full_name} is not the flop state")
        outputs[pin] = state["names"].index(function) == 1
    return Flop(state["clocked_on"], state["next_state"], outputs)


def simulate(netlist, clock, pattern):
    """Flop states after each clock edge, with every data input at pattern[edge]; None is unknown."""
    roles = {instance.name: flop_roles(instance.cell) for instance in netlist.instances}
    drivers = {}
    for instance in netlist.instances:
        role = roles[instance.name]
        if instance.pins.get(role.clock) != clock:
            raise PathError(f"clock pin of {instance.name} is not on the clock port {clock}")
        for pin, inverted in role.outputs.items():
            if instance.pins.get(pin) is not None:
                drivers[instance.pins[pin]] = (instance.name, inverted)
    data_inputs = set(netlist.inputs) - {clock}

    def value(net, edge, states):
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net in data_inputs:
            return pattern[edge]
        if net in drivers:
            name, inverted = drivers[net]
            state = states[name]
            return None if state is None else state ^ inverted
        raise PathError(f"net {net} has no driver the bench can set")

    states = {instance.name: None for instance in netlist.instances}
    history = []
    for edge in range(len(pattern)):
        states = {instance.name: value(instance.pins.get(roles[instance.name].data), edge, states)
                  for instance in netlist.instances}
        history.append(states)
    return history


def launch_pattern(netlist, clock, instance_name, pin, edge):
    """Data input levels, one per clock edge, and the edge at which the launch output makes its transition."""
    instance = next(item for item in netlist.instances if item.name == instance_name)
    inverted = flop_roles(instance.cell).outputs[pin]
    count = len(netlist.instances)
    wanted = (0, 1) if edge == "rise" else (1, 0)
    for first in (0, 1):
        pattern = [first] * count + [1 - first] * (count + 1)
        history = simulate(netlist, clock, pattern)
        levels = [None if states[instance_name] is None else states[instance_name] ^ inverted for states in history]
        for index in range(1, len(levels)):
            if (levels[index - 1], levels[index]) == wanted:
                return pattern[:index + 1], index
    raise PathError(f"no data pattern makes {instance_name}/{pin} {edge}")


def bench(netlist, path, constraints, corner, build, thresholds):
    """Deck context for the worst path: every cell as its corner netlist, ports driven as the SDC says."""
    clock = constraints.clock_port
    if clock not in netlist.inputs:
        raise PathError(f"clock port {constraints.clock_port} is not an input of {netlist.top}")

    by_name = {instance.name: instance for instance in netlist.instances}
    launch_name, launch_pin = path.steps[1].pin.rsplit("/", 1)
    capture_name, capture_pin = path.capture_pin.rsplit("/", 1)
    for name in (launch_name, capture_name):
        if name not in by_name:
            raise PathError(f"instance {name} of the timing report is not in the mapped netlist")
    launch_clock = path.launch_clock_pin.rsplit("/", 1)[1]
    if by_name[launch_name].pins.get(launch_clock) != clock:
        raise PathError(f"{path.launch_clock_pin} is not on the clock port {constraints.clock_port}")
    data_net = by_name[capture_name].pins.get(capture_pin)
    if data_net != by_name[launch_name].pins.get(launch_pin):
        raise PathError(f"{path.capture_pin} is not on the net of {path.steps[1].pin}; "
                        f"the bench times only direct flop-to-flop paths")
    if path.steps[-1].edge != path.launch_edge:
        raise PathError(f"{path.capture_pin} is reported {path.steps[-1].edge} after a {path.launch_edge} output")
    pattern, launch_edge = launch_pattern(netlist, clock, launch_name, launch_pin, path.launch_edge)

    reserved = {"0", "gnd", *SUPPLIES.values()}
    nodes = {}
    for net in sorted(set(netlist.inputs) | set(netlist.outputs)
                      | {net for instance in netlist.instances for net in instance.pins.values() if net is not None}):
        if net in CONSTANTS:
            nodes[net] = "vgnd" if CONSTANTS[net] == 0 else "vpwr"
            continue
        node = node_name(net).lower()
        if node in reserved or node in nodes.values():
            raise PathError(f"net {net} would share the SPICE node {node}")
        nodes[net] = node

    netlists = {}
    instances = []
    for instance in netlist.instances:
        file = Path(build) / "netlists" / corner / f"{instance.cell}.sp"
        ports = subcircuit_ports(file, instance.cell)
        netlists[instance.cell] = str(file.resolve())
        role = flop_roles(instance.cell)
        connected = []
        for port in ports:
            if port in SUPPLIES:
                connected.append(SUPPLIES[port])
            elif instance.pins.get(port) is not None:
                connected.append(nodes[instance.pins[port]])
            elif port in role.outputs:
                connected.append(f"open_{node_name(instance.name)}_{port}".lower())
            else:
                raise PathError(f"input {port} of {instance.name} is not connected")
        unknown = set(instance.pins) - set(ports)
        if unknown:
            raise PathError(f"{instance.name} connects {', '.join(sorted(unknown))}, "
                            f"which {instance.cell} does not have")
        instances.append(dict(name=f"x{node_name(instance.name)}".lower(), nodes=" ".join(connected),
                              cell=instance.cell))

    vdd = corners.VDD
    period = constraints.period_ns * NS
    slew = constraints.clock_slew_ns * NS
    rises = [(edge + 0.5) * period for edge in range(launch_edge + 1)]
    clock_wave = Waveform(0, vdd, thresholds)
    rise_starts = []
    for rise in rises:
        rise_starts.append(clock_wave.edge(rise, 1, slew)[0])
        if rise != rises[-1]:
            clock_wave.edge(rise + period / 2, 0, slew)
    data_wave = Waveform(pattern[0], vdd, thresholds)
    for edge in range(1, len(pattern)):
        if pattern[edge] != pattern[edge - 1]:
            data_wave.edge(rises[edge] - period / 4, pattern[edge], slew)

    sources = [dict(name=f"v{nodes[clock]}", node=nodes[clock], pwl=clock_wave.pwl())]
    for net in sorted(set(netlist.inputs) - {clock}):
        if net not in CONSTANTS:
            sources.append(dict(name=f"v{nodes[net]}", node=nodes[net], pwl=data_wave.pwl()))
    loads = []
    for port, load in sorted(constraints.loads_pf.items()):
        if port not in netlist.outputs:
            raise PathError(f"set_load names {port}, which is not an output of {netlist.top}")
        if load > 0:
            loads.append(dict(name=f"cload_{node_name(port)}".lower(), node=nodes[port],
                              value=f"{load * PF:.6e}"))

    shortest = min(thresholds.ramp(slew, edge) for edge in ("rise", "fall"))
    return dict(
        design=netlist.top, corner=corner, launch=path.launch_clock_pin, capture=path.capture_pin,
        models=str(kit.model_library()), netlists=sorted(netlists.values()), temp=corners.TEMP,
        options=OPTIONS, vdd=vdd, instances=instances, sources=sources, loads=loads,
        clock=nodes[clock], data=nodes[data_net], edge=path.launch_edge,
        clock_level=f"{thresholds.input('rise') * vdd:g}",
        data_level=f"{thresholds.output(path.launch_edge) * vdd:g}",
        start=f"{rise_starts[-1]:.6e}", stop=f"{rises[-1] + 0.45 * period:.6e}",
        step=f"{min(MAX_STEP_S, shortest / 10):.3e}", max_step=f"{MAX_STEP_S:.3e}",
    )


def spice_arrival(chosen, corner, path, build="build"):
    """ngspice time from the launch clock's delay-threshold crossing to the capture D pin's."""
    corners.corner(corner)
    folder = chosen.build(build, corner)
    netlist = read_netlist(folder / "mapped.json", chosen.top)
    thresholds = library_thresholds(library_path(build, corner))
    context = bench(netlist, path, read_sdc(chosen.sdc), corner, build, thresholds)
    deck = decks.render("path.sp.j2", **context)
    run_dir = Path(build) / "runs" / corner / "designs" / chosen.name
    values = ngspice.run(deck, "path", run_dir, Path(build) / "cache", expect=["path.arrival"])
    return values["path.arrival"] / NS


# judgement

@dataclass(frozen=True)
class Comparison:
    sta_ns: float
    ngspice_ns: float
    limit: float = LIMIT

    @property
    def error_ns(self):
        return self.sta_ns - self.ngspice_ns

    @property
    def error_share(self):
        return self.error_ns / self.ngspice_ns

    @property
    def passed(self):
        return abs(self.error_ns) <= self.limit * self.ngspice_ns


def compare(sta_ns, ngspice_ns, limit=LIMIT):
    if not ngspice_ns > 0:
        raise PathError(f"ngspice path delay {ngspice_ns} ns is not positive")
    if not limit > 0:
        raise PathError(f"limit {limit} must be positive")
    return Comparison(sta_ns, ngspice_ns, limit)


def check(chosen, corner, build="build"):
    folder = chosen.build(build, corner)
    report = folder / "sta.txt"
    if not report.is_file():
        raise PathError(f"timing report {report} is missing")
    paths = parse_report(report.read_text(), str(report))
    path = worst_path(paths)
    clock_slew = read_sdc(chosen.sdc).clock_slew_ns
    if path.steps[0].slew is None or abs(path.steps[0].slew - clock_slew) > 1e-6:
        raise PathError(f"{report}: slew at {path.launch_clock_pin} is {path.steps[0].slew} ns, "
                        f"but the bench drives {clock_slew} ns")

    began = time.perf_counter()
    spice_ns = spice_arrival(chosen, corner, path, build)
    seconds = time.perf_counter() - began
    result = compare(path.arrival, spice_ns)
    data = dict(
        design=chosen.name, corner=corner, paths=len(paths),
        launch_clock_pin=path.launch_clock_pin, launch_edge=path.launch_edge, capture_pin=path.capture_pin,
        sta_arrival_ns=result.sta_ns, ngspice_arrival_ns=result.ngspice_ns, error_ns=result.error_ns,
        error_share=result.error_share, limit_share=result.limit, verdict="pass" if result.passed else "miss",
        tools=dict(yosys=tool_version(["yosys", "-V"]), sta=tool_version(["sta", "-version"]),
                   ngspice=ngspice.version()),
    )
    files.write_json(Path(build) / "checks" / f"path.{chosen.name}.{corner}.json", data)
    return data, seconds


# Ageing change of the path: the wrong corner's library or swapped edges pass the 10% bound,
# but not this one
CHANGE_LIMIT = 0.25
CHANGE_FLOOR_NS = 0.002


def compare_change(fresh, aged, limit=CHANGE_LIMIT, floor_ns=CHANGE_FLOOR_NS):
    """STA's aged-minus-fresh arrival against ngspice's, on the same path and edge."""
    for key in ("launch_clock_pin", "launch_edge", "capture_pin"):
        if fresh[key] != aged[key]:
            raise PathError(f"the corners time different paths ({key} {fresh[key]} against {aged[key]})")
    sta = aged["sta_arrival_ns"] - fresh["sta_arrival_ns"]
    spice = aged["ngspice_arrival_ns"] - fresh["ngspice_arrival_ns"]
    bound = max(limit * abs(spice), floor_ns)
    return dict(sta_change_ns=sta, ngspice_change_ns=spice, error_ns=sta - spice, bound_ns=bound,
                verdict="pass" if abs(sta - spice) <= bound else "miss")


def check_change(chosen, fresh_corner, aged_corner, build="build"):
    found = []
    for corner in (fresh_corner, aged_corner):
        path = Path(build) / "checks" / f"path.{chosen.name}.{corner}.json"
        if not path.is_file():
            raise PathError(f"path result {path} is missing")
        found.append(json.loads(path.read_text()))
    data = dict(design=chosen.name, fresh=fresh_corner, aged=aged_corner, **compare_change(*found))
    files.write_json(Path(build) / "checks" / f"path_change.{chosen.name}.{aged_corner}.json", data)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rageflop.paths")
    parser.add_argument("corner")
    parser.add_argument("--design", default="shift4")
    parser.add_argument("--build", default="build")
    parser.add_argument("--stage", choices=("map", "sta", "compare", "change"), default="compare")
    parser.add_argument("--fresh", default=corners.FRESH, help="the fresh corner, for --stage change")
    arguments = parser.parse_args(argv)

    began = time.perf_counter()
    try:
        chosen = design(arguments.design)
        corners.corner(arguments.corner)
        name = f"{chosen.name} at {arguments.corner}"
        if arguments.stage == "map":
            netlist = map_design(chosen, arguments.corner, arguments.build)
            counts = {}
            for instance in netlist.instances:
                counts[instance.cell] = counts.get(instance.cell, 0) + 1
            listed = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
            print(f"map {name}: {listed} ({time.perf_counter() - began:.1f} s)")
        elif arguments.stage == "sta":
            paths = time_paths(chosen, arguments.corner, arguments.build)
            path = worst_path(paths)
            print(f"sta {name}: {len(paths)} paths, worst {path.launch_clock_pin} to {path.capture_pin} "
                  f"arrives at {path.arrival:.6f} ns ({time.perf_counter() - began:.1f} s)")
        elif arguments.stage == "change":
            data = check_change(chosen, arguments.fresh, arguments.corner, arguments.build)
            print(f"{data['verdict']} path change {chosen.name} from {arguments.fresh} to {arguments.corner}: "
                  f"STA {1000 * data['sta_change_ns']:+.2f} ps, ngspice {1000 * data['ngspice_change_ns']:+.2f} ps, "
                  f"bound {1000 * data['bound_ns']:.2f} ps")
            return 0 if data["verdict"] == "pass" else 1
        else:
            data, seconds = check(chosen, arguments.corner, arguments.build)
            print(f"{data['verdict']} path {name}: {data['launch_clock_pin']} to {data['capture_pin']} "
                  f"({data['launch_edge']}), STA {data['sta_arrival_ns']:.6f} ns, "
                  f"ngspice {data['ngspice_arrival_ns']:.6f} ns, error {100 * data['error_share']:+.2f}% "
                  f"(limit {100 * LIMIT:g}%), ngspice {seconds:.1f} s")
            return 0 if data["verdict"] == "pass" else 1
    except (PathError, ngspice.NgspiceError, kit.KitError, corners.CornerError, StimulusError,
            liberty.LibertyError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"path check {arguments.design} at {arguments.corner} failed: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
