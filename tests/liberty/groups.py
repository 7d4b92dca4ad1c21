"""Groups of a written library, read with liberty-parser."""
from pathlib import Path

from liberty.parser import parse_liberty


def parse(path):
    return parse_liberty(Path(path).read_text())


def pin_group(library, cell, pin):
    return library.get_group("cell", cell).get_group("pin", pin)


def timing_group(pin, related_pin, timing_type):
    groups = [group for group in pin.get_groups("timing")
              if group["related_pin"] == related_pin and group["timing_type"] == timing_type]
    assert len(groups) == 1
    return groups[0]
