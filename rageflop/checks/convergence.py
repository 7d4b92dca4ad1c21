"""Time-step convergence of the delay and constraint benches, and the load on Q during constraint searches."""
import argparse
import contextlib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from ..liberty.header import kit_thresholds
from ..measure import bench, constraint, constraint_layout, delay, delay_layout
from ..measure.seeds import FIRST_HALF_WIDTH_S

PS = 1e-12

# (input slew ns, load pF)
DELAY_POINTS = [(0.01, 0.0005), (0.04, 0.002), (0.15, 0.008), (0.5, 0.03), (1.5, 0.12)]
JUDGED_METRICS = ("cell_rise", "cell_fall")
# (clock slew ns, data slew ns)
CONSTRAINT_POINTS = [(0.01, 0.01), (0.15, 0.15), (1.5, 1.5)]
# the third point, off the grid, is where 2 fF on Q moves the aged D-falling hold by about 4.5 ps
LOAD_POINTS = [(0.01, 0.01), (1.5, 1.5), (0.0185, 1.43)]

DELAY_LIMIT = 0.002
CONSTRAINT_LIMIT_S = 0.2e-12
# A 0.5 ps search cannot resolve the 0.2 ps bound, so these searches close to 0.02 ps.
RESOLUTION_S = 0.02e-12
MAX_PROBES = 60


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Job(bench.Job):
    """A characterisation job whose decks all go to one folder of its own."""
    folder: str = "convergence"

    def run_dir(self, group):
        return self.build / "runs" / self.corner / self.cell.full_name / self.folder


@contextlib.contextmanager
def step_factor(factor):
    """Points laid out inside run at this multiple of the benches' largest time step.

    The benches read bench.MAX_STEP_S when they lay out a point, so the factor is applied there
    and restored on the way out."""
    saved = bench.MAX_STEP_S
    bench.MAX_STEP_S = saved * factor
    try:
        yield
    finally:
        bench.MAX_STEP_S = saved


# Runs
def delay_values(job, factor):
    """Table delays and slews of every arc at the delay points, keyed (slew, load, metric), with the
    metric named a0.cell_rise for the first arc."""
    runs = delay.DelayBench(job, kit_thresholds(), min(load for _, load in DELAY_POINTS))
    metrics = delay.table_metrics(job.cell)
    with step_factor(factor):
        results = runs.measure(DELAY_POINTS, f"delay_x{factor:g}")
    return {(slew, load, metric): results[(slew, load)][metric] for slew, load in DELAY_POINTS for metric in metrics}


def kind(key):
    """cell_rise of the key (0.01, 0.0005, "a0.cell_rise")."""
    return key[-1].rpartition(".")[2]


def arc_points(arc, points):
    """(clock slew, data slew) points, or their first slews for a pulse width."""
    if arc.kind != "width":
        return list(points)
    return list(dict.fromkeys((point[0],) for point in points))


def constraint_values(job, points, factor=1.0, load_pf=constraint_layout.CONSTRAINT_LOAD_PF, resolution_s=RESOLUTION_S):
    """Every constraint arc at (clock slew, data slew) points, or at their first slews for a pulse width,
    every edge, keyed (group, slews..., edge). Every search starts from its kind's first seed."""
    thresholds = kit_thresholds()
    values = {}
    for arc in job.cell.constraint_arcs:
        own = arc_points(arc, points)
        seeds = {(edge, point): (None, FIRST_HALF_WIDTH_S) for edge in arc.edges for point in own}
        name = f"{arc.group}_x{factor:g}_{load_pf * 1e3:g}fF"
        with step_factor(factor):
            results = constraint.search(job, arc, own, seeds, thresholds, name, resolution_s=resolution_s,
                                        max_probes=MAX_PROBES, load_pf=load_pf)
        for point in own:
            for edge in arc.edges:
                values[(arc.group, *point, edge)] = results[point][edge]
    return values


# Judging
def changes(first, second, relative):
    """Change of every value from the second run to the first, as a share of the second or in seconds."""
    unmatched = sorted(set(first) ^ set(second), key=str)
    if unmatched:
        side = "second" if unmatched[0] in first else "first"
        raise ConvergenceError(f"no value for {unmatched[0]} in the {side} run")
    result = {}
    for key in first:
        a, b = first[key], second[key]
        if not (isinstance(a, float) and isinstance(b, float) and math.isfinite(a) and math.isfinite(b)):
            raise ConvergenceError(f"{key} is {a!r} against {b!r}, not two finite numbers")
        if relative:
            if b <= 0:
                raise ConvergenceError(f"{key} is {b!r} s, not a positive time")
            result[key] = (a - b) / b
        else:
            result[key] = a - b
    return result


