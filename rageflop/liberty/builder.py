"""Cell data checked and scaled for the Liberty templates."""
import math
from dataclasses import dataclass

from ..measure.tables import TableError, check_table
from .header import LibertyError

# cell_data keys, required and optional

CELL_KEYS = ({"name", "area", "pg_pins", "leakage", "cell_leakage_nw", "pins"},
             {"state", "clock_gating_integrated_cell", "statetable", "test_cell"})
STATE_KEYS = {
    "ff": ({"kind", "names", "clocked_on", "next_state"},
           {"clear", "preset", "clear_preset_var1", "clear_preset_var2"}),
    "latch": ({"kind", "names", "enable", "data_in"},
              {"clear", "preset", "clear_preset_var1", "clear_preset_var2"}),
}
LEAKAGE_KEYS = ({"value_nw"}, {"when"})
PIN_KEYS = {
    "input": ({"name", "direction", "capacitance_pf"},
              {"clock", "rise_capacitance_pf", "fall_capacitance_pf", "max_transition_ns", "internal_power", "timing",
               "clock_gate_pin"}),
    "output": ({"name", "direction"},
               {"function", "state_function", "max_capacitance_pf", "max_transition_ns", "internal_power", "timing",
                "clock_gate_pin"}),
    "internal": ({"name", "direction", "internal_node"}, set()),
}
CLOCK_GATE_PINS = {"input": {"clock", "enable"}, "output": {"out"}}
STATETABLE_KEYS = ({"inputs", "internal", "table"}, set())
TEST_CELL_KEYS = ({"state", "pins"}, set())
TEST_PIN_KEYS = ({"name", "direction"}, {"function", "signal_type"})
SIGNAL_TYPES = {"test_scan_in", "test_scan_in_inverted", "test_scan_out", "test_scan_out_inverted",
                "test_scan_enable", "test_scan_enable_inverted", "test_scan_clock", "test_clock"}
POWER_KEYS = {
    "input": ({"index_1"}, {"related_pin", "when", "rise_power", "fall_power"}),
    "output": ({"related_pin", "index_1", "index_2"}, {"when", "rise_power", "fall_power"}),
}
TIMING_KEYS = ({"related_pin", "timing_type", "index_1"}, {"index_2", "timing_sense", "when", "related_output_pin"})
PG_TYPES = {"primary_power", "primary_ground", "nwell", "pwell"}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
    "preset", "clear", "three_state_enable", "three_state_disable",
}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "min_pulse_width", "minimum_period", "skew_rising", "skew_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
}


# table kinds, data in ns, pF and pJ

@dataclass(frozen=True)
class TableKind:
    template_group: str
    variables: tuple
    index_units: tuple
    value_unit: str
    dimensions: tuple


TABLE_KINDS = {
    "delay": TableKind("lu_table_template", ("input_net_transition", "total_output_net_capacitance"),
                       ("time", "cap"), "time", (2,)),
    "constraint": TableKind("lu_table_template", ("related_pin_transition", "constrained_pin_transition"),
                            ("time", "time"), "time", (1, 2)),
    "power_input": TableKind("power_lut_template", ("input_transition_time",), ("time",), "energy", (1,)),
    "power_output": TableKind("power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
                              ("time", "cap"), "energy", (2,)),
}


# number and text checks

def number_text(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{value} cannot be written to Liberty")
    return format(value, ".10g")


def _keys(data, keys, where):
    required, optional = keys
    if not isinstance(data, dict):
        raise LibertyError(f"{where}: expected a mapping, got {type(data).__name__}")
    missing = sorted(required - data.keys())
    if missing:
        raise LibertyError(f"{where}: required key {', '.join(missing)} is missing")
    unknown = sorted(data.keys() - required - optional)
    if unknown:
        raise LibertyError(f"{where}: unknown key {', '.join(unknown)}")


def _value(data, key, where, positive=False):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {key} is not a finite number: {value}")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {key} must be above zero, got {value}")
    return float(value)


def _text(value, where, key):
    if not isinstance(value, str) or not value.strip() or any(mark in value for mark in '"\\\n'):
        raise LibertyError(f"{where}: {key} is not a plain non-empty string: {value!r}")
    return value


def _optional_text(data, key, where):
    value = data.get(key)
    return None if value is None else _text(value, where, key)


# cell context

@dataclass
class _Scales:
    time: float
    cap: float
    energy: float
    leakage: float

    @classmethod
    def for_header(cls, header):
        return cls(time=1e-9 / header.time_scale_s(), cap=1e-12 / header.cap_scale_f(),
                   energy=1e-12 / header.energy_scale_j(), leakage=1e-9 / header.leakage_scale_w())


