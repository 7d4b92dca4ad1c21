"""Convergence of every bench kind: the benches at their own steps and tolerances against a quarter of the
step and tenfold tighter tolerances, and the load on Q during constraint searches."""
import argparse
import json
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, files
from ..ageing import corners
from ..liberty.header import kit_thresholds
from ..measure import bench, constraint, constraint_layout, delay
from ..measure.seeds import FIRST_HALF_WIDTH_S

PS = 1e-12
PF = 1e-12

# corners of the named grids and one point in their middle
DELAY_POINTS = [(0.01, 0.0005), (0.01, 0.12), (1.5, 0.0005), (1.5, 0.12), (0.15, 0.008)]
# (related slew ns, pin slew ns); a pulse width takes the first slew of each
CONSTRAINT_POINTS = [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.15, 0.15)]
# the third point, off the grid, is where 2 fF on Q moves the aged D-falling hold by about 4.5 ps
LOAD_POINTS = [(0.01, 0.01), (1.5, 1.5), (0.0185, 1.43)]

REFERENCE = bench.Precision(step=0.25, tolerance=0.1)
# Internal power and pin capacitance come from supply energies and input charges, which a misread
# integration bound put 47% off, so they are held to 2%, or to 0.01 fJ and 0.01 fC where 2% is less.
LIMITS = {"delay": 0.002, "slew": 0.01, "energy": 0.02, "charge": 0.02, "constraint": 0.2e-12}
FLOORS = {"energy": 1e-17, "charge": 1e-17}
# A 0.5 ps search cannot resolve the 0.2 ps bound, so these searches close to 0.02 ps.
RESOLUTION_S = 0.02e-12
MAX_PROBES = 60
RUNS = ("bench", "reference")


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Job(bench.Job):
    """A characterisation job whose decks go to a folder of its own, one a group."""
    folder: str = "convergence"

    def run_dir(self, group):
        return self.build / "runs" / self.corner / self.cell.full_name / self.folder / group


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# Bench kinds
def delay_kind(cell, plan_kind):
    state = cell.state["kind"] if cell.state else None
    if plan_kind == "clear":
        return "clear arc"
    if state == "latch":
        return "latch GATE_N-to-Q" if plan_kind == "clocked" else "latch D-to-Q"
    if state == "clock_gate":
        return "clock-gate arc"
    if state is None:
        return "gate"
    return "clock arc"


CONSTRAINT_KINDS = {"setup": "setup and hold", "hold": "setup and hold", "recovery": "recovery and removal",
                    "removal": "recovery and removal", "width": "pulse width"}


# Runs
def delay_entries(job, precision):
    """Table delays and slews of every arc at the delay points, and every supply energy and input charge of
    every bench, with the bench kind of the arc."""
    runs = delay.DelayBench(job, kit_thresholds(), min(load for _, load in DELAY_POINTS))
    kinds = {plan.arc: delay_kind(job.cell, plan.kind) for plan in runs.plans}
    plans = {plan.name: plan for plan in runs.plans}
    # A rising output's supply energy holds the load's C*V^2, up to 97% of it at 120 fF, so its internal
    # part alone is judged.
    rising_outputs = {f"energy_{output.lower()}_rise" for output in job.cell.outputs}
    with bench.precision(precision.step, precision.tolerance):
        results = runs.measure(DELAY_POINTS, f"delay_x{precision.step:g}")
    entries = {}
    for slew, load in DELAY_POINTS:
        values = results[(slew, load)]
        for metric in delay.table_metrics(job.cell):
            arc = int(metric.split(".")[0][1:])
            measure = "delay" if ".cell_" in metric else "slew"
            entries[(metric, slew, load)] = (kinds[arc], measure, values[metric])
        for key, value in values.items():
            name, _, item = key.partition(".")
            measure = item.partition("_")[0]
            if name in plans and measure in ("energy", "charge"):
                if item in rising_outputs:
                    value -= load * PF * corners.VDD ** 2
                entries[(key, slew, load)] = (kinds[plans[name].arc], measure, value)
    return entries


def arc_points(arc, points):
    """(related slew, pin slew) points, or their first slews for a pulse width."""
    if arc.kind != "width":
        return list(points)
    return list(dict.fromkeys((point[0],) for point in points))


