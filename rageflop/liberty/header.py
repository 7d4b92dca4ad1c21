"""Library header of a Liberty file: units, thresholds, nominal and operating conditions."""
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .. import kit
from ..measure.stimulus import Thresholds

CELL_LINE = re.compile(r"^\s*cell\s*\(", re.MULTILINE)
CELL_NAME = re.compile(r"^\s*cell\s*\(\s*\"?([^\")\s]+)", re.MULTILINE)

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


def parse_header(path):
    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: library header does not parse, it may be truncated: {error}") from None
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: the file does not start with a library group")
    return library


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _single(group, name, path, where="library"):
    values = group.get_attributes(name)
    if not values:
        raise LibertyError(f"{path}: {where} attribute {name} is missing")
    if len(values) > 1:
        raise LibertyError(f"{path}: {where} attribute {name} is given {len(values)} times")
    return values[0]


def _number(group, name, path, where="library"):
    value = plain(_single(group, name, path, where))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{path}: {where} attribute {name} is not a number: {value}")
    return float(value)


def _operating_conditions(library, path):
    groups = library.get_groups("operating_conditions")
    if not groups:
        raise LibertyError(f"{path}: library group operating_conditions is missing")
    if len(groups) > 1:
        default = plain(_single(library, "default_operating_conditions", path))
        groups = [group for group in groups if group.args and plain(group.args[0]) == default]
        if len(groups) != 1:
            raise LibertyError(f"{path}: default_operating_conditions {default} names no single operating_conditions group")
    group = groups[0]
    name = plain(group.args[0]) if group.args else ""
    where = f"operating_conditions {name}"
    conditions = {"name": name}
    for attribute in ("process", "temperature", "voltage"):
        conditions[attribute] = _number(group, attribute, path, where)
    tree_type = group.get_attributes("tree_type")
    conditions["tree_type"] = plain(tree_type[0]) if tree_type else None
    return conditions


def header_from_library(library, path):
    units = {}
    for name in UNIT_NAMES:
        text = str(plain(_single(library, name, path)))
        try:
            _unit_scale(text, UNIT_BASES[name])
        except ValueError as error:
            raise LibertyError(f"{path}: library attribute {name}: {error}") from None
        units[name] = text

    load = _single(library, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2 or not isinstance(plain(load[0]), (int, float)):
        raise LibertyError(f"{path}: library attribute capacitive_load_unit is not (number, unit): {load}")
    load_unit = (float(plain(load[0])), str(plain(load[1])))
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
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(plain(entry[1]), (int, float)):
            raise LibertyError(f"{path}: library attribute voltage_map is not (name, voltage): {entry}")
        voltage_map.append((str(plain(entry[0])), float(plain(entry[1]))))
    if not voltage_map:
        raise LibertyError(f"{path}: library attribute voltage_map is missing")

    return Header(library=str(plain(library.args[0])), units=units, capacitive_load_unit=load_unit,
                  thresholds=thresholds, voltage_map=tuple(voltage_map),
                  operating_conditions=_operating_conditions(library, path), **nominals)


def read_header(path):
    """Library attributes before the first cell; the cells are never parsed."""
    return header_from_library(parse_header(path), path)


def library_thresholds(path):
    return Thresholds.from_header(read_header(path))


def kit_thresholds():
    return library_thresholds(kit.tt_liberty())
