"""Leakage bench: supply power of every input and stored state."""
import itertools

from .. import cells
from ..ageing import corners
from ..spice import decks, netlist, ngspice, switch
from .bench import CharacterizationError, deck_context, load_netlists


def storage_pin(cell):
    """The input that opens the cell's storage, and the level at which it passes data."""
    kind = cell.state["kind"]
    if kind == "ff":
        return cell.state["clocked_on"], 1
    if kind == "latch":
        enable = cell.state["enable"]
        return enable.lstrip("!"), 0 if enable.startswith("!") else 1
    if kind == "clock_gate":
        # latch_posedge: the enable latch is transparent while the clock is low
        return cell.clock, 0
    raise CharacterizationError(f"{cell.full_name}: no leakage states for state kind {kind!r}")


def load_steps(cell, data):
    """Input steps that open and close the storage with the data levels held."""
    pin, open_level = storage_pin(cell)
    closed = 1 - open_level
    return [{**data, pin: closed}, {**data, pin: open_level}, {**data, pin: closed}]


def state_steps(model, cell, stored, inputs):
    """Steps that store a value and then set the inputs of a state. The data levels are the first, in
    input order, with which the closing storage pin leaves every output at the stored value. The
    storage pin moves to the state's level before any data input changes."""
    pin, open_level = storage_pin(cell)
    others = [name for name in cell.inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        steps = load_steps(cell, dict(zip(others, levels)))
        try:
            values = model.sequence(steps, label=f"loading {stored}")
        except switch.SwitchError:
            continue
        if all(values.get(output) == stored for output in cell.outputs):
            if inputs[pin] == open_level:
                steps.append({**steps[-1], pin: open_level})
            return steps + [dict(inputs)]
    raise CharacterizationError(f"{cell.full_name}: no data levels store {stored} in the switch-level model")


def when_string(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_states(cell, model):
    """Every input vector with every stored value, as the switch-level model settles them. States that
    settle alike (a stored value that the inputs overwrite) are kept once. Each is (when, node values);
    the when names the inputs, and for a sequential cell the outputs too."""
    states = []
    seen = set()
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, bits))
        for stored in ((0, 1) if cell.state else (None,)):
            steps = [inputs] if stored is None else state_steps(model, cell, stored, inputs)
            label = when_string(inputs) + ("" if stored is None else f", {stored} stored")
            values = model.sequence(steps, label=label)
            outputs = {pin: values.get(pin) for pin in cell.outputs}
            if None in outputs.values():
                raise CharacterizationError(f"{cell.full_name}: the switch-level model leaves an output unknown "
                                            f"with {label}")
            key = (tuple(inputs.values()), tuple(outputs.values()))
            if key in seen:
                continue
            seen.add(key)
            named = dict(inputs, **outputs) if cell.state else inputs
            states.append((when_string(named), outputs, values))
    return states


def leakage_group(job, thresholds):
    """Supply power of every input and stored state, from one operating point of a cell copy per state.

    Internal nodes between two off devices float, and a transient settles them only over milliseconds,
    so each copy is seeded with .nodeset from the switch-level state instead."""
    subcircuit, shifts = load_netlists(job)
    vdd = corners.VDD
    model = switch.SwitchLevel(subcircuit)
    outputs = [pin.lower() for pin in job.cell.outputs]
    states = leakage_states(job.cell, model)

    op_points = []
    for index, (when, _, levels) in enumerate(states):
        name = f"p{index}"
        inputs = [(pin.lower(), f"{levels[pin] * vdd:g}") for pin in job.cell.inputs]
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
    for entry, (when, levels, _) in zip(op_points, states):
        for pin in job.cell.outputs:
            key = f"level_{entry['name']}_{pin.lower()}"
            if key not in values:
                raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: the leakage deck printed no "
                                            f"{key} for state {when}")
            level = values[key]
            if abs(level - levels[pin] * vdd) > cells.SETTLED_SHARE * vdd:
                raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: leakage state {when} "
                                            f"settled with {pin} at {level:.3f} V")
        power = values[f"power_{entry['name']}"]
        if power <= 0:
            raise CharacterizationError(f"{job.cell.full_name} at {job.corner}: leakage of {when} "
                                        f"is {power:.3e} W, not positive")
        entries.append(dict(when=when, power_w=power))
    return dict(cell=job.cell.full_name, corner=job.corner, group="leakage", states=entries)