def constraint_values(job, arc, points, precision=bench.Precision(), load_pf=constraint_layout.CONSTRAINT_LOAD_PF,
                      resolution_s=RESOLUTION_S):
    """One constraint arc at its points, every edge, keyed (edge, slews...); every search starts from its
    kind's first seed."""
    own = arc_points(arc, points)
    seeds = {(edge, point): (None, FIRST_HALF_WIDTH_S) for edge in arc.edges for point in own}
    name = f"{arc.group}_x{precision.step:g}_{load_pf * 1e3:g}fF"
    with bench.precision(precision.step, precision.tolerance):
        results = constraint.search(job, arc, own, seeds, kit_thresholds(), name, resolution_s=resolution_s,
                                    max_probes=MAX_PROBES, load_pf=load_pf)
    return {(edge, *point): results[point][edge] for point in own for edge in arc.edges}


def constraint_entries(job, arc, precision):
    kind = CONSTRAINT_KINDS[arc.kind]
    values = constraint_values(job, arc, CONSTRAINT_POINTS, precision)
    return {key: (kind, "constraint", value) for key, value in values.items()}


def measure(job, group):
    """Both runs of one table group; the entries keep their keys as lists for JSON."""
    if group == "delay":
        run = lambda precision: delay_entries(job, precision)
    else:
        arcs = [arc for arc in job.cell.constraint_arcs if arc.group == group]
        if not arcs:
            raise ConvergenceError(f"{job.cell.full_name} has no table group {group}")
        run = lambda precision: constraint_entries(job, arcs[0], precision)
    values, cpu = {}, {}
    for label, precision in zip(RUNS, (bench.Precision(), REFERENCE)):
        began = child_cpu()
        values[label] = run(precision)
        cpu[label] = child_cpu() - began
    entries = [dict(key=list(key), bench_kind=kind, measure=measure, bench=value,
                    reference=values["reference"][key][2])
               for key, (kind, measure, value) in values["bench"].items()]
    return dict(cell=job.cell.full_name, corner=job.corner, group=group, cpu=cpu,
                reference=dict(step=REFERENCE.step, tolerance=REFERENCE.tolerance),
                resolution=RESOLUTION_S, entries=entries)


# Judging
def change(entry):
    """Change of the bench value from the reference, in seconds for constraints and as a share of the
    reference's size for the others."""
    first, second = entry.get("bench"), entry.get("reference")
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConvergenceError(f"{entry.get('key')} is {first!r} against {second!r}, not two finite numbers")
    measure = entry.get("measure")
    if measure == "constraint":
        return first - second
    if measure not in LIMITS:
        raise ConvergenceError(f"{entry.get('key')} measures {measure!r}, not one of {', '.join(LIMITS)}")
    if measure in FLOORS:
        return (first - second) / max(abs(second), FLOORS[measure] / LIMITS[measure])
    if second == 0:
        raise ConvergenceError(f"{entry.get('key')} is 0 s in the reference, so it has no relative change")
    return (first - second) / abs(second)


def past_bound(entry, resolution_s):
    """A constraint search stops at a passing offset up to one resolution above its true boundary, so a
    change between two searches is known only to within one resolution, and it must clear the bound
    by that much."""
    size = abs(change(entry))
    if entry["measure"] == "constraint":
        return size + resolution_s > LIMITS["constraint"]
    return size > LIMITS[entry["measure"]]


def largest(entries):
    """The entry with the largest change in size; the first on a tie."""
    if not entries:
        raise ConvergenceError("no change to rank")
    sizes = [abs(change(entry)) for entry in entries]
    return entries[sizes.index(max(sizes))]


def read(path):
    try:
        result = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ConvergenceError(f"{path} is missing; run its measurement first") from None
    except json.JSONDecodeError as error:
        raise ConvergenceError(f"{path} is not JSON ({error})") from None
    missing = [name for name in ("cell", "corner", "group", "resolution", "entries", "cpu")
               if not isinstance(result, dict) or name not in result]
    if missing:
        raise ConvergenceError(f"{path} has no {missing[0]}")
    if not result["entries"]:
        raise ConvergenceError(f"{path} holds no entries")
    if result["resolution"] != RESOLUTION_S:
        raise ConvergenceError(f"{path} was searched to {result['resolution']!r} s, not {RESOLUTION_S:g} s")
    wanted = dict(step=REFERENCE.step, tolerance=REFERENCE.tolerance)
    if result.get("reference") != wanted:
        raise ConvergenceError(f"{path} has the reference {result.get('reference')!r}, not {wanted}")
    return result


def show(value, measure):
    return f"{100 * value:+.3f}%" if measure != "constraint" else f"{value / PS:+.3f} ps"


