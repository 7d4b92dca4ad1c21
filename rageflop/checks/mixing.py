"""The kit's tt library and ours read together by OpenSTA, with every instance linked to ours and timed from it."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit
from ..ageing import corners
from ..files import write_json, write_text
from ..liberty.header import LibertyError, read_header
from ..liberty.reader import library_cells
from ..paths.design import PathError, design, library_path
from . import pending

ROOT = Path(__file__).resolve().parents[2]
TCL = ROOT / "sta" / "mix.tcl"
PENDING = ROOT / "signoff" / "pending"
DELAYS = ("max_rise", "max_fall", "min_rise", "min_fall")
COMPLAINT = re.compile(r"^\s*(warnings?|error)\b", re.IGNORECASE)

# Warnings of parts not built yet, each passed only while its row stands in signoff/pending.
# OpenSTA names the kit's cell first when ours lacks one of its arcs.
PENDING_WARNINGS = (
    (re.compile(rf"^Warning 1111: cell (?P<first>\S+)/{kit.LIBRARY}__(?P<cell>\w+) (?P<pin>\w+) -> (?P=pin) "
                rf"timing group width not found in cell (?P<second>\S+)/{kit.LIBRARY}__(?P=cell)\.$"),
     "plan:arc:{cell}/{pin}/min_pulse_width"),
    # a constraint group that a row of signoff/pending leaves out of this corner's library
    (re.compile(rf"^Warning 1111: cell (?P<first>\S+)/{kit.LIBRARY}__(?P<cell>\w+) (?P<related>\w+) -> (?P<pin>\w+) "
                rf"timing group (?P<role>setup|hold|recovery|removal) not found in cell "
                rf"(?P<second>\S+)/{kit.LIBRARY}__(?P=cell)\.$"),
     "plan:arc:{cell}/{pin}/{timing_type}/{corner}"),
)


class MixError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    register: bool
    library: str
    cell: str
    file: str


@dataclass
class Report:
    libraries: list = field(default_factory=list)
    instances: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    warnings: list = field(default_factory=list)

    def registers(self):
        return [instance for instance in self.instances.values() if instance.register]

    def arcs_of(self, instance):
        return {key[1:]: value for key, value in self.arcs.items() if key[0] == instance}


# report of sta/mix.tcl

def _number(word, line_number, where):
    try:
        return float(word)
    except ValueError:
        raise MixError(f"{where}:{line_number}: '{word}' is not a number") from None


def parse_report(text, where="mix report"):
    """Libraries, instances and their arcs as sta/mix.tcl prints them, ending in one end line."""
    report = Report()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if ended:
            raise MixError(f"{where}:{number}: line after the end line: '{line}'")
        if COMPLAINT.match(line):
            report.warnings.append(line.strip())
        elif words[:1] == ["library"] and len(line.split(maxsplit=2)) == 3:
            _, name, file = line.split(maxsplit=2)
            report.libraries.append((name, file))
        elif words[:1] == ["instance"] and len(line.split(maxsplit=4)) == 5 and words[2] in ("0", "1"):
            _, name, register, full_name, file = line.split(maxsplit=4)
            library, slash, cell = full_name.partition("/")
            if not slash or not library or not cell:
                raise MixError(f"{where}:{number}: lib cell '{full_name}' is not LIBRARY/CELL")
            if name in report.instances:
                raise MixError(f"{where}:{number}: instance {name} is listed twice")
            report.instances[name] = Instance(name, register == "1", library, cell, file)
        elif words[:1] == ["arc"] and len(words) == 5 + len(DELAYS):
            key = tuple(words[1:5])
            if key in report.arcs:
                raise MixError(f"{where}:{number}: arc {' '.join(key)} is listed twice")
            report.arcs[key] = tuple(_number(word, number, where) for word in words[5:])
        elif words == ["end"]:
            ended = True
        else:
            raise MixError(f"{where}:{number}: unparsed line '{line}'")
    if not ended:
        raise MixError(f"{where}: no end line, the script stopped early")
    unknown = sorted({key[0] for key in report.arcs} - set(report.instances))
    if unknown:
        raise MixError(f"{where}: arcs of instance {', '.join(unknown)}, which is not listed")
    return report


# OpenSTA run

def _tcl_list(items):
    for item in items:
        if any(mark in item for mark in "{}\\"):
            raise MixError(f"path {item} holds a brace or backslash, which a Tcl list cannot carry")
    return " ".join(f"{{{item}}}" for item in items)


def run_sta(libraries, own_library, mapped, top, sdc, log):
    """sta/mix.tcl on the libraries in the order given, with the instances of own_library's cells moved onto it."""
    if shutil.which("sta") is None:
        raise MixError("sta is not on PATH")
    inputs = [(path, "Liberty file") for path in libraries]
    inputs += [(mapped, "mapped netlist"), (sdc, "constraints"), (TCL, "STA script")]
    for path, what in inputs:
        if not Path(path).is_file():
            raise MixError(f"{what} {path} is missing")
    environment = dict(LIBERTY_FILES=_tcl_list([str(Path(path).resolve()) for path in libraries]),
                       OWN_LIBRARY=own_library, MAPPED=str(Path(mapped).resolve()), TOP=top,
                       SDC=str(Path(sdc).resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True,
                            env={**os.environ, **environment})
    text = result.stdout + result.stderr
    write_text(log, text)
    if result.returncode != 0:
        found = [line for line in text.splitlines() if COMPLAINT.match(line)]
        first = f": {found[0].strip()}" if found else ""
        raise MixError(f"sta exited with {result.returncode}{first} (log {log})")
    return parse_report(text, str(log))


# judgement

def timing_type(cell_name, pin, related, role):
    """The catalogue's timing_type of a constraint that OpenSTA names by its role, or None."""
    try:
        arcs = cells.cell(cell_name).constraint_arcs
    except cells.CatalogueError:
        return None
    found = [arc.timing_type for arc in arcs if (arc.pin, arc.related_pin, arc.kind) == (pin, related, role)]
    return found[0] if len(found) == 1 else None


def pending_key(warning, kit_library, own_library, corner):
    """The pending row that a warning stands for, or None."""
    for pattern, key in PENDING_WARNINGS:
        match = pattern.match(warning)
        if match and match["first"] == kit_library and match["second"] == own_library:
            fields = match.groupdict()
            if "role" in fields:
                fields["timing_type"] = timing_type(fields["cell"], fields["pin"], fields["related"], fields["role"])
                if fields["timing_type"] is None:
                    return None
            return key.format(corner=corner, **fields)
    return None


def warning_problems(warnings, kit_library, own_library, pending_keys, run, corner):
    problems, passed = [], {}
    for warning in warnings:
        key = pending_key(warning, kit_library, own_library, corner)
        if key is None:
            problems.append(f"{run}: OpenSTA printed '{warning}'")
        elif key not in pending_keys:
            problems.append(f"{run}: '{warning}' stands for the pending row {key}, which is not listed")
        else:
            passed[key] = passed.get(key, 0) + 1
    return problems, passed


def link_problems(report, kit_file, own_file, own_cells):
    """Every flop, and every instance of a cell that ours holds, must be linked to ours."""
    problems = []
    registers = report.registers()
    if not registers:
        problems.append("mixed run: the design has no flop")
    for instance in report.instances.values():
        if instance.file == own_file:
            continue
        where = f"mixed run: {'flop' if instance.register else 'instance'} {instance.name} is linked to " \
                f"{instance.library}/{instance.cell} in {instance.file}"
        if instance.cell in own_cells:
            problems.append(f"{where}, though ours holds {instance.cell}")
        elif instance.register:
            problems.append(f"{where}, and ours holds no {instance.cell}")
        elif instance.file != kit_file:
            problems.append(f"{where}, which is neither the kit's library nor ours")
    return problems


def timing_problems(mixed, own, kit_alone):
    """Each instance's arcs in the mixed run must equal ours alone, and ours must differ from the kit's somewhere."""
    problems = []
    for instance in mixed.instances.values():
        what = f"{'flop' if instance.register else 'instance'} {instance.name}"
        mixed_arcs = mixed.arcs_of(instance.name)
        own_arcs = own.arcs_of(instance.name)
        kit_arcs = kit_alone.arcs_of(instance.name)
        if not mixed_arcs:
            problems.append(f"{what} has no timing arc in the mixed run")
            continue
        if set(mixed_arcs) != set(own_arcs):
            extra = sorted(" ".join(key) for key in set(mixed_arcs) - set(own_arcs))
            lacking = sorted(" ".join(key) for key in set(own_arcs) - set(mixed_arcs))
            problems.append(f"{what} has other arcs than with ours alone "
                            f"(only mixed: {', '.join(extra) or 'none'}; only ours: {', '.join(lacking) or 'none'})")
            continue
        for key, values in sorted(mixed_arcs.items()):
            if values != own_arcs[key]:
                from_kit = " (the kit's values)" if kit_arcs.get(key) == values else ""
                problems.append(f"{what} arc {' '.join(key)} is timed at {_ns(values)}{from_kit}, "
                                f"ours alone gives {_ns(own_arcs[key])}")
        common = set(own_arcs) & set(kit_arcs)
        if not any(own_arcs[key] != kit_arcs[key] for key in common):
            problems.append(f"{what}: ours and the kit's library give the same values on every "
                            "common arc, so the timing source is undecided")
    return problems


def _ns(values):
    return "/".join(f"{value:.6f}" for value in values) + " ns"


def check_mix(library, mapped, top, sdc, pending_path, folder, corner):
    """The kit's tt library read first and ours after it, then ours alone and the kit's alone for the timing proof."""
    library = Path(library)
    if not library.is_file():
        raise MixError(f"Liberty file {library} is missing")
    own_library = read_header(library).library
    kit_path = kit.tt_liberty()
    kit_library = read_header(kit_path).library
    own_cells = library_cells(library)
    pending_keys = {row.key for row in pending.read(pending_path)}
    folder = Path(folder)
    own_file, kit_file = str(library.resolve()), str(kit_path.resolve())

    mixed = run_sta([kit_path, library], own_library, mapped, top, sdc, folder / "mix.log")
    problems, passed = warning_problems(mixed.warnings, kit_library, own_library, pending_keys, "mixed run", corner)
    expected = [(kit_library, kit_file), (own_library, own_file)]
    if mixed.libraries != expected:
        problems.append(f"mixed run: libraries read are {mixed.libraries}, expected {expected}")
    links = link_problems(mixed, kit_file, own_file, own_cells)
    problems += links

    timing = "not compared, because the links failed"
    if not links:
        own = run_sta([library], own_library, mapped, top, sdc, folder / "mix.own.log")
        kit_alone = run_sta([kit_path], own_library, mapped, top, sdc, folder / "mix.kit.log")
        for report, run in ((own, "ours alone"), (kit_alone, "the kit's alone")):
            problems += [f"{run}: OpenSTA printed '{warning}'" for warning in report.warnings]
        found = timing_problems(mixed, own, kit_alone)
        problems += found
        timing = "ours" if not found else "not ours"

    return dict(
        library=own_library, library_file=own_file, kit_library=kit_library, kit_file=kit_file,
        flops=[dict(instance=instance.name, lib_cell=f"{instance.library}/{instance.cell}", file=instance.file,
                    arcs=len(mixed.arcs_of(instance.name))) for instance in mixed.registers()],
        instances=[dict(instance=instance.name, lib_cell=f"{instance.library}/{instance.cell}", file=instance.file,
                        arcs=len(mixed.arcs_of(instance.name))) for instance in mixed.instances.values()
                   if not instance.register],
        timing=timing, pending_warnings=passed, problems=problems, verdict="fail" if problems else "pass",
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rageflop.checks.mixing")
    parser.add_argument("corner")
    parser.add_argument("--design", default="counter8")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pending", default=str(PENDING))
    arguments = parser.parse_args(argv)

    name = f"{arguments.design} at {arguments.corner}"
    try:
        corners.corner(arguments.corner)
        chosen = design(arguments.design)
        folder = chosen.build(arguments.build, arguments.corner)
        data = check_mix(library_path(arguments.build, arguments.corner), folder / "mapped.v", chosen.top,
                         chosen.sdc, arguments.pending, folder, arguments.corner)
    except (MixError, PathError, LibertyError, kit.KitError, pending.PendingError,
            corners.CornerError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"mix check {name} failed: {message}", file=sys.stderr)
        return 1

    write_json(Path(arguments.build) / "checks" / f"mix.{chosen.name}.{arguments.corner}.json",
               dict(design=chosen.name, corner=arguments.corner, **data))
    for problem in data["problems"]:
        print(f"mix {name}: {problem}", file=sys.stderr)
    listed = ", ".join(f"{key} ({count} lines)" for key, count in sorted(data["pending_warnings"].items())) or "none"
    print(f"{data['verdict']} mix {name}: {len(data['flops'])} flops and {len(data['instances'])} other instances "
          f"linked to {data['library']} beside {data['kit_library']}, timing {data['timing']}, "
          f"warnings of pending parts: {listed}")
    return 0 if data["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
