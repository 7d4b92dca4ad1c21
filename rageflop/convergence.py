"""Time-step convergence of the delay bench: each point at the bench's step and at half of it."""
import argparse
import sys
from pathlib import Path

from . import cells, characterize, decks, ngspice
from .stimulus import kit_thresholds

POINTS = [(0.01, 0.0005), (0.04, 0.002), (0.15, 0.008), (0.5, 0.03), (1.5, 0.12)]
METRICS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_LIMIT = 0.002


def run(cell_name, corner, build, halving):
    job = characterize.Job(cells.cell(cell_name), corner, Path(build))
    subcircuit, shifts = characterize.load_netlists(job)
    thresholds = kit_thresholds()
    results = {}
    saved = characterize.MAX_STEP_S
    try:
        for label, scale in (("bench", 1.0), ("half", 0.5 ** halving)):
            characterize.MAX_STEP_S = saved * scale
            points = [characterize.flop_delay_point(job, index, slew, load, thresholds)
                      for index, (slew, load) in enumerate(POINTS)]
            deck = decks.render("delay.sp.j2", **characterize.deck_context(job, "delay", subcircuit, shifts, points))
            expect = [f"p{index}.{metric}" for index in range(len(POINTS)) for metric in METRICS]
            results[label] = ngspice.run(deck, f"convergence_{label}", job.run_dir("convergence"), job.cache, expect)
    finally:
        characterize.MAX_STEP_S = saved
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rageflop.convergence")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    results = run(arguments.cell, arguments.corner, arguments.build, 1)
    worst_delay = 0.0
    print("slew_ns load_pf metric bench_ps half_ps change_pct")
    for index, (slew, load) in enumerate(POINTS):
        for metric in METRICS:
            bench = results["bench"][f"p{index}.{metric}"]
            half = results["half"][f"p{index}.{metric}"]
            change = 100 * (bench - half) / half
            if metric.startswith("cell_"):
                worst_delay = max(worst_delay, abs(change))
            print(f"{slew:g} {load:g} {metric} {bench * 1e12:.2f} {half * 1e12:.2f} {change:+.3f}")
    print(f"largest delay change {worst_delay:.3f}% (limit {100 * DELAY_LIMIT:g}%)")
    return 0 if worst_delay <= 100 * DELAY_LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
