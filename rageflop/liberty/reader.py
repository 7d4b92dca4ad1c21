"""Tables of a written library read back, for the own checks."""
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_group

from .header import CELL_NAME, LibertyError, header_from_library


def library_cells(path):
    return set(CELL_NAME.findall(Path(path).read_text()))


def read_constraint(path, cell, pin, related_pin, timing_type, when=None, edges=("rise", "fall")):
    """Constraint tables of the given edges of one arc of a written library, in ns. A table with one
    index (a pulse width) reads with index_2 None and a list of values."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file is missing")
    try:
        library = parse_liberty(path.read_text())
        header = header_from_library(library, path)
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
    for edge in edges:
        table_name = f"{edge}_constraint"
        groups = timing.get_groups(table_name)
        if len(groups) != 1:
            raise LibertyError(f"{path}: {cell} {pin} {timing_type} holds {len(groups)} {table_name} tables")
        table = groups[0]
        try:
            index_1 = [value * scale for value in table.get_array("index_1")[0]]
            line = table.get("index_2") is None
            index_2 = None if line else [value * scale for value in table.get_array("index_2")[0]]
            values = (table.get_array("values") * scale).tolist()
            if line:
                if len(values) != 1:
                    raise ValueError(f"{len(values)} rows of values against one index")
                values = values[0]
        except Exception as error:
            raise LibertyError(f"{path}: {cell} {pin} {timing_type} {table_name} does not read: {error}") from None
        result.setdefault("index_1", index_1)
        result.setdefault("index_2", index_2)
        if result["index_1"] != index_1 or result["index_2"] != index_2:
            raise LibertyError(f"{path}: {cell} {pin} {timing_type} tables of its edges have different indexes")
        result.setdefault("tables", {})[edge] = values
    return result