def past_bounds(delay_changes, constraint_changes, resolution_s):
    """Keys of the delays and constraints whose change is past its bound or may be; slews are shown, not judged.

    Each search stops at a passing offset up to one resolution above its true boundary, so a change
    between two searches is known only to within one resolution, and it must clear the bound by that much."""
    misses = [key for key, change in delay_changes.items() if kind(key) in JUDGED_METRICS and abs(change) > DELAY_LIMIT]
    misses += [key for key, change in constraint_changes.items() if abs(change) + resolution_s > CONSTRAINT_LIMIT_S]
    return misses


def largest(changes_by_key, metrics=None):
    """Key of the largest change in size, among the given metrics (the key's last field) if named."""
    keys = [key for key in changes_by_key if metrics is None or kind(key) in metrics]
    if not keys:
        raise ConvergenceError("no change to rank")
    return max(keys, key=lambda key: abs(changes_by_key[key]))


# Tables
def print_delays(first, second, delay_changes, labels):
    print(f"{'slew_ns':>8} {'load_pf':>8} {'metric':<16} {labels[0]:>10} {labels[1]:>10} {'change_pct':>10}")
    for key in sorted(first):
        slew, load, metric = key
        print(f"{slew:8g} {load:8g} {metric:<16} {first[key] / PS:10.3f} {second[key] / PS:10.3f} "
              f"{100 * delay_changes[key]:+10.3f}")


def print_constraints(first, second, constraint_changes, labels):
    print(f"{'group':<16} {'clock_ns':>8} {'data_ns':>8} {'edge':<5} {labels[0]:>10} {labels[1]:>10} "
          f"{'change_ps':>10}")
    for key in sorted(first, key=str):
        group, *slews, edge = key
        clock_text = f"{slews[0]:8g}"
        data_text = f"{slews[1]:8g}" if len(slews) == 2 else f"{'-':>8}"
        print(f"{group:<16} {clock_text} {data_text} {edge:<5} {first[key] / PS:10.3f} "
              f"{second[key] / PS:10.3f} {constraint_changes[key] / PS:+10.3f}")


# Modes
def check(job, resolution_s=RESOLUTION_S, factor=1.0):
    """Both benches at a multiple of their largest step against half of it; 1 when a change is past its bound."""
    step_ps = factor * bench.MAX_STEP_S / PS
    print(f"{job.cell.full_name} at {job.corner}: largest step {step_ps:.4g} ps (bench) against {step_ps / 2:.4g} ps "
          f"(half); delay points at up to {delay_layout.FAST_EDGE_LOAD_PF * 1e3:g} fF run at half of each")
    runs = (("bench", factor), ("half", factor / 2))
    delays = {label: delay_values(job, scale) for label, scale in runs}
    constraints = {label: constraint_values(job, CONSTRAINT_POINTS, scale, resolution_s=resolution_s)
                   for label, scale in runs}

    delay_changes = changes(delays["bench"], delays["half"], relative=True)
    constraint_changes = changes(constraints["bench"], constraints["half"], relative=False)
    labels = ("bench_ps", "half_ps")
    print()
    print_delays(delays["bench"], delays["half"], delay_changes, labels)
    print()
    print(f"constraints at Q load {constraint_layout.CONSTRAINT_LOAD_PF * 1e3:g} fF, searches to "
          f"{resolution_s / PS:g} ps")
    print_constraints(constraints["bench"], constraints["half"], constraint_changes, labels)
    print()

    worst_delay = largest(delay_changes, JUDGED_METRICS)
    worst_slew = largest(delay_changes, set(delay.DELAY_METRICS) - set(JUDGED_METRICS))
    worst_constraint = largest(constraint_changes)
    print(f"largest delay change {100 * abs(delay_changes[worst_delay]):.3f}% at {worst_delay} "
          f"(bound {100 * DELAY_LIMIT:g}%)")
    print(f"largest slew change {100 * abs(delay_changes[worst_slew]):.3f}% at {worst_slew} (not judged)")
    print(f"largest constraint change {abs(constraint_changes[worst_constraint]) / PS:.3f} ps, within "
          f"{resolution_s / PS:g} ps, at {worst_constraint} (bound {CONSTRAINT_LIMIT_S / PS:g} ps)")
    misses = past_bounds(delay_changes, constraint_changes, resolution_s)
    for key in misses:
        print(f"past the bound or within the search resolution of it: {key}" if key in constraint_changes
              else f"past the bound: {key}")
    print("FAIL" if misses else "PASS")
    return 1 if misses else 0


