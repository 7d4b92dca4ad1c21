"""Path check: STA's arrival against ngspice's at each corner, and the ageing change of both."""
import json
import time
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..spice import ngspice
from .bench import spice_stages
from .constraints import read_sdc
from .design import PathError
from .sta import parse_report, worst_path
from .tools import tool_version

LIMIT = 0.10


@dataclass(frozen=True)
class Comparison:
    sta_ns: float
    ngspice_ns: float
    limit: float = LIMIT

    @property
    def error_ns(self):
        return self.sta_ns - self.ngspice_ns

    @property
    def error_share(self):
        return self.error_ns / self.ngspice_ns

    @property
    def passed(self):
        return abs(self.error_ns) <= self.limit * self.ngspice_ns


def compare(sta_ns, ngspice_ns, limit=LIMIT):
    if not ngspice_ns > 0:
        raise PathError(f"ngspice path delay {ngspice_ns} ns is not positive")
    if not limit > 0:
        raise PathError(f"limit {limit} must be positive")
    return Comparison(sta_ns, ngspice_ns, limit)


def check(chosen, corner, build="build"):
    folder = chosen.build(build, corner)
    report = folder / "sta.txt"
    if not report.is_file():
        raise PathError(f"timing report {report} is missing")
    paths = parse_report(report.read_text(), str(report))
    path = worst_path(paths)
    clock_slew = read_sdc(chosen.sdc).clock_slew_ns
    port = path.steps[0]
    if port.slew is None or abs(port.slew - clock_slew) > 1e-6:
        raise PathError(f"{report}: slew at {port.pin} is {port.slew} ns, but the bench drives {clock_slew} ns")

    began = time.perf_counter()
    stages, times = spice_stages(chosen, corner, path, build)
    seconds = time.perf_counter() - began
    result = compare(path.arrival, times[-1])
    data = dict(
        design=chosen.name, corner=corner, paths=len(paths),
        launch_clock_pin=path.launch_clock_pin, launch_edge=path.launch_edge, capture_pin=path.capture_pin,
        route=[f"{step.pin} {step.edge} {step.cell}" for step in path.steps],
        stages=[dict(instance=stage.instance, cell=stage.cell, arc=f"{stage.input_pin} {stage.input_edge} to "
                     f"{stage.output_pin} {stage.output_edge}", held=stage.levels, sta_ns=stage.sta_ns,
                     ngspice_ns=spice_ns) for stage, spice_ns in zip(stages, times)],
        sta_arrival_ns=result.sta_ns, ngspice_arrival_ns=result.ngspice_ns, error_ns=result.error_ns,
        error_share=result.error_share, limit_share=result.limit, verdict="pass" if result.passed else "miss",
        tools=dict(yosys=tool_version(["yosys", "-V"]), sta=tool_version(["sta", "-version"]),
                   ngspice=ngspice.version()),
    )
    files.write_json(Path(build) / "checks" / f"path.{chosen.name}.{corner}.json", data)
    return data, seconds


# Ageing change of the path: the wrong corner's library or swapped edges pass the 10% bound,
# but not this one
CHANGE_LIMIT = 0.25
CHANGE_FLOOR_NS = 0.002


def compare_change(fresh, aged, limit=CHANGE_LIMIT, floor_ns=CHANGE_FLOOR_NS):
    """STA's aged-minus-fresh arrival against ngspice's, on the same path and edge."""
    for key in ("launch_clock_pin", "launch_edge", "capture_pin", "route"):
        if fresh[key] != aged[key]:
            raise PathError(f"the corners time different paths ({key} {fresh[key]} against {aged[key]})")
    sta = aged["sta_arrival_ns"] - fresh["sta_arrival_ns"]
    spice = aged["ngspice_arrival_ns"] - fresh["ngspice_arrival_ns"]
    bound = max(limit * abs(spice), floor_ns)
    return dict(sta_change_ns=sta, ngspice_change_ns=spice, error_ns=sta - spice, bound_ns=bound,
                verdict="pass" if abs(sta - spice) <= bound else "miss")


def check_change(chosen, fresh_corner, aged_corner, build="build"):
    found = []
    for corner in (fresh_corner, aged_corner):
        path = Path(build) / "checks" / f"path.{chosen.name}.{corner}.json"
        if not path.is_file():
            raise PathError(f"path result {path} is missing")
        found.append(json.loads(path.read_text()))
    data = dict(design=chosen.name, fresh=fresh_corner, aged=aged_corner, **compare_change(*found))
    files.write_json(Path(build) / "checks" / f"path_change.{chosen.name}.{aged_corner}.json", data)
    return data