class CellBuilder:
    def __init__(self, cell_data, header):
        self.scales = _Scales.for_header(header)
        self.templates = {}
        self.voltage_names = {name for name, _ in header.voltage_map}
        name = cell_data.get("name") if isinstance(cell_data, dict) else None
        self.cell = _text(name, "cell data", "name") if name is not None else "cell data"
        self.data = cell_data

    def table(self, kind_name, group, index_1, index_2, values, where):
        kind = TABLE_KINDS[kind_name]
        label = f"{where}, table {group}"
        dimensions = 1 if index_2 is None else 2
        if dimensions not in kind.dimensions:
            need = "no index_2" if dimensions == 2 else "index_2"
            raise LibertyError(f"{label}: a {kind_name} table needs {need}")
        try:
            axis_1, axis_2, table = check_table(index_1, index_2, values)
        except TableError as error:
            raise LibertyError(f"{label}: {error}") from None

        axes = [axis_1] if axis_2 is None else [axis_1, axis_2]
        sizes = [axis.size for axis in axes]
        template = f"{kind_name}_{'x'.join(str(size) for size in sizes)}"
        self.templates[template] = {
            "group": kind.template_group, "name": template,
            "variables": list(kind.variables[:dimensions]), "sizes": sizes,
        }
        index_scales = [getattr(self.scales, unit) for unit in kind.index_units[:dimensions]]
        value_scale = getattr(self.scales, kind.value_unit)
        rows = table.reshape(-1, table.shape[-1]) * value_scale
        return {
            "group": group, "template": template,
            "indexes": [", ".join(number_text(value * scale) for value in axis)
                        for axis, scale in zip(axes, index_scales)],
            "rows": [", ".join(number_text(value) for value in row) for row in rows],
        }

    def state(self, state=None, where=None):
        where = where or f"{self.cell}, state"
        state = self.data.get("state") if state is None else state
        if state is None:
            return None
        kind = state.get("kind") if isinstance(state, dict) else None
        if kind not in STATE_KEYS:
            raise LibertyError(f"{where}: kind {kind!r} is not one of {', '.join(sorted(STATE_KEYS))}")
        _keys(state, STATE_KEYS[kind], where)
        names = state["names"]
        if not isinstance(names, list) or len(names) != 2:
            raise LibertyError(f"{where}: names must hold two state variables, got {names!r}")
        required, optional = STATE_KEYS[kind]
        attributes = [(key, _text(state[key], where, key)) for key in sorted(required - {"kind", "names"})]
        attributes += [(key, _optional_text(state, key, where)) for key in sorted(optional) if state.get(key) is not None]
        return {"kind": kind, "names": [_text(name, where, "names") for name in names], "attributes": attributes}

    def statetable(self, pin_names, internal_names):
        where = f"{self.cell}, statetable"
        table = self.data.get("statetable")
        if table is None:
            return None
        _keys(table, STATETABLE_KEYS, where)
        inputs = _text(table["inputs"], where, "inputs")
        internal = _text(table["internal"], where, "internal")
        unknown = [name for name in inputs.split() if name not in pin_names]
        if unknown:
            raise LibertyError(f"{where}: input {unknown[0]} is not a pin of the cell")
        if internal not in internal_names:
            raise LibertyError(f"{where}: {internal} is not an internal pin of the cell")
        return {"inputs": inputs, "internal": internal, "table": _text(table["table"], where, "table")}

    def test_cell(self, pins):
        where = f"{self.cell}, test_cell"
        test_cell = self.data.get("test_cell")
        if test_cell is None:
            return None
        _keys(test_cell, TEST_CELL_KEYS, where)
        state = self.state(test_cell["state"], f"{where}, state")
        if state is None or state["kind"] != "ff":
            raise LibertyError(f"{where}: the test cell needs an ff group")
        entries = test_cell["pins"]
        if not isinstance(entries, list) or not entries:
            raise LibertyError(f"{where}: pins must be a non-empty list")
        directions = {pin["name"]: pin["direction"] for pin in pins}
        result = []
        for entry in entries:
            _keys(entry, TEST_PIN_KEYS, where)
            name = _text(entry["name"], where, "name")
            label = f"{where}, pin {name}"
            if directions.get(name) != entry["direction"]:
                raise LibertyError(f"{label}: not an {entry['direction']} pin of the cell")
            attributes = []
            if entry.get("function") is not None:
                attributes.append(("function", f'"{_text(entry["function"], label, "function")}"'))
            signal_type = entry.get("signal_type")
            if signal_type is not None:
                if signal_type not in SIGNAL_TYPES:
                    raise LibertyError(f"{label}: signal_type {signal_type!r} is not one of "
                                       f"{', '.join(sorted(SIGNAL_TYPES))}")
                attributes.append(("signal_type", f'"{signal_type}"'))
            result.append({"name": name, "direction": entry["direction"], "attributes": attributes})
        return {"state": state, "pins": result}

    def pg_pins(self):
        where = f"{self.cell}, pg_pins"
        pg_pins = self.data["pg_pins"]
        if not isinstance(pg_pins, dict) or not pg_pins:
            raise LibertyError(f"{where}: expected a mapping of pin name to pg_type")
        for name, pg_type in pg_pins.items():
            if pg_type not in PG_TYPES:
                raise LibertyError(f"{where}, pin {name}: pg_type {pg_type!r} is not one of {', '.join(sorted(PG_TYPES))}")
            if name not in self.voltage_names:
                raise LibertyError(f"{where}, pin {name}: no voltage_map entry in the library header")
        for name, pg_type in (("VPWR", "primary_power"), ("VGND", "primary_ground")):
            if pg_pins.get(name) != pg_type:
                raise LibertyError(f"{where}: pin {name} must be {pg_type}, every signal pin relates to it")

        wells = {pg_type: [name for name, kind in pg_pins.items() if kind == pg_type] for pg_type in ("nwell", "pwell")}
        bias = {"primary_power": wells["nwell"], "primary_ground": wells["pwell"]}
        result = []
        for name in sorted(pg_pins):
            pg_type = pg_pins[name]
            entry = {"name": name, "pg_type": pg_type, "related_bias_pin": None, "physical_connection": None}
            if pg_type in bias and len(bias[pg_type]) == 1:
                entry["related_bias_pin"] = bias[pg_type][0]
            if pg_type in wells:
                entry["physical_connection"] = "device_layer"
            result.append(entry)
        return result

    def leakage(self):
        where = f"{self.cell}, leakage"
        entries = self.data["leakage"]
        if not isinstance(entries, list):
            raise LibertyError(f"{where}: expected a list")
        result = []
        for number, entry in enumerate(entries):
            label = f"{where} {number}"
            _keys(entry, LEAKAGE_KEYS, label)
            result.append({"value": number_text(_value(entry, "value_nw", label) * self.scales.leakage),
                           "when": _optional_text(entry, "when", label)})
        total = _value(self.data, "cell_leakage_nw", self.cell) * self.scales.leakage
        return result, number_text(total)

    def power(self, entry, direction, pin_names, where):
        _keys(entry, POWER_KEYS[direction], where)
        related = _optional_text(entry, "related_pin", where)
        if related is not None and related not in pin_names:
            raise LibertyError(f"{where}: related_pin {related} is not a pin of the cell")
        kind = "power_input" if direction == "input" else "power_output"
        tables = [self.table(kind, group, entry["index_1"], entry.get("index_2"), entry[group], where)
                  for group in ("rise_power", "fall_power") if entry.get(group) is not None]
        if not tables:
            raise LibertyError(f"{where}: neither rise_power nor fall_power is given")
        return {"related_pin": related, "when": _optional_text(entry, "when", where), "tables": tables}

    def timing(self, entry, pin_names, where):
        _keys(entry, (TIMING_KEYS[0], TIMING_KEYS[1] | set(DELAY_TABLES) | set(CONSTRAINT_TABLES)), where)
        related = _text(entry["related_pin"], where, "related_pin")
        timing_type = entry["timing_type"]
        where = f"{where} ({related} {timing_type})"
        if related not in pin_names:
            raise LibertyError(f"{where}: related_pin {related} is not a pin of the cell")
        if timing_type in DELAY_TYPES:
            kind, allowed, other = "delay", DELAY_TABLES, CONSTRAINT_TABLES
        elif timing_type in CONSTRAINT_TYPES:
            kind, allowed, other = "constraint", CONSTRAINT_TABLES, DELAY_TABLES
        else:
            raise LibertyError(f"{where}: unknown timing_type {timing_type!r}")
        misplaced = [group for group in other if entry.get(group) is not None]
        if misplaced:
            raise LibertyError(f"{where}: table {', '.join(misplaced)} does not belong to a {timing_type} arc")
        sense = entry.get("timing_sense")
        if sense is not None and sense not in TIMING_SENSES:
            raise LibertyError(f"{where}: unknown timing_sense {sense!r}")
        related_output = _optional_text(entry, "related_output_pin", where)
        if related_output is not None and related_output not in pin_names:
            raise LibertyError(f"{where}: related_output_pin {related_output} is not a pin of the cell")

        tables = [self.table(kind, group, entry["index_1"], entry.get("index_2"), entry[group], where)
                  for group in allowed if entry.get(group) is not None]
        if not tables:
            raise LibertyError(f"{where}: no table is given")
        return {"related_pin": related, "timing_type": timing_type, "timing_sense": sense,
                "when": _optional_text(entry, "when", where), "related_output_pin": related_output,
                "tables": tables}

    def pin(self, pin, pin_names):
        name = pin.get("name") if isinstance(pin, dict) else None
        where = f"{self.cell}, pin {name}"
        direction = pin.get("direction") if isinstance(pin, dict) else None
        if direction not in PIN_KEYS:
            raise LibertyError(f"{where}: direction {direction!r} is not one of {', '.join(sorted(PIN_KEYS))}")
        _keys(pin, PIN_KEYS[direction], where)
        _text(name, where, "name")

        attributes = []
        if direction == "internal":
            attributes.append(("internal_node", f'"{_text(pin["internal_node"], where, "internal_node")}"'))
            return {"name": name, "direction": direction, "attributes": attributes, "internal_power": [],
                    "timing": []}
        role = pin.get("clock_gate_pin")
        if role is not None:
            if role not in CLOCK_GATE_PINS[direction]:
                raise LibertyError(f"{where}: clock_gate_pin {role!r} does not suit an {direction} pin")
            attributes.append((f"clock_gate_{role}_pin", '"true"'))
        if direction == "input":
            for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
                if pin.get(key) is not None:
                    attributes.append((key[:-3], number_text(_value(pin, key, where, positive=True) * self.scales.cap)))
            if pin.get("clock") is not None:
                if not isinstance(pin["clock"], bool):
                    raise LibertyError(f"{where}: clock must be true or false, got {pin['clock']!r}")
                attributes.append(("clock", '"true"' if pin["clock"] else '"false"'))
        else:
            functions = [key for key in ("function", "state_function") if pin.get(key) is not None]
            if len(functions) != 1:
                raise LibertyError(f"{where}: an output needs a function or a state_function, and not both")
            attributes.append((functions[0], f'"{_text(pin[functions[0]], where, functions[0])}"'))
            if pin.get("max_capacitance_pf") is not None:
                value = _value(pin, "max_capacitance_pf", where, positive=True) * self.scales.cap
                attributes.append(("max_capacitance", number_text(value)))
        if pin.get("max_transition_ns") is not None:
            value = _value(pin, "max_transition_ns", where, positive=True) * self.scales.time
            attributes.append(("max_transition", number_text(value)))

        power = pin.get("internal_power") or []
        timing = pin.get("timing") or []
        for key, entries in (("internal_power", power), ("timing", timing)):
            if not isinstance(entries, list):
                raise LibertyError(f"{where}: {key} must be a list")
        return {
            "name": name, "direction": direction, "attributes": attributes,
            "internal_power": [self.power(entry, direction, pin_names, f"{where}, internal_power {number}")
                               for number, entry in enumerate(power)],
            "timing": [self.timing(entry, pin_names, f"{where}, timing {number}")
                       for number, entry in enumerate(timing)],
        }

    def context(self):
        _keys(self.data, CELL_KEYS, self.cell)
        pins = self.data["pins"]
        if not isinstance(pins, list) or not pins:
            raise LibertyError(f"{self.cell}: pins must be a non-empty list")
        pin_names = [pin.get("name") for pin in pins if isinstance(pin, dict)]
        duplicates = sorted({name for name in pin_names if pin_names.count(name) > 1})
        if duplicates:
            raise LibertyError(f"{self.cell}: pin {', '.join(map(str, duplicates))} is listed twice")
        leakage, cell_leakage = self.leakage()
        built = [self.pin(pin, set(pin_names)) for pin in pins]
        internal = {pin["name"] for pin in built if pin["direction"] == "internal"}
        gating = self.data.get("clock_gating_integrated_cell")
        return {
            "name": self.cell,
            "area": number_text(_value(self.data, "area", self.cell, positive=True)),
            "cell_leakage": cell_leakage,
            "leakage": leakage,
            "clock_gating": None if gating is None else _text(gating, self.cell, "clock_gating_integrated_cell"),
            "pg_pins": self.pg_pins(),
            "state": self.state(),
            "statetable": self.statetable(set(pin_names), internal),
            "pins": built,
            "test_cell": self.test_cell(built),
        }

