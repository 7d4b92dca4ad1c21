"""Liberty header reading, per-cell writing and merging for one corner."""
import math
import re
from dataclasses import dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty
from liberty.types import EscapedString, select_cell, select_pin, select_timing_group

from . import corners, files, kit
from .tables import TableError, check_table

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "liberty"
CELL_LINE = re.compile(r"^\s*cell\s*\(", re.MULTILINE)
CELL_NAME = re.compile(r"^\s*cell\s*\(\s*\"?([^\")\s]+)", re.MULTILINE)
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s*;")
CORNER = re.compile(r"^(?P<process>[a-z]+)_(?P<temperature>n?\d+)C_(?P<volts>\d+)v(?P<decimals>\d+)(?:_\w+)?$")

UNIT_NAMES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
UNIT_BASES = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A", "leakage_power_unit": "W",
              "pulling_resistance_unit": "ohm"}
THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NOMINAL_NAMES = ("slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibertyError(RuntimeError):
    pass


# library header

def _unit_scale(text, base):
    # Prefixes stay case-sensitive because m is milli, while pf and pF both occur.
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([kmunpf]?)(?i:" + base + r")\s*", str(text))
    if match is None:
        raise ValueError(f"'{text}' is not a unit of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


@dataclass
class Header:
    library: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    voltage_map: tuple
    operating_conditions: dict

    def time_scale_s(self):
        return _unit_scale(self.units["time_unit"], "s")

    def voltage_scale_v(self):
        return _unit_scale(self.units["voltage_unit"], "V")

    def leakage_scale_w(self):
        return _unit_scale(self.units["leakage_power_unit"], "W")

    def cap_scale_f(self):
        value, unit = self.capacitive_load_unit
        return value * _unit_scale(f"1{unit}", "f")

    def energy_scale_j(self):
        return self.cap_scale_f() * self.voltage_scale_v() ** 2

    def differences(self, other):
        return [item.name for item in fields(self) if getattr(self, item.name) != getattr(other, item.name)]


def _header_text(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file is missing")
    lines = []
    with open(path) as handle:
        for line in handle:
            if CELL_LINE.match(line):
                return "".join(lines) + "}\n"
            lines.append(line)
    raise LibertyError(f"{path}: no cell group found, the library header is truncated or the file holds no cell")


def _parse_header(path):
    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: library header does not parse, it may be truncated: {error}") from None
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: the file does not start with a library group")
    return library


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _single(group, name, path, where="library"):
    values = group.get_attributes(name)
    if not values:
        raise LibertyError(f"{path}: {where} attribute {name} is missing")
    if len(values) > 1:
        raise LibertyError(f"{path}: {where} attribute {name} is given {len(values)} times")
    return values[0]


def _number(group, name, path, where="library"):
    value = _plain(_single(group, name, path, where))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{path}: {where} attribute {name} is not a number: {value}")
    return float(value)


def _operating_conditions(library, path):
    groups = library.get_groups("operating_conditions")
    if not groups:
        raise LibertyError(f"{path}: library group operating_conditions is missing")
    if len(groups) > 1:
        default = _plain(_single(library, "default_operating_conditions", path))
        groups = [group for group in groups if group.args and _plain(group.args[0]) == default]
        if len(groups) != 1:
            raise LibertyError(f"{path}: default_operating_conditions {default} names no single operating_conditions group")
    group = groups[0]
    name = _plain(group.args[0]) if group.args else ""
    where = f"operating_conditions {name}"
    conditions = {"name": name}
    for attribute in ("process", "temperature", "voltage"):
        conditions[attribute] = _number(group, attribute, path, where)
    tree_type = group.get_attributes("tree_type")
    conditions["tree_type"] = _plain(tree_type[0]) if tree_type else None
    return conditions


def _header_from_library(library, path):
    units = {}
    for name in UNIT_NAMES:
        text = str(_plain(_single(library, name, path)))
        try:
            _unit_scale(text, UNIT_BASES[name])
        except ValueError as error:
            raise LibertyError(f"{path}: library attribute {name}: {error}") from None
        units[name] = text

    load = _single(library, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2 or not isinstance(_plain(load[0]), (int, float)):
        raise LibertyError(f"{path}: library attribute capacitive_load_unit is not (number, unit): {load}")
    load_unit = (float(_plain(load[0])), str(_plain(load[1])))
    try:
        _unit_scale(f"1{load_unit[1]}", "f")
    except ValueError as error:
        raise LibertyError(f"{path}: library attribute capacitive_load_unit: {error}") from None

    thresholds = {name: _number(library, name, path) for name in THRESHOLD_NAMES}
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise LibertyError(f"{path}: slew thresholds for {edge} are {lower}% and {upper}%, "
                               "the lower must sit below the upper within 0 to 100%")
    nominals = {name: _number(library, name, path) for name in NOMINAL_NAMES}

    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(_plain(entry[1]), (int, float)):
            raise LibertyError(f"{path}: library attribute voltage_map is not (name, voltage): {entry}")
        voltage_map.append((str(_plain(entry[0])), float(_plain(entry[1]))))
    if not voltage_map:
        raise LibertyError(f"{path}: library attribute voltage_map is missing")

    return Header(library=str(_plain(library.args[0])), units=units, capacitive_load_unit=load_unit,
                  thresholds=thresholds, voltage_map=tuple(voltage_map),
                  operating_conditions=_operating_conditions(library, path), **nominals)


def read_header(path):
    """Library attributes before the first cell; the cells are never parsed."""
    return _header_from_library(_parse_header(path), path)


# cell_data keys, required and optional

CELL_KEYS = ({"name", "area", "state", "pg_pins", "leakage", "cell_leakage_nw", "pins"}, set())
STATE_KEYS = {
    "ff": ({"kind", "names", "clocked_on", "next_state"},
           {"clear", "preset", "clear_preset_var1", "clear_preset_var2"}),
    "latch": ({"kind", "names", "enable", "data_in"},
              {"clear", "preset", "clear_preset_var1", "clear_preset_var2"}),
}
LEAKAGE_KEYS = ({"value_nw"}, {"when"})
PIN_KEYS = {
    "input": ({"name", "direction", "capacitance_pf"},
              {"clock", "rise_capacitance_pf", "fall_capacitance_pf", "max_transition_ns", "internal_power", "timing"}),
    "output": ({"name", "direction", "function"},
               {"max_capacitance_pf", "max_transition_ns", "internal_power", "timing"}),
}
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


class _CellBuilder:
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

    def state(self):
        where = f"{self.cell}, state"
        state = self.data["state"]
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
        if direction == "input":
            for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
                if pin.get(key) is not None:
                    attributes.append((key[:-3], number_text(_value(pin, key, where, positive=True) * self.scales.cap)))
            if pin.get("clock") is not None:
                if not isinstance(pin["clock"], bool):
                    raise LibertyError(f"{where}: clock must be true or false, got {pin['clock']!r}")
                attributes.append(("clock", '"true"' if pin["clock"] else '"false"'))
        else:
            attributes.append(("function", f'"{_text(pin["function"], where, "function")}"'))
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
        return {
            "name": self.cell,
            "area": number_text(_value(self.data, "area", self.cell, positive=True)),
            "cell_leakage": cell_leakage,
            "leakage": leakage,
            "pg_pins": self.pg_pins(),
            "state": self.state(),
            "pins": [self.pin(pin, set(pin_names)) for pin in pins],
        }


# rendering

@lru_cache(maxsize=1)
def _environment():
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)), undefined=jinja2.StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, autoescape=False,
    )
    environment.filters["num"] = number_text
    return environment


def _render_library(header, templates, cells):
    ordered = [templates[name] for name in sorted(templates, key=lambda name: (templates[name]["group"], name))]
    return _environment().get_template("library.lib.j2").render(
        header=header, templates=ordered, cells=[cell.rstrip("\n") for cell in cells])


def library_name(corner):
    """Library name of a written corner, which differs from the kit's own and names the method."""
    tag = corner.name if corner.name.endswith(f"_{corner.method}") else f"{corner.name}_{corner.method}"
    return f"rageflop_{kit.LIBRARY}__{tag}"


def corner_header(header, corner):
    """Header of the corner's own library; its temperature and supply must match the corner name."""
    match = CORNER.match(corner)
    if match is None:
        raise LibertyError(f"corner {corner!r} is not of the form tt_025C_1v80[_suffix]")
    temperature = float(match["temperature"].replace("n", "-"))
    voltage = float(f"{match['volts']}.{match['decimals']}")
    conditions = header.operating_conditions
    if not math.isclose(temperature, conditions["temperature"]) or not math.isclose(voltage, conditions["voltage"]):
        raise LibertyError(f"corner {corner} gives {temperature:g} C and {voltage:g} V, the header's operating "
                           f"conditions give {conditions['temperature']:g} C and {conditions['voltage']:g} V")
    try:
        library = library_name(corners.corner(corner))
    except corners.CornerError as error:
        raise LibertyError(error.args[0]) from None
    return replace(header, library=library, operating_conditions={**conditions, "name": corner})


def write_cell_library(cell_data, corner, header, path):
    header = corner_header(header, corner)
    builder = _CellBuilder(cell_data, header)
    cell = _environment().get_template("cell.lib.j2").render(cell=builder.context())
    return files.write_text(path, _render_library(header, builder.templates, [cell]))


def _templates_from_library(library, path):
    templates = {}
    for group_name in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(group_name):
            name = str(_plain(group.args[0])) if group.args else ""
            variables = [str(_plain(group.get(f"variable_{axis}"))) for axis in (1, 2) if group.get(f"variable_{axis}")]
            sizes = [len(str(_plain(group.get(f"index_{axis}")[0])).split(",")) for axis in (1, 2)
                     if group.get(f"index_{axis}")]
            if not name or len(sizes) != len(variables):
                raise LibertyError(f"{path}: {group_name} {name!r} does not give one index per variable")
            templates[name] = {"group": group_name, "name": name, "variables": variables, "sizes": sizes}
    return templates


def merge(paths, out_path):
    """One library from per-cell files of one corner."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError("no Liberty file to merge")
    first_header = None
    templates = {}
    cells = []
    owners = {}
    for path in paths:
        library = _parse_header(path)
        header = _header_from_library(library, path)
        if first_header is None:
            first_header = header
        elif header != first_header:
            raise LibertyError(f"{path}: library header differs from {paths[0]} in "
                               f"{', '.join(header.differences(first_header))}")
        for name, template in _templates_from_library(library, path).items():
            if name in templates and templates[name] != template:
                raise LibertyError(f"{path}: {template['group']} {name} differs from an earlier file")
            templates[name] = template

        text = path.read_text()
        start = CELL_LINE.search(text).start()
        end = text.rstrip().rfind("}")
        block = text[start:end].rstrip()
        for name in CELL_NAME.findall(block):
            if name in owners:
                raise LibertyError(f"{path}: cell {name} is also in {owners[name]}")
            owners[name] = path
        cells.append(block + "\n")

    return files.write_text(out_path, _render_library(first_header, templates, cells))


# cell area

def kit_lef():
    path = kit.pdk_root() / "libs.ref" / kit.LIBRARY / "lef" / f"{kit.LIBRARY}.lef"
    if not path.is_file():
        raise kit.KitError(f"kit LEF {path} is missing")
    return path


@lru_cache(maxsize=2)
def _lef_sizes(path):
    sizes = {}
    macro = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
                sizes[macro] = None
            elif macro and words[:1] == ["SIZE"] and sizes[macro] is None:
                match = SIZE_LINE.match(line)
                if match is None:
                    raise LibertyError(f"{path}: macro {macro} has a garbled SIZE line: {line.strip()}")
                sizes[macro] = (float(match.group(1)), float(match.group(2)))
            elif words == ["END", macro]:
                macro = None
    return sizes


def cell_area(cell):
    """Width times height of the cell's SIZE in the kit LEF, in um^2."""
    name = kit.full_name(cell)
    path = kit_lef()
    sizes = _lef_sizes(str(path))
    if name not in sizes:
        raise LibertyError(f"{name} is not a macro in {path}")
    if sizes[name] is None:
        raise LibertyError(f"macro {name} in {path} has no SIZE")
    width, height = sizes[name]
    # The LEF grid is 5 nm, so six decimals hold the exact product and drop float noise.
    return round(width * height, 6)


# tables of a written library, for the own checks

def read_constraint(path, cell, pin, related_pin, timing_type, when=None):
    """Rise and fall constraint tables of one arc of a written library, in ns."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file is missing")
    try:
        library = parse_liberty(path.read_text())
        header = _header_from_library(library, path)
        cell_group = select_cell(library, cell)
        pin_group = select_pin(cell_group, pin)
        timing = select_timing_group(pin_group, related_pin, when=when, timing_type=timing_type)
    except LibertyError:
        raise
    except Exception as error:
        raise LibertyError(f"{path}: no {timing_type} arc of {cell} pin {pin} against {related_pin}: {error}") from None
    if timing is None:
        raise LibertyError(f"{path}: no {timing_type} arc of {cell} pin {pin} against {related_pin}")
    scale = header.time_scale_s() / 1e-9
    result = {}
    for edge, table_name in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        groups = timing.get_groups(table_name)
        if len(groups) != 1:
            raise LibertyError(f"{path}: {cell} {pin} {timing_type} holds {len(groups)} {table_name} tables")
        table = groups[0]
        try:
            index_1 = [value * scale for value in table.get_array("index_1")[0]]
            index_2 = [value * scale for value in table.get_array("index_2")[0]]
            values = (table.get_array("values") * scale).tolist()
        except Exception as error:
            raise LibertyError(f"{path}: {cell} {pin} {timing_type} {table_name} does not read: {error}") from None
        result.setdefault("index_1", index_1)
        result.setdefault("index_2", index_2)
        if result["index_1"] != index_1 or result["index_2"] != index_2:
            raise LibertyError(f"{path}: {cell} {pin} {timing_type} rise and fall tables have different indexes")
        result.setdefault("tables", {})[edge] = values
    return result
