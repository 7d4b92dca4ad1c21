"""The SDC commands that the path bench repeats, read from a design's constraints."""
import re
from dataclasses import dataclass
from pathlib import Path

from .design import PathError

ALL_OUTPUTS = "all_outputs"
TARGET = re.compile(r"\[\s*(get_ports|get_clocks|all_outputs)\s*\{?\s*([^\s\]\}]*)\s*\}?\s*\]")
KINDS = {"get_ports": "port", "get_clocks": "clock", "all_outputs": "outputs"}


@dataclass
class Constraints:
    clock: str
    clock_port: str
    period_ns: float
    clock_slew_ns: float
    loads_pf: list
    propagated: bool

    def load_pf(self, port):
        """Load on an output port: the last set_load that names it or all outputs, else none."""
        value = 0.0
        for target, load in self.loads_pf:
            if target in (port, ALL_OUTPUTS):
                value = load
        return value


def _number(word, line_number, path):
    try:
        return float(word)
    except ValueError:
        raise PathError(f"{path} line {line_number}: '{word}' is not a number") from None


def _command(line, line_number, path):
    """Words of one SDC command without its object, and the object as (kind, name)."""
    targets = TARGET.findall(line)
    if len(targets) != 1 or line.count("[") != 1:
        raise PathError(f"{path} line {line_number}: the path bench cannot repeat '{line}'")
    kind, name = targets[0]
    if (kind == "all_outputs") != (name == ""):
        raise PathError(f"{path} line {line_number}: the path bench cannot repeat '{line}'")
    return TARGET.sub(" ", line).split(), (KINDS[kind], name or ALL_OUTPUTS)


def read_sdc(path):
    """The few SDC commands the bench repeats (units ns and pF, as path.tcl sets them)."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"constraints {path} are missing")
    clock = clock_port = period = None
    slews, clock_slews, loads = {}, {}, []
    propagated = set()
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words, (kind, name) = _command(line, line_number, path)
        command = (words[0], kind, len(words))
        if command == ("create_clock", "port", 5) and words[1] == "-name" and words[3] == "-period":
            if clock is not None:
                raise PathError(f"{path} line {line_number}: a second create_clock")
            clock, clock_port = words[2], name
            period = _number(words[4], line_number, path)
        elif command == ("set_input_transition", "port", 2):
            slews[name] = _number(words[1], line_number, path)
        elif command == ("set_clock_transition", "clock", 2):
            clock_slews[name] = _number(words[1], line_number, path)
        elif command[0] == "set_load" and kind in ("port", "outputs") and len(words) == 2:
            loads.append((name, _number(words[1], line_number, path)))
        elif command == ("set_propagated_clock", "clock", 1):
            propagated.add(name)
        else:
            raise PathError(f"{path} line {line_number}: the path bench cannot repeat '{line}'")
    if clock is None:
        raise PathError(f"{path}: no create_clock")
    if clock_port not in slews:
        raise PathError(f"{path}: no set_input_transition on clock port {clock_port}")
    if clock not in clock_slews:
        raise PathError(f"{path}: no set_clock_transition on clock {clock}")
    # OpenSTA times a propagated clock from the port's input transition and an ideal one from the
    # clock transition, so both must be the bench's ramp.
    if clock_slews[clock] != slews[clock_port]:
        raise PathError(f"{path}: set_clock_transition {clock_slews[clock]} differs from the input transition "
                        f"{slews[clock_port]} of clock port {clock_port}")
    if period <= 0 or slews[clock_port] <= 0:
        raise PathError(f"{path}: clock period and transition must be positive")
    if any(load < 0 for _, load in loads):
        raise PathError(f"{path}: a set_load is negative")
    return Constraints(clock, clock_port, period, slews[clock_port], loads, clock in propagated)
