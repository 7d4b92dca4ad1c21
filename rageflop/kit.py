"""Paths and names of the sky130 kit on this machine."""
import os
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
PROCESS_CORNER = "tt"


class KitError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def model_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


def tt_liberty():
    path = pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"
    if not path.is_file():
        raise KitError(f"shipped tt Liberty {path} is missing")
    return path


def plain_netlist():
    path = pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"kit SPICE netlist {path} is missing")
    return path


def full_name(cell):
    if cell.startswith(LIBRARY + "__"):
        return cell
    return f"{LIBRARY}__{cell}"


def short_name(cell):
    prefix = LIBRARY + "__"
    return cell[len(prefix):] if cell.startswith(prefix) else cell
