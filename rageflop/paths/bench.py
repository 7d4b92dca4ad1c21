"""ngspice path bench: the worst timed path stage by stage, every cell as its corner netlist."""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..ageing import corners
from ..liberty.header import library_thresholds
from ..measure.bench import FIXED_STEP_OPTIONS, MAX_STEP_S
from ..measure.stimulus import Waveform
from ..spice import decks, ngspice
from .constraints import ALL_OUTPUTS, read_sdc
from .design import PathError, library_path
from .mapping import read_netlist
from .sensitise import LEVELS, load_levels, side_levels

NS = 1e-9
PF = 1e-12
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
CONSTANTS = {"1'b0": 0, "1'b1": 1}
RAILS = {0: "vgnd", 1: "vpwr"}
LAUNCH_DATA = "launch_data"


# stages of the reported path

@dataclass(frozen=True)
class Stage:
    """One cell of the path: its arc, the nets it reads and drives, and the levels of its other inputs.

    A flop's data input carries LAUNCH_DATA, the source that sets it up for the launching edge."""
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_net: str
    output_net: str
    levels: dict
    sta_ns: float

    @property
    def name(self):
        return f"{self.instance}/{self.input_pin}->{self.output_pin}"


def _catalogue(cell_name):
    try:
        return cells.cell(cell_name)
    except cells.CatalogueError as error:
        raise PathError(f"the path bench cannot drive {cell_name}: {error.args[0]}") from None


def _delay_arc(cell, pin, output):
    for arc in cell.delay_arcs:
        if arc.related_pin == pin and arc.pin == output:
            return arc
    raise PathError(f"{cell.full_name} has no delay arc from {pin} to {output}")


def _held_levels(cell, pin, output, input_edge, output_edge, where):
    """Levels of the other inputs of a clocked cell: the side state of its delay arc."""
    arc = _delay_arc(cell, pin, output)
    if arc.timing_type == "rising_edge" and input_edge != "rise":
        raise PathError(f"{where}: {cell.full_name} launches on the rising clock edge, not on {input_edge}")
    if arc.timing_sense in ("positive_unate", "negative_unate"):
        if (input_edge == output_edge) != (arc.timing_sense == "positive_unate"):
            raise PathError(f"{where}: {pin} {input_edge} cannot make {output} {output_edge} "
                            f"on a {arc.timing_sense} arc of {cell.full_name}")
    if len(arc.sides) != 1:
        raise PathError(f"{where}: {cell.full_name} {pin} to {output} has {len(arc.sides)} side states")
    return {name: LAUNCH_DATA if level == cells.TOGGLE else level for name, level in arc.sides[0].items()}