def survey(job, factors):
    """The delay bench at several multiples of its largest step, each against the finest."""
    factors = sorted(factors)
    runs = {factor: delay_values(job, factor) for factor in factors}
    finest = runs[factors[0]]
    print(f"{job.cell.full_name} at {job.corner}: delay bench at multiples of its largest step, "
          f"changes against x{factors[0]:g}")
    print("largest time step")
    print(f"{'slew_ns':>8} {'load_pf':>8} " + " ".join(f"{'x' + format(f, 'g') + '_ps':>10}" for f in factors))
    for slew, load in DELAY_POINTS:
        steps = []
        for factor in factors:
            with step_factor(factor):
                steps.append(delay_layout.delay_max_step(load) / PS)
        print(f"{slew:8g} {load:8g} " + " ".join(f"{step:10.4g}" for step in steps))
    print()
    header = " ".join(f"{'x' + format(f, 'g') + '_ps':>10}" for f in factors)
    header += " " + " ".join(f"{'x' + format(f, 'g') + '_pct':>9}" for f in factors[1:])
    print(f"{'slew_ns':>8} {'load_pf':>8} {'metric':<16} {header}")
    relative = {factor: changes(runs[factor], finest, relative=True) for factor in factors[1:]}
    for key in sorted(finest):
        slew, load, metric = key
        line = " ".join(f"{runs[factor][key] / PS:10.3f}" for factor in factors)
        line += " " + " ".join(f"{100 * relative[factor][key]:+9.3f}" for factor in factors[1:])
        print(f"{slew:8g} {load:8g} {metric:<16} {line}")
    return 0


def load_table(job, load_pf, resolution_s=RESOLUTION_S):
    """Setup and hold with Q at the constraint bench's load against Q at load_pf."""
    base_pf = constraint_layout.CONSTRAINT_LOAD_PF
    base = constraint_values(job, LOAD_POINTS, load_pf=base_pf, resolution_s=resolution_s)
    loaded = constraint_values(job, LOAD_POINTS, load_pf=load_pf, resolution_s=resolution_s)
    moves = changes(loaded, base, relative=False)
    print(f"{job.cell.full_name} at {job.corner}: Q at {load_pf * 1e3:g} fF against {base_pf * 1e3:g} fF, "
          f"searches to {resolution_s / PS:g} ps")
    print_constraints(base, loaded, moves, (f"{base_pf * 1e3:g}fF_ps", f"{load_pf * 1e3:g}fF_ps"))
    worst = largest(moves)
    print(f"largest move {moves[worst] / PS:+.3f} ps at {worst}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rageflop.checks.convergence",
        description="Delay and constraint benches at their largest time step against half of it.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--build", default="build")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--factors", type=float, nargs="+", metavar="FACTOR",
                      help="instead, the delay bench at these multiples of its largest step, with no bound")
    mode.add_argument("--load", type=float, metavar="PF",
                      help="instead, setup and hold with Q at this load against the constraint load, with no bound")
    parser.add_argument("--step-factor", type=float, default=1.0, metavar="FACTOR",
                        help="check a multiple of the largest step against half of it (default %(default)g)")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_S / PS, metavar="PS",
                        help="resolution of the constraint searches (default %(default)g ps)")
    arguments = parser.parse_args(argv)
    if arguments.factors is not None and min(arguments.factors) <= 0:
        parser.error("step factors must be positive")
    if arguments.load is not None and arguments.load <= 0:
        parser.error("the load must be positive")
    if arguments.step_factor <= 0:
        parser.error("the step factor must be positive")
    if arguments.step_factor != 1.0 and (arguments.factors is not None or arguments.load is not None):
        parser.error("--step-factor applies to the check alone")
    if arguments.resolution <= 0:
        parser.error("the resolution must be positive")
    resolution_s = arguments.resolution * PS

    cell = cells.cell(arguments.cell)
    build = Path(arguments.build)
    if arguments.factors is not None:
        return survey(Job(cell, arguments.corner, build, "convergence_factors"), arguments.factors)
    if arguments.load is not None:
        return load_table(Job(cell, arguments.corner, build, "convergence_load"), arguments.load, resolution_s)
    return check(Job(cell, arguments.corner, build), resolution_s, arguments.step_factor)


if __name__ == "__main__":
    sys.exit(main())
