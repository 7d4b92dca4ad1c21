"""Corners: each is the tt process at 1.8 V and 25 C with one shift set."""
from dataclasses import dataclass

from .. import cells
from . import shift


class CornerError(KeyError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    method: str


VDD = 1.8
TEMP = 25.0
FRESH = "tt_025C_1v80"

CORNERS = {
    FRESH: Corner(FRESH, "fresh"),
    "tt_025C_1v80_dc": Corner("tt_025C_1v80_dc", "dc"),
    "tt_025C_1v80_sp": Corner("tt_025C_1v80_sp", "sp"),
}


def corner(name):
    if name not in CORNERS:
        raise CornerError(f"corner {name} is not defined (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def shift_set(corner_name, subcircuit):
    """Threshold shift in volts for every pMOS of the subcircuit, by device key."""
    method = corner(corner_name).method
    keys = subcircuit.device_keys().values()
    if method == "fresh":
        return {key: 0.0 for key in keys}
    if method == "dc":
        value = shift.threshold_shift(1.0)
        return {key: value for key in keys}
    if method == "sp":
        # numpy is loaded here, because make lists the corners before it installs the packages
        from . import stress
        return shift.shift_set(stress.stress_probabilities(subcircuit, cells.activity(subcircuit.name)))
    raise CornerError(f"corner {corner_name} has method {method}, which is not built")
