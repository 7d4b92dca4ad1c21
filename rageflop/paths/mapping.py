"""Yosys step: the design mapped onto the corner's library, and the mapped netlist read back."""
import json
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..liberty.reader import library_cells
from .design import PathError, library_path
from .tools import run_tool


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list


JSON_CONSTANTS = {"0": "1'b0", "1": "1'b1"}


def _bit_name(name, net, index):
    if len(net["bits"]) == 1:
        return name
    return f"{name}[{net.get('offset', 0) + index}]"


def parse_json(text, top):
    """Ports and cells of one flat module; a net is named by its port where it has one."""
    try:
        module = json.loads(text)["modules"][top]
    except json.JSONDecodeError as error:
        raise PathError(f"the mapped netlist is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise PathError(f"the mapped netlist has no module {top}") from None

    names, inputs, outputs = {}, [], []
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise PathError(f"port {name} of {top} is {port.get('direction')}, not an input or output")
        for index, bit in enumerate(port["bits"]):
            if bit in JSON_CONSTANTS:
                raise PathError(f"port {name} of {top} is tied to a constant")
            if bit in names:
                raise PathError(f"ports {names[bit]} and {name} of {top} are joined, which the bench cannot drive")
            names[bit] = _bit_name(name, port, index)
            (inputs if port["direction"] == "input" else outputs).append(names[bit])
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, _bit_name(name, net, index))

    instances = []
    for name, cell in module.get("cells", {}).items():
        pins = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise PathError(f"pin {pin} of {name} carries {len(bits)} bits, one is needed")
            bit = bits[0]
            if bit in JSON_CONSTANTS:
                pins[pin] = JSON_CONSTANTS[bit]
            elif bit in names:
                pins[pin] = names[bit]
            else:
                raise PathError(f"pin {pin} of {name} is on an undefined bit {bit!r}")
        instances.append(Instance(name, cell["type"], pins))
    return Netlist(top, inputs, outputs, instances)


def read_netlist(path, top):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"mapped netlist {path} is missing")
    try:
        return parse_json(path.read_text(), top)
    except PathError as error:
        raise PathError(f"{path}: {error}") from None


def foreign_cells(netlist, known):
    return sorted({instance.cell for instance in netlist.instances if instance.cell not in known})


# mapping

def map_design(chosen, corner, build="build"):
    """Yosys maps the design onto the corner's library, and every cell must be one of the library's."""
    lib = library_path(build, corner)
    folder = chosen.build(build, corner)
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".mapped.", dir=folder) as scratch:
        temporary = Path(scratch) / "mapped.v"
        temporary_json = Path(scratch) / "mapped.json"
        environment = dict(VERILOG=str(chosen.verilog), TOP=chosen.top, LIBERTY=str(lib.resolve()),
                           MAPPED=str(temporary.resolve()), MAPPED_JSON=str(temporary_json.resolve()), TMPDIR="/tmp")
        run_tool(["yosys", "-c", str(chosen.script)], environment, folder / "yosys.log")

        netlist = read_netlist(temporary_json, chosen.top)
        foreign = foreign_cells(netlist, library_cells(lib))
        if foreign:
            raise PathError(f"{folder / 'mapped.v'}: cells {', '.join(foreign)} are not in {lib}")
        if not netlist.instances:
            raise PathError(f"{folder / 'mapped.v'}: Yosys left no cell in {chosen.top}")
        files.write_text(folder / "mapped.json", temporary_json.read_text())
        files.write_text(folder / "mapped.v", temporary.read_text())
    return netlist