def quantity(value, measure):
    return {"energy": f"{value * 1e15:.4f} fJ", "charge": f"{value * 1e15:.4f} fC"}.get(measure, f"{value / PS:.3f} ps")


def judge(paths):
    """Worst change of each measure per cell, corner, group and bench kind; 1 when any is past its bound."""
    if not paths:
        raise ConvergenceError("no results to judge")
    misses = []
    print(f"{'cell':<26} {'corner':<16} {'group':<18} {'bench kind':<22} {'measure':<10} {'largest':>11}  key")
    for path in paths:
        result = read(path)
        groups = {}
        for entry in result["entries"]:
            groups.setdefault((entry.get("bench_kind"), entry.get("measure")), []).append(entry)
            if past_bound(entry, result["resolution"]):
                misses.append((result, entry))
        for (kind, measure), entries in sorted(groups.items(), key=str):
            worst = largest(entries)
            print(f"{result['cell']:<26} {result['corner']:<16} {result['group']:<18} {kind:<22} {measure:<10} "
                  f"{show(change(worst), measure):>11}  {worst['key']}")
    for result, entry in misses:
        print(f"miss convergence {result['cell']} {result['corner']} {result['group']} {entry['key']}: bench "
              f"{quantity(entry['bench'], entry['measure'])}, reference {quantity(entry['reference'], entry['measure'])}, "
              f"change {show(change(entry), entry['measure'])}")
    print("FAIL" if misses else "PASS")
    return 1 if misses else 0


# Load on Q
def print_loads(base, loaded, base_pf, load_pf):
    print(f"{'group':<18} {'related_ns':>10} {'pin_ns':>8} {'edge':<5} {base_pf * 1e3:>8g}fF {load_pf * 1e3:>8g}fF "
          f"{'move_ps':>8}")
    for key in base:
        group, edge, *slews = key
        pin_text = f"{slews[1]:8g}" if len(slews) == 2 else f"{'-':>8}"
        print(f"{group:<18} {slews[0]:10g} {pin_text} {edge:<5} {base[key] / PS:10.3f} {loaded[key] / PS:10.3f} "
              f"{(loaded[key] - base[key]) / PS:+8.3f}")


def load_table(job, load_pf):
    """Setup and hold with Q at the constraint bench's load against Q at load_pf, no bound."""
    base_pf = constraint_layout.CONSTRAINT_LOAD_PF
    base, loaded = {}, {}
    for arc in job.cell.constraint_arcs:
        if arc.kind in ("setup", "hold"):
            for key, value in constraint_values(job, arc, LOAD_POINTS, load_pf=base_pf).items():
                base[(arc.group, *key)] = value
            for key, value in constraint_values(job, arc, LOAD_POINTS, load_pf=load_pf).items():
                loaded[(arc.group, *key)] = value
    print(f"{job.cell.full_name} at {job.corner}: Q at {load_pf * 1e3:g} fF against {base_pf * 1e3:g} fF, "
          f"searches to {RESOLUTION_S / PS:g} ps")
    print_loads(base, loaded, base_pf, load_pf)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rageflop.checks.convergence",
        description="Every bench kind at its own step and tolerances against a quarter of the step and tenfold "
                    "tighter tolerances.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("measure", help="both runs of one table group, written to a results file")
    run.add_argument("cell")
    run.add_argument("corner")
    run.add_argument("group")
    run.add_argument("--build", default="build")
    verdict = commands.add_parser("judge", help="the results files against the bounds")
    verdict.add_argument("results", nargs="*")
    loads = commands.add_parser("load", help="setup and hold with Q at another load, with no bound")
    loads.add_argument("cell")
    loads.add_argument("corner")
    loads.add_argument("pf", type=float)
    loads.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "judge":
            return judge(arguments.results)
        cell = cells.cell(arguments.cell)
        build = Path(arguments.build)
        if arguments.command == "load":
            if arguments.pf <= 0:
                parser.error("the load must be positive")
            return load_table(Job(cell, arguments.corner, build, "convergence_load"), arguments.pf)
        result = measure(Job(cell, arguments.corner, build), arguments.group)
        files.write_json(results_path(build, cell, arguments.corner, arguments.group), result, indent=1)
        return 0
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1


def results_path(build, cell, corner, group):
    return Path(build) / "checks" / f"convergence.{cell.full_name}.{corner}.{group}.json"


if __name__ == "__main__":
    sys.exit(main())
