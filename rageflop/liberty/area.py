"""Cell area from the SIZE of the kit's LEF macros."""
import re
from functools import lru_cache

from .. import kit
from .header import LibertyError

SIZE_LINE = re.compile(r"^\s*SIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s*;")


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

