import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "rageflop"

# Steps of the package, lowest first. A module imports from its own level and the levels below it.
LEVELS = [
    ["rageflop", "rageflop.kit", "rageflop.cells", "rageflop.files", "rageflop.generated"],
    ["rageflop.spice"],
    ["rageflop.ageing"],
    ["rageflop.measure"],
    ["rageflop.liberty"],
    ["rageflop.checks", "rageflop.paths"],
    ["rageflop.report"],
    ["rageflop.cli"],
]


def level(module):
    # the top package stands for its own __init__ alone, not for every module below it
    found = [rank for rank, names in enumerate(LEVELS) for name in names
             if module == name or (name != "rageflop" and module.startswith(name + "."))]
    if len(found) != 1:
        raise ValueError(f"{module} stands on {len(found)} levels of the import order")
    return found[0]


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(module, is_package, text, known):
    """Modules of the package that one module imports anywhere in its text, relative imports resolved."""
    base = module.split(".") if is_package else module.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            parts = base[:len(base) - node.level + 1] + [node.module] if node.level else [node.module]
            source = ".".join(part for part in parts if part)
            for alias in node.names:
                name = f"{source}.{alias.name}"
                found.add(name if name in known else source)
    return {name for name in found if name == "rageflop" or name.startswith("rageflop.")}


def upward_imports(sources):
    """(importer, imported) of every import from a higher level; sources maps a module to (is_package, text)."""
    known = set(sources)
    found = []
    for module, (is_package, text) in sorted(sources.items()):
        for name in sorted(imported(module, is_package, text, known)):
            if level(name) > level(module):
                found.append((module, name))
    return found


def package_sources():
    return {module_name(path): (path.name == "__init__.py", path.read_text()) for path in PACKAGE.rglob("*.py")}


def test_no_module_imports_from_a_higher_level():
    assert upward_imports(package_sources()) == []


def test_every_level_holds_a_module():
    ranks = [level(module) for module in package_sources()]
    assert sorted(set(ranks)) == list(range(len(LEVELS)))


# the walk itself, on made-up modules

PLANTED = {
    "rageflop.kit": (False, ""),
    "rageflop.measure": (True, ""),
    "rageflop.measure.bench": (False, "from .. import kit\nfrom ..spice import netlist\n"),
    "rageflop.checks.offgrid": (False, "from ..paths.design import PathError\n"),
    "rageflop.paths.design": (False, ""),
    "rageflop.report": (False, ""),
    "rageflop.spice": (True, ""),
    "rageflop.spice.netlist": (False, "import json\n"),
}


@pytest.mark.parametrize("text", [
    "from ..measure import bench\n",
    "from ..measure.bench import Job\n",
    "from .. import report\n",
    "import rageflop.report\n",
    "def write():\n    from ..measure import bench\n",
])
def test_an_upward_import_is_found(text):
    sources = {**PLANTED, "rageflop.spice.netlist": (False, text)}
    found = upward_imports(sources)
    assert len(found) == 1 and found[0][0] == "rageflop.spice.netlist"


def test_downward_and_same_level_imports_pass():
    assert upward_imports(PLANTED) == []


def test_a_package_imports_relative_to_itself():
    sources = {**PLANTED, "rageflop.spice": (True, "from . import netlist\nfrom ..measure import bench\n")}
    assert upward_imports(sources) == [("rageflop.spice", "rageflop.measure.bench")]


def test_a_module_outside_the_order_fails():
    with pytest.raises(ValueError, match="rageflop.study.plots stands on 0 levels"):
        level("rageflop.study.plots")


# module size

MAX_LINES = 400


def test_no_module_is_longer_than_the_bound():
    lengths = {path.relative_to(PACKAGE.parent): len(path.read_text().splitlines()) for path in PACKAGE.rglob("*.py")}
    assert lengths and not {path: count for path, count in lengths.items() if count > MAX_LINES}
