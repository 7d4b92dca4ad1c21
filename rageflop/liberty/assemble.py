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


def flop_power(delay, leakage_w):
    """Internal energy per event in pJ: supply energy less the load's CV2, the clock's own share and leakage."""
    vdd = corners.VDD
    points = _points(delay)
    slews, loads = delay["index_1"], delay["index_2"]
    smallest = loads[0]

    def event(slew, load, name):
        return points[(slew, load)][f"energy_{name}"]

    output_rise, output_fall = [], []
    for slew in slews:
        rise_row, fall_row = [], []
        for load in loads:
            clock_rise = event(slew, load, "clock_rise")
            charge = load / PF * vdd * vdd
            rise_row.append((event(slew, load, "q_rise") - clock_rise - charge) * PJ)
            fall_row.append((event(slew, load, "q_fall") - clock_rise) * PJ)
        output_rise.append(rise_row)
        output_fall.append(fall_row)

    def input_row(name, window):
        return [(event(slew, smallest, name) - leakage_w * points[(slew, smallest)][window]) * PJ for slew in slews]

    return dict(
        output=dict(index_1=slews, index_2=loads, rise_power=output_rise, fall_power=output_fall),
        clock=dict(index_1=slews, rise_power=input_row("clock_rise", "window_clock"),
                   fall_power=input_row("clock_fall", "window_clock")),
        data=dict(index_1=slews, rise_power=input_row("data_rise", "window_data_rise"),
                  fall_power=input_row("data_fall", "window_data_fall")),
    )


def flop_capacitance(delay):
    """Charge over swing at the fastest slew and smallest load, in pF."""
    vdd = corners.VDD
    values = _points(delay)[(delay["index_1"][0], delay["index_2"][0])]
    clock_rise = statistics.mean(abs(values[f"charge_{name}"]) for name in ("q_rise", "q_fall", "clock_rise")) / vdd
    clock_fall = abs(values["charge_clock_fall"]) / vdd
    data_rise = abs(values["charge_data_rise"]) / vdd
    data_fall = abs(values["charge_data_fall"]) / vdd
    return {"clock": (clock_rise * PF, clock_fall * PF), "data": (data_rise * PF, data_fall * PF)}


def cell_data(cell, corner, tables_dir):
    """The writer's input for a flop with one clock, one data pin and one output."""
    delay = load_group(tables_dir, "delay")
    leakage = load_group(tables_dir, "leakage")
    states = leakage["states"]
    leakage_w = statistics.mean(state["power_w"] for state in states)
    power = flop_power(delay, leakage_w)
    capacitance = flop_capacitance(delay)

    def input_pin(name, clock, kind):
        rise, fall = capacitance[kind]
        return dict(name=name, direction="input", clock=clock, capacitance_pf=(rise + fall) / 2,
                    rise_capacitance_pf=rise, fall_capacitance_pf=fall, max_transition_ns=max(delay["index_1"]),
                    internal_power=[power[kind]], timing=[])

    clock_pin = input_pin(cell.clock, True, "clock")
    data_pins = {pin: input_pin(pin, False, "data") for pin in cell.inputs if pin != cell.clock}
    for arc in cell.constraint_arcs:
        group = load_group(tables_dir, f"{arc.timing_type.split('_')[0]}_{arc.pin}")
        timing = dict(related_pin=arc.related_pin, timing_type=arc.timing_type,
                      index_1=group["index_1"], index_2=group["index_2"],
                      rise_constraint=group["tables"]["rise"], fall_constraint=group["tables"]["fall"])
        if arc.when:
            timing["when"] = arc.when
        data_pins[arc.pin]["timing"].append(timing)

    outputs = []
    for pin in cell.outputs:
        timings = []
        for arc in cell.delay_arcs:
            if arc.pin != pin:
                continue
            timing = dict(related_pin=arc.related_pin, timing_type=arc.timing_type, timing_sense=arc.timing_sense,
                          index_1=delay["index_1"], index_2=delay["index_2"], **delay["tables"])
            if arc.when:
                timing["when"] = arc.when
            timings.append(timing)
        transitions = [value for table in ("rise_transition", "fall_transition")
                       for row in delay["tables"][table] for value in row]
        outputs.append(dict(name=pin, direction="output", function=cell.functions[pin],
                            max_capacitance_pf=max(delay["index_2"]), max_transition_ns=max(transitions),
                            internal_power=[dict(related_pin=cell.clock, **power["output"])], timing=timings))

    return dict(
        name=cell.full_name,
        area=cell_area(cell.full_name),
        state=cell.state,
        pg_pins={"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
        leakage=[dict(when=state["when"], value_nw=state["power_w"] * NW) for state in states],
        cell_leakage_nw=leakage_w * NW,
        pins=[clock_pin] + list(data_pins.values()) + outputs,
    )


def cell_kind_supported(cell):
    if cell.state["kind"] != "ff" or len(cell.outputs) != 1:
        raise AssemblyError(f"{cell.full_name}: only flops with one output are assembled so far")
    return True


def write(cell_name, corner, build="build"):
    cell = cells.cell(cell_name)
    cell_kind_supported(cell)
    tables_dir = Path(build) / "tables" / corner / cell.full_name
    header = read_header(kit.tt_liberty())
    path = Path(build) / "lib" / corner / f"{cell.full_name}.lib"
    return write_cell_library(cell_data(cell, corner, tables_dir), corner, header, path)
