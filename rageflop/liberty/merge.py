"""One library from the per-cell files of one corner."""
from pathlib import Path

from .. import files
from .header import CELL_LINE, CELL_NAME, LibertyError, header_from_library, parse_header, plain
from .writer import render_library


def _templates_from_library(library, path):
    templates = {}
    for group_name in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(group_name):
            name = str(plain(group.args[0])) if group.args else ""
            variables = [str(plain(group.get(f"variable_{axis}"))) for axis in (1, 2) if group.get(f"variable_{axis}")]
            sizes = [len(str(plain(group.get(f"index_{axis}")[0])).split(",")) for axis in (1, 2)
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
        library = parse_header(path)
        header = header_from_library(library, path)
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

    return files.write_text(out_path, render_library(first_header, templates, cells))

