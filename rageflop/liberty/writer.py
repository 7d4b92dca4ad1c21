"""Per-cell Liberty files of one corner, rendered from the templates in liberty/."""
import math
import re
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

import jinja2

from .. import files, kit
from ..ageing import corners
from .builder import CellBuilder, number_text
from .header import LibertyError

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "liberty"
CORNER = re.compile(r"^(?P<process>[a-z]+)_(?P<temperature>n?\d+)C_(?P<volts>\d+)v(?P<decimals>\d+)(?:_\w+)?$")


@lru_cache(maxsize=1)
def _environment():
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)), undefined=jinja2.StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, autoescape=False,
    )
    environment.filters["num"] = number_text
    return environment


def render_library(header, templates, cells):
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
    builder = CellBuilder(cell_data, header)
    cell = _environment().get_template("cell.lib.j2").render(cell=builder.context())
    return files.write_text(path, render_library(header, builder.templates, [cell]))

