"""ngspice path bench: the worst timed path at transistor level, every cell as its corner netlist."""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..ageing import corners
from ..liberty.header import library_thresholds
from ..measure.bench import MAX_STEP_S, OPTIONS
from ..measure.stimulus import Waveform
from ..spice import decks, ngspice
from .design import PathError, library_path
from .mapping import read_netlist

NS = 1e-9
PF = 1e-12
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
CONSTANTS = {"1'b0": 0, "1'b1": 1}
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


