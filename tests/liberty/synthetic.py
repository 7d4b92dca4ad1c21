"""Made-up table groups of a catalogue cell, laid out by the real benches on the fixture netlists."""
import itertools
import json
from pathlib import Path

from rageflop import cells
from rageflop.measure import delay_layout, leakage
from rageflop.measure.stimulus import Thresholds
from rageflop.spice.netlist import read_subcircuit
from rageflop.spice.switch import SwitchLevel

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.0005, 0.03]
WIDTH_SLEWS = [0.01, 0.5, 1.5]


def model(cell):
    subcircuit = read_subcircuit(FIXTURES / f"{cell.full_name}.spice", cell.full_name)
    return SwitchLevel(subcircuit)


def numbers(start):
    """Distinct positive values, so that a swapped table or pin shows."""
    return (start * (1 + 0.013 * index) for index in itertools.count())


def delay_group(cell, switch_model=None):
    switch_model = switch_model or model(cell)
    plans = delay_layout.plan_benches(cell, switch_model)
    benches = []
    for plan in plans:
        layout = delay_layout.lay_out(cell, plan, SLEWS[0], LOADS[0], Thresholds(), extras=True)
        benches.append(dict(name=plan.name, arc=plan.arc, kind=plan.kind,
                            events=[dict(label=event.label, pin=event.pin, edge=event.edge, output=event.output)
                                    for event in layout.events]))
    values = numbers(1e-14)
    points = []
    for slew, load in itertools.product(SLEWS, LOADS):
        point = {}
        for bench in benches:
            for event in bench["events"]:
                for key in ("energy", "charge", "window"):
                    point[f"{bench['name']}.{key}_{event['label']}"] = next(values)
        points.append(dict(index_1=slew, index_2=load, values=point))
    delays = numbers(0.1)
    arcs = []
    for arc in cell.delay_arcs:
        tables = {f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}":
                  [[next(delays) for _ in LOADS] for _ in SLEWS]
                  for edge in arc.edges for kind in ("cell", "transition")}
        arcs.append(dict(pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
                         timing_sense=arc.timing_sense, when=arc.when, edges=list(arc.edges), tables=tables))
    return dict(cell=cell.full_name, group="delay", index_1=SLEWS, index_2=LOADS, residual=[], arcs=arcs,
                benches=benches, points=points)


def leakage_group(cell, switch_model=None):
    states = leakage.leakage_states(cell, switch_model or model(cell))
    powers = numbers(1e-11)
    return dict(cell=cell.full_name, group="leakage",
                states=[dict(when=when, power_w=next(powers)) for when, _, _ in states])


def constraint_group(arc, start):
    values = numbers(start)
    if arc.timing_type == "min_pulse_width":
        tables = {edge: [next(values) for _ in WIDTH_SLEWS] for edge in arc.edges}
        return dict(group=arc.group, index_1=WIDTH_SLEWS, tables=tables, residual=[])
    tables = {edge: [[next(values) for _ in SLEWS] for _ in SLEWS] for edge in arc.edges}
    return dict(group=arc.group, index_1=SLEWS, index_2=SLEWS, tables=tables, residual=[])


def write_groups(cell, folder):
    """Every table group of a cell, made up, in folder; returns the groups by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    switch_model = model(cell)
    groups = {"delay": delay_group(cell, switch_model), "leakage": leakage_group(cell, switch_model)}
    for number, arc in enumerate(cell.constraint_arcs):
        groups.setdefault(arc.group, constraint_group(arc, 0.05 + 0.01 * number))
    for name, data in groups.items():
        (folder / f"{name}.json").write_text(json.dumps(data))
    return groups


def catalogue_cells():
    return [cells.cell(name) for name in cells.CATALOGUE]
