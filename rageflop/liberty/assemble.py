"""Cell data for the Liberty writer, from the table groups of one cell and corner."""
import json
import statistics
from pathlib import Path

from .. import cells, kit
from ..ageing import corners
from .area import cell_area
from .header import read_header
from .writer import write_cell_library

PJ = 1e12
NW = 1e9
PF = 1e12
EDGES = ("rise", "fall")


class AssemblyError(RuntimeError):
    pass


def load_group(tables_dir, group):
    path = Path(tables_dir) / f"{group}.json"
    if not path.is_file():
        raise AssemblyError(f"table group {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AssemblyError(f"{path} is not a table group ({error}); delete it and make it again") from None
    if data.get("residual"):
        worst = max(data["residual"], key=lambda miss: abs(miss["measured"] - miss["interpolated"]))
        raise AssemblyError(f"{path}: interpolation still misses at {worst['point']} ({worst['metric']}) after "
                            f"refinement, so the group is not written")
    return data


def _points(group):
    return {(point["index_1"], point["index_2"]): point["values"] for point in group["points"]}


def _value(values, bench, key, point):
    name = f"{bench['name']}.{key}"
    if name not in values:
        raise AssemblyError(f"delay group has no {name} at {point[0]} ns and {point[1]} pF")
    return values[name]


def check_delay_group(cell, delay):
    """The delay group must hold the catalogue's arcs, in order, and the benches that the assembly reads."""
    for key in ("index_1", "index_2", "arcs", "benches", "points"):
        if key not in delay:
            raise AssemblyError(f"{cell.full_name}: the delay group has no {key}; make it again")
    found = [(arc.get("pin"), arc.get("related_pin"), arc.get("timing_type"), arc.get("timing_sense"))
             for arc in delay["arcs"]]
    wanted = [(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in cell.delay_arcs]
    if found != wanted:
        raise AssemblyError(f"{cell.full_name}: the delay group's arcs {found} are not the catalogue's {wanted}; "
                            f"make it again")
    for number, arc in enumerate(cell.delay_arcs):
        tables = delay["arcs"][number].get("tables", {})
        for edge in arc.edges:
            for table in (f"cell_{edge}", f"{edge}_transition"):
                if table not in tables:
                    raise AssemblyError(f"{cell.full_name}: the {arc.related_pin} {arc.timing_type} arc has no "
                                        f"{table} table")


def internal_power(cell, delay, leakage_w):
    """Internal energy per event in pJ. An output's energy is the supply energy of its edge less the
    related pin's own energy for the same input edge with the output still (leakage over the window
    where the pin has none) and, for a rising output, the load's C*V^2. An input's own energy is that of
    its edges with every output still, less leakage, at the smallest load. Each is the mean over the
    benches that hold it."""
    vdd = corners.VDD
    points = _points(delay)
    slews, loads = delay["index_1"], delay["index_2"]
    smallest = loads[0]
    arcs = delay["arcs"]

    def output_energy(benches, edge, slew, load):
        values = points[(slew, load)]
        energies = []
        for bench in benches:
            for event in bench["events"]:
                if event["output"] != edge:
                    continue
                energy = _value(values, bench, f"energy_{event['label']}", (slew, load))
                own = [other for other in bench["events"] if other["output"] is None
                       and other["pin"] == event["pin"] and other["edge"] == event["edge"]]
                if own:
                    energy -= _value(values, bench, f"energy_{own[0]['label']}", (slew, load))
                else:
                    energy -= leakage_w * _value(values, bench, f"window_{event['label']}", (slew, load))
                if edge == "rise":
                    energy -= load / PF * vdd * vdd
                energies.append(energy)
        return statistics.mean(energies) * PJ

    outputs = {}
    for pin in cell.outputs:
        entries = []
        for related in dict.fromkeys(arc["related_pin"] for arc in arcs if arc["pin"] == pin):
            benches = [bench for bench in delay["benches"]
                       if arcs[bench["arc"]]["pin"] == pin and arcs[bench["arc"]]["related_pin"] == related]
            if not benches:
                raise AssemblyError(f"{cell.full_name}: the delay group has no bench of {pin} from {related}")
            entry = dict(related_pin=related, index_1=slews, index_2=loads)
            for edge in EDGES:
                if any(event["output"] == edge for bench in benches for event in bench["events"]):
                    entry[f"{edge}_power"] = [[output_energy(benches, edge, slew, load) for load in loads]
                                              for slew in slews]
            entries.append(entry)
        outputs[pin] = entries

    inputs = {}
    for pin in cell.inputs:
        entry = dict(index_1=slews)
        for edge in EDGES:
            still = [(bench, event) for bench in delay["benches"] for event in bench["events"]
                     if event["output"] is None and event["pin"] == pin and event["edge"] == edge]
            if not still:
                continue
            row = []
            for slew in slews:
                values = points[(slew, smallest)]
                row.append(statistics.mean(
                    _value(values, bench, f"energy_{event['label']}", (slew, smallest))
                    - leakage_w * _value(values, bench, f"window_{event['label']}", (slew, smallest))
                    for bench, event in still) * PJ)
            entry[f"{edge}_power"] = row
        if len(entry) > 1:
            inputs[pin] = entry
    return dict(outputs=outputs, inputs=inputs)


def capacitance(cell, delay):
    """Charge over swing of each input edge, the mean over every bench event of that edge at the fastest
    slew and smallest load, in pF."""
    vdd = corners.VDD
    point = (delay["index_1"][0], delay["index_2"][0])
    values = _points(delay)[point]
    result = {}
    for pin in cell.inputs:
        edges = []
        for edge in EDGES:
            charges = [abs(_value(values, bench, f"charge_{event['label']}", point))
                       for bench in delay["benches"] for event in bench["events"]
                       if event["pin"] == pin and event["edge"] == edge]
            if not charges:
                raise AssemblyError(f"{cell.full_name}: the delay group has no {edge} edge of {pin}, so its "
                                    f"capacitance is unknown")
            edges.append(statistics.mean(charges) / vdd * PF)
        result[pin] = tuple(edges)
    return result


def constraint_timing(arc, group):
    """One constraint timing group; a pulse width has a 1-D table of the pin's own transition."""
    tables = group.get("tables", {})
    timing = dict(related_pin=arc.related_pin, timing_type=arc.timing_type, index_1=group.get("index_1"))
    if group.get("index_2") is not None:
        timing["index_2"] = group["index_2"]
    for edge in arc.edges:
        if edge not in tables:
            raise AssemblyError(f"constraint group {arc.group} has no {edge} table")
        timing[f"{edge}_constraint"] = tables[edge]
    # The kit's library writes these groups without when, and OpenSTA warns (1111) for every group whose
    # condition differs between two libraries' cells of one name. The arc's when is therefore the state it
    # is measured in, and stays out of the file.
    return timing


def state_groups(cell):
    """The cell's state group, clock-gating attributes and test cell, as the writer takes them."""
    state = cell.state
    if state is None:
        return {}
    if state["kind"] == "clock_gate":
        inputs, internal, table = state["statetable"]
        return dict(clock_gating_integrated_cell=state["integrated"],
                    statetable=dict(inputs=inputs, internal=internal, table=table))
    group = {key: value for key, value in state.items() if key not in ("test_cell",) and value is not None}
    result = dict(state=group)
    test_cell = state.get("test_cell")
    if test_cell:
        test_state = dict(kind="ff", names=list(state["names"]), clocked_on=state["clocked_on"],
                          next_state=test_cell["next_state"])
        pins = []
        for pin in cell.inputs + cell.outputs:
            entry = dict(name=pin, direction="input" if pin in cell.inputs else "output")
            if pin in cell.outputs:
                entry["function"] = cell.functions[pin]
            if pin in test_cell["signal_types"]:
                entry["signal_type"] = test_cell["signal_types"][pin]
            pins.append(entry)
        result["test_cell"] = dict(state=test_state, pins=pins)
    return result


def clock_gate_roles(cell):
    """clock_gate_*_pin of each pin of an integrated clock gate."""
    if cell.state is None or cell.state["kind"] != "clock_gate":
        return {}
    enable = [pin for pin in cell.inputs if pin != cell.clock]
    return {cell.clock: "clock", **{pin: "enable" for pin in enable}, **{pin: "out" for pin in cell.outputs}}


def cell_data(cell, corner, tables_dir, withheld=()):
    """The writer's input for one cell: every delay arc, constraint group (but the withheld ones), input
    and state."""
    delay = load_group(tables_dir, "delay")
    check_delay_group(cell, delay)
    leakage = load_group(tables_dir, "leakage")
    states = leakage["states"]
    leakage_w = statistics.mean(state["power_w"] for state in states)
    power = internal_power(cell, delay, leakage_w)
    charges = capacitance(cell, delay)
    roles = clock_gate_roles(cell)

    def input_pin(name):
        rise, fall = charges[name]
        pin = dict(name=name, direction="input", clock=name == cell.clock, capacitance_pf=(rise + fall) / 2,
                   rise_capacitance_pf=rise, fall_capacitance_pf=fall, max_transition_ns=max(delay["index_1"]),
                   internal_power=[power["inputs"][name]] if name in power["inputs"] else [], timing=[])
        if name in roles:
            pin["clock_gate_pin"] = roles[name]
        return pin

    order = ([cell.clock] if cell.clock else []) + [pin for pin in cell.inputs if pin != cell.clock]
    input_pins = {name: input_pin(name) for name in order}
    for arc in cell.constraint_arcs:
        if arc.group not in withheld:
            input_pins[arc.pin]["timing"].append(constraint_timing(arc, load_group(tables_dir, arc.group)))

    outputs = []
    for pin in cell.outputs:
        timings, transitions = [], []
        for number, arc in enumerate(cell.delay_arcs):
            if arc.pin != pin:
                continue
            tables = delay["arcs"][number]["tables"]
            timing = dict(related_pin=arc.related_pin, timing_type=arc.timing_type, timing_sense=arc.timing_sense,
                          index_1=delay["index_1"], index_2=delay["index_2"])
            for edge in arc.edges:
                for table in (f"cell_{edge}", f"{edge}_transition"):
                    timing[table] = tables[table]
                transitions += [value for row in tables[f"{edge}_transition"] for value in row]
            if arc.when:
                timing["when"] = arc.when
            timings.append(timing)
        entry = dict(name=pin, direction="output", max_capacitance_pf=max(delay["index_2"]),
                     max_transition_ns=max(transitions), internal_power=power["outputs"][pin], timing=timings)
        function_key = "state_function" if pin in roles else "function"
        entry[function_key] = cell.functions[pin]
        if pin in roles:
            entry["clock_gate_pin"] = roles[pin]
        outputs.append(entry)

    internal = []
    if cell.state is not None and cell.state["kind"] == "clock_gate":
        internal.append(dict(name=cell.state["internal"], direction="internal", internal_node=cell.state["internal"]))

    return dict(
        name=cell.full_name,
        area=cell_area(cell.full_name),
        pg_pins={"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
        leakage=[dict(when=state["when"], value_nw=state["power_w"] * NW) for state in states],
        cell_leakage_nw=leakage_w * NW,
        pins=list(input_pins.values()) + outputs + internal,
        **state_groups(cell),
    )


def write(cell_name, corner, build="build", withheld=()):
    cell = cells.cell(cell_name)
    tables_dir = Path(build) / "tables" / corner / cell.full_name
    header = read_header(kit.tt_liberty())
    path = Path(build) / "lib" / corner / f"{cell.full_name}.lib"
    return write_cell_library(cell_data(cell, corner, tables_dir, withheld), corner, header, path)