def _stage(instances, first, second, net, launch):
    where = f"{first.pin} to {second.pin}"
    name, input_pin = first.pin.rsplit("/", 1)
    output_pin = second.pin.rsplit("/", 1)[1]
    if name not in instances:
        raise PathError(f"instance {name} of the timing report is not in the mapped netlist")
    instance = instances[name]
    cell = _catalogue(instance.cell)
    if first.cell != instance.cell or second.cell != instance.cell:
        raise PathError(f"{where}: the report names {first.cell}, the mapped netlist {instance.cell}")
    if input_pin not in cell.inputs or output_pin not in cell.outputs:
        raise PathError(f"{where}: {cell.full_name} has no arc from input {input_pin} to output {output_pin}")
    if instance.pins.get(input_pin) != net:
        raise PathError(f"{where}: {first.pin} is on net {instance.pins.get(input_pin)}, "
                        f"not on {net} that the path reaches it by")
    output_net = instance.pins.get(output_pin)
    if output_net is None or output_net in CONSTANTS:
        raise PathError(f"{where}: output {second.pin} drives no net")

    kind = cell.state["kind"] if cell.state else None
    if launch and kind != "ff":
        raise PathError(f"{where}: the path is launched from {name}, which is not a flop")
    if not launch and kind == "ff":
        raise PathError(f"{where}: the path passes through the flop {name}")
    if kind is None:
        fixed = {pin: CONSTANTS[instance.pins[pin]] for pin in cell.inputs
                 if pin != input_pin and instance.pins.get(pin) in CONSTANTS}
        levels = side_levels(instance.cell, input_pin, output_pin, first.edge, second.edge, fixed)
    elif kind == "ff":
        if input_pin != cell.state["clocked_on"]:
            raise PathError(f"{where}: the launching flop is entered at {input_pin}, not at its clock")
        levels = _held_levels(cell, input_pin, output_pin, first.edge, second.edge, where)
    elif kind == "clock_gate":
        if input_pin != cell.clock:
            raise PathError(f"{where}: the clock gate is entered at {input_pin}, not at its clock")
        levels = _held_levels(cell, input_pin, output_pin, first.edge, second.edge, where)
        if LAUNCH_DATA in levels.values():
            raise PathError(f"{where}: the clock gate's arc has an input without a fixed level")
    else:
        raise PathError(f"{where}: the path bench cannot pass an edge through the {kind} {cell.full_name}")

    for pin, level in levels.items():
        held = instance.pins.get(pin)
        if held is None:
            raise PathError(f"{where}: input {pin} of {name} is not connected")
        if held == net:
            raise PathError(f"{where}: input {pin} of {name} is on the path net {net}, so it cannot be held")
        if held in CONSTANTS and level != CONSTANTS[held]:
            raise PathError(f"{where}: input {pin} of {name} is tied to {CONSTANTS[held]}, "
                            f"but the edge needs it at {level}")
    return Stage(name, instance.cell, input_pin, output_pin, first.edge, second.edge, net, output_net,
                 levels, second.time)


def path_stages(netlist, path, constraints):
    """The reported path as stages from the clock port to the capturing pin, checked against the netlist."""
    steps = path.steps
    if path.clock_edge != "rise":
        raise PathError(f"the path is launched on the {path.clock_edge} edge of {path.clock}; "
                        f"the bench times rising clock edges")
    if path.launch_index == 0:
        raise PathError(f"the path from {path.startpoint} has no clock network from the clock port, "
                        f"so OpenSTA timed an ideal clock")
    port = steps[0]
    if port.pin != constraints.clock_port or port.pin not in netlist.inputs:
        raise PathError(f"the path's clock network begins at {port.pin}, not at clock port {constraints.clock_port}")
    if port.edge != "rise":
        raise PathError(f"clock port {port.pin} is reported {port.edge}, the bench raises it")

    instances = {instance.name: instance for instance in netlist.instances}
    net = port.pin
    stages = []
    for index in range(1, len(steps) - 1, 2):
        stage = _stage(instances, steps[index], steps[index + 1], net, index == path.launch_index)
        stages.append(stage)
        net = stage.output_net

    name, pin = path.capture_pin.rsplit("/", 1)
    if name not in instances:
        raise PathError(f"instance {name} of the timing report is not in the mapped netlist")
    cell = _catalogue(instances[name].cell)
    if not cell.state or cell.state["kind"] != "ff" or pin != cell.state["next_state"]:
        raise PathError(f"{path.capture_pin} is not the data input of a flop")
    if instances[name].pins.get(pin) != net:
        raise PathError(f"{path.capture_pin} is on net {instances[name].pins.get(pin)}, not on {net} "
                        f"that the path reaches it by")
    if steps[-1].edge != stages[-1].output_edge:
        raise PathError(f"{path.capture_pin} is reported {steps[-1].edge} after a {stages[-1].output_edge} "
                        f"at {stages[-1].instance}/{stages[-1].output_pin}")
    return stages, net


def launch_levels(stage):
    """Data input level before and after the launching edge, so that the output makes its reported edge."""
    cell = _catalogue(stage.cell)
    function = cell.functions[stage.output_pin]
    names = cell.state["names"]
    if function not in names:
        raise PathError(f"output {stage.output_pin} of {cell.full_name} is not the flop state")
    before, after = LEVELS[stage.output_edge]
    if names.index(function) == 1:
        before, after = after, before
    return before, after


# loads

@dataclass(frozen=True)
class Load:
    instance: str
    cell: str
    pin: str
    net: str
    levels: dict


