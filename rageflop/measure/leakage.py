"""Leakage bench: supply power of every input and stored state."""
import itertools

from .. import cells
from ..ageing import corners
from ..spice import decks, netlist, ngspice, switch
from .bench import CharacterizationError, deck_context, load_netlists


def flop_state_steps(cell, state):
    """Input steps that load Q and then set the inputs of a leakage state."""
    clock = cell.clock
    steps = [{clock: 0, "D": state["Q"]}, {clock: 1, "D": state["Q"]}, {clock: 0, "D": state["Q"]}]
    if state[clock]:
        steps.append({clock: 1, "D": state["Q"]})
    steps.append({clock: state[clock], "D": state["D"]})
    return steps


def when_string(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_group(job, thresholds):
    """Supply power of every input and stored state, from one operating point of a cell copy per state.

    Internal nodes between two off devices float, and a transient settles them only over milliseconds,
    so each copy is seeded with .nodeset from the switch-level state instead."""
    subcircuit, shifts = load_netlists(job)
    vdd = corners.VDD
    model = switch.SwitchLevel(subcircuit)
    outputs = [pin.lower() for pin in job.cell.outputs]
    pins = [job.cell.clock, "D", "Q"]
    states = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    op_points = []
    for index, state in enumerate(states):
        name = f"p{index}"
        when = when_string(state)
        levels = model.sequence(flop_state_steps(job.cell, state), label=when)
        if levels.get("Q") != state["Q"]:
            raise CharacterizationError(f"{job.cell.full_name}: the switch-level model does not reach {when}")
        inputs = [(pin.lower(), f"{state[pin] * vdd:g}") for pin in job.cell.inputs]
        nodeset = []
        for device in subcircuit.pmos:
            if levels.get(device.gate) is not None:
                nodeset.append((f"x{name}.{netlist.gate_net(device.instance)}", levels[device.gate] * vdd))
        for net, level in sorted(levels.items(), key=lambda item: item[0]):
            if level is None or net in subcircuit.ports and net not in job.cell.outputs:
                continue
            node = f"{name}_{net.lower()}" if net in subcircuit.ports else f"x{name}.{net}"
            nodeset.append((node, level * vdd))
        op_points.append(dict(
            name=name, when=when,
            nodes=" ".join(f"{name}_{port.lower()}" for port in subcircuit.ports),
            inputs=inputs, nodeset=[(node, f"{volts:g}") for node, volts in nodeset],
            sources=[("vpwr", f"{vdd:g}"), ("vpb", f"{vdd:g}")] + inputs,
            outputs=outputs,
        ))
    context = deck_context(job, "leakage", subcircuit, shifts, op_points)
    context["alters"] = [line for entry in op_points
                         for line in netlist.alter_lines(subcircuit, shifts, instance=f"x{entry['name']}")]
    deck = decks.render("leakage.sp.j2", **context)
    expect = [f"power_{entry['name']}" for entry in op_points]
    values = ngspice.run(deck, "leakage", job.run_dir("leakage"), job.cache, expect)

    entries = []
    for entry, state in zip(op_points, states):
        level = values[f"level_{entry['name']}_{outputs[0]}"]
        if abs(level - state["Q"] * vdd) > cells.SETTLED_SHARE * vdd:
            raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: leakage state {entry['when']} "
                                        f"settled with Q at {level:.3f} V")
        power = values[f"power_{entry['name']}"]
        if power <= 0:
            raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: leakage of {entry['when']} "
                                        f"is {power:.3e} W, not positive")
        entries.append(dict(when=entry["when"], power_w=power))
    return dict(cell=job.cell.full_name, corner=job.corner, group="leakage", states=entries)