def fan_out(netlist, net, driven_pin=None):
    """Every input pin on a net, as (instance, cell, pin), except the pin the path itself drives."""
    sinks = []
    for instance in netlist.instances:
        cell = _catalogue(instance.cell)
        for pin, connected in sorted(instance.pins.items()):
            if connected == net and pin in cell.inputs and (instance.name, pin) != driven_pin:
                sinks.append((instance.name, instance.cell, pin))
    return sinks


def path_loads(netlist, stages, capture_net):
    """Copies of every fan-out cell of every path net, the net on one pin and the other inputs held."""
    loads = []
    nets = [stage.input_net for stage in stages] + [capture_net]
    driven = [(stage.instance, stage.input_pin) for stage in stages] + [None]
    for net, pin in zip(nets, driven):
        for instance, cell, sink in fan_out(netlist, net, pin):
            loads.append(Load(instance, cell, sink, net, load_levels(cell, sink)))
    return loads


# deck

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def node_name(net):
    return "net_" + spice_name(net)


def subcircuit_ports(path, cell):
    if not path.is_file():
        raise PathError(f"transistor netlist {path} of {cell} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PathError(f"{path} has no .subckt {cell}")


def _instance(name, cell_name, connections, netlists, build, corner):
    """One subcircuit call; connections maps the cell's pins to nodes, and other outputs stay open."""
    file = Path(build) / "netlists" / corner / f"{cell_name}.sp"
    ports = subcircuit_ports(file, cell_name)
    netlists[cell_name] = str(file.resolve())
    cell = _catalogue(cell_name)
    unknown = set(connections) - set(ports)
    if unknown:
        raise PathError(f"{name} connects {', '.join(sorted(unknown))}, which {cell_name} does not have")
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in connections:
            nodes.append(connections[port])
        elif port in cell.outputs:
            nodes.append(f"open_{name}_{port}".lower())
        else:
            raise PathError(f"input {port} of {name} ({cell_name}) has no level")
    return dict(name=name, nodes=" ".join(nodes), cell=cell_name)


def bench(netlist, path, constraints, corner, build, thresholds):
    """Stages of the worst path and the deck context that chains them from the clock port, each net with its
    fan-out."""
    if not constraints.propagated:
        raise PathError(f"clock {constraints.clock} is ideal, but the bench starts at the clock port, "
                        f"so the constraints must propagate it")
    stages, capture_net = path_stages(netlist, path, constraints)
    loads = path_loads(netlist, stages, capture_net)

    nodes = {}
    for net in [stages[0].input_net] + [stage.output_net for stage in stages]:
        node = node_name(net)
        if node in nodes.values():
            raise PathError(f"net {net} would share the SPICE node {node}")
        nodes[net] = node

    netlists = {}
    instances = []
    launch = next(stage for stage in stages if LAUNCH_DATA in stage.levels.values())
    for index, stage in enumerate(stages):
        connections = {stage.input_pin: nodes[stage.input_net], stage.output_pin: nodes[stage.output_net]}
        for pin, level in stage.levels.items():
            connections[pin] = LAUNCH_DATA if level == LAUNCH_DATA else RAILS[level]
        instances.append(_instance(f"xstage{index}", stage.cell, connections, netlists, build, corner))
    load_instances = []
    for load in loads:
        connections = {load.pin: nodes[load.net], **{pin: RAILS[level] for pin, level in load.levels.items()}}
        name = f"xload_{spice_name(load.instance)}_{spice_name(load.pin)}"
        load_instances.append(_instance(name, load.cell, connections, netlists, build, corner))

    # The first clock edge stores the launching flop's old value, the data input changes in the low
    # phase, and the path must settle within one period of the launching edge.
    vdd = corners.VDD
    period = constraints.period_ns * NS
    slew = constraints.clock_slew_ns * NS
    clock_wave = Waveform(0, vdd, thresholds)
    clock_wave.edge(0.5 * period, 1, slew)
    clock_wave.edge(period, 0, slew)
    start = clock_wave.edge(1.5 * period, 1, slew)[0]
    stop = 2.5 * period
    before, after = launch_levels(launch)
    data_wave = Waveform(before, vdd, thresholds)
    data_wave.edge(1.25 * period, after, slew)

    capacitors = []
    for net in nodes:
        if net in netlist.outputs and constraints.load_pf(net) > 0:
            capacitors.append(dict(name=f"cload_{nodes[net]}", node=nodes[net],
                                   value=f"{constraints.load_pf(net) * PF:.6e}"))
    for port, _ in constraints.loads_pf:
        if port != ALL_OUTPUTS and port not in netlist.outputs:
            raise PathError(f"set_load names {port}, which is not an output of {netlist.top}")

    measured = []
    for index, stage in enumerate(stages):
        measured.append(dict(name=f"stage{index}", node=nodes[stage.output_net], edge=stage.output_edge,
                             level=f"{thresholds.output(stage.output_edge) * vdd:g}"))

    shortest = min(thresholds.ramp(slew, edge) for edge in ("rise", "fall"))
    return stages, dict(
        design=netlist.top, corner=corner, launch=path.launch_clock_pin, capture=path.capture_pin,
        models=str(kit.model_library()), netlists=sorted(netlists.values()), temp=corners.TEMP,
        options=FIXED_STEP_OPTIONS, vdd=vdd, instances=instances, loads=load_instances, capacitors=capacitors,
        sources=[dict(name="vclock", node=nodes[stages[0].input_net], pwl=clock_wave.pwl()),
                 dict(name="vlaunch", node=LAUNCH_DATA, pwl=data_wave.pwl())],
        clock=nodes[stages[0].input_net], clock_level=f"{thresholds.input('rise') * vdd:g}",
        stages=measured, start=f"{start:.6e}", stop=f"{stop:.6e}",
        step=f"{min(MAX_STEP_S, shortest / 10):.3e}", max_step=f"{MAX_STEP_S:.3e}",
    )


# judgement of the run

SETTLED = cells.SETTLED_SHARE


def stage_times(values, stages, vdd=corners.VDD):
    """Arrival of every stage's output after the clock port's crossing; a stage that does not switch fails."""
    if "path.clock.time" not in values:
        raise PathError("the bench printed no clock crossing")
    times = []
    for index, stage in enumerate(stages):
        key = f"path.stage{index}"
        old, new = LEVELS[stage.output_edge]
        levels = {}
        for moment in ("before", "after"):
            if f"{key}.{moment}" not in values:
                raise PathError(f"the bench printed no level of {stage.name}")
            levels[moment] = values[f"{key}.{moment}"]
        settled = (abs(levels["before"] - old * vdd) <= SETTLED * vdd
                   and abs(levels["after"] - new * vdd) <= SETTLED * vdd)
        if not settled or f"{key}.time" not in values:
            raise PathError(f"stage {index} ({stage.name}, {stage.cell}) does not switch: "
                            f"{stage.output_pin} is at {levels['before']:.3f} V at the launching edge and "
                            f"{levels['after']:.3f} V at the end, where a {stage.output_edge} "
                            f"goes from {old * vdd:g} V to {new * vdd:g} V")
        times.append((values[f"{key}.time"] - values["path.clock.time"]) / NS)
    return times


def spice_stages(chosen, corner, path, build="build"):
    """ngspice arrival at every stage's output after the clock port's delay-threshold crossing, in ns."""
    corners.corner(corner)
    folder = chosen.build(build, corner)
    netlist = read_netlist(folder / "mapped.json", chosen.top)
    thresholds = library_thresholds(library_path(build, corner))
    constraints = read_sdc(chosen.sdc)
    stages, context = bench(netlist, path, constraints, corner, build, thresholds)
    deck = decks.render("path.sp.j2", **context)
    run_dir = Path(build) / "runs" / corner / "designs" / chosen.name
    expect = ["path.clock.time"] + [f"path.stage{index}.{moment}" for index in range(len(stages))
                                    for moment in ("before", "after")]
    values = ngspice.run(deck, "path", run_dir, Path(build) / "cache", expect=expect)
    return stages, stage_times(values, stages)
