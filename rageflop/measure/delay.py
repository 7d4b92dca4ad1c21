"""Clocked delay bench: clock-to-output delay and slew, supply energy and input charge."""
from ..ageing import corners
from ..spice import decks, ngspice
from . import bench, refine
from .bench import (LOADS_PF, NS, PF, REFINE_ROUNDS, SLEWS_NS, added_points, deck_context, jsonable, load_netlists,
                    start_grid)
from .stimulus import EDGES, Waveform

FAST_EDGE_LOAD_PF = 0.002
DELAY_METRICS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TOLERANCE = refine.Tolerance(relative=0.02, absolute=1e-12)


def settle_time(load_pf):
    """Room for the output to settle after a clock edge at the given load."""
    return 0.8 * NS + 22 * NS * load_pf


def flop_delay_point(job, index, slew_ns, load_pf, thresholds):
    """One transient: Q rises, Q falls, then a clock pulse and a D pulse with Q still."""
    cell = job.cell
    vdd = corners.VDD
    slew = slew_ns * NS
    ramps = [thresholds.ramp(slew, edge) for edge in EDGES]
    ramp = max(ramps)
    half = 2 * ramp + settle_time(load_pf) + 0.6 * NS
    first = ramp + 0.2 * NS

    clock = Waveform(0, vdd, thresholds)
    data = Waveform(0, vdd, thresholds)
    rises = [first + 2 * k * half for k in range(4)]
    clock_starts = {}
    for rise in rises:
        clock_starts[rise], _ = clock.edge(rise, 1, slew)
        clock_starts[rise + half], _ = clock.edge(rise + half, 0, slew)
    data_starts = {}
    for edge, time, value in (("rise", rises[0] + 1.5 * half, 1), ("fall", rises[1] + 1.5 * half, 0)):
        data_starts[edge], _ = data.edge(time, value, slew)
    stop = rises[3] + 2 * half + 0.5 * half

    output = cell.outputs[0].lower()
    clock_pin = cell.clock.lower()
    data_pin = "d"
    name = f"p{index}"
    lines = []

    # delay and slew of both Q edges
    clock_level = thresholds.input("rise") * vdd
    for edge, rise in (("rise", rises[1]), ("fall", rises[2])):
        start = clock_starts[rise]
        output_level = thresholds.output(edge) * vdd
        low, high = (share * vdd for share in thresholds.slew_band(edge))
        lines += [
            f"meas tran t_clock when v({clock_pin})={clock_level} rise=1 from={start:.6e}",
            f"meas tran t_output when v({output})={output_level} {edge}=1 from={start:.6e}",
            f"meas tran t_low when v({output})={low} {edge}=1 from={start:.6e}",
            f"meas tran t_high when v({output})={high} {edge}=1 from={start:.6e}",
            "let delay = t_output - t_clock",
            "let transition = abs(t_high - t_low)",
            f'echo "{name}.cell_{edge} = $&delay"',
            f'echo "{name}.{edge}_transition = $&transition"',
        ]

    # supply energy and input charge per event
    events = [("q_rise", rises[1]), ("q_fall", rises[2]), ("clock_rise", rises[3]),
              ("clock_fall", rises[3] + half)]
    for label, time in events:
        begin = clock_starts[time] - 0.02 * NS
        end = begin + half
        lines += energy_lines(name, label, begin, end, vdd)
        lines.append(f"meas tran charge_{label} integ i(v{clock_pin}) from={begin:.6e} to={end:.6e}")
        lines.append(f'echo "{name}.charge_{label} = $&charge_{label}"')
    for edge, start in data_starts.items():
        label = f"data_{edge}"
        begin = start - 0.02 * NS
        end = begin + thresholds.ramp(slew, edge) + 0.4 * NS
        lines += energy_lines(name, label, begin, end, vdd)
        lines.append(f"meas tran charge_{label} integ i(v{data_pin}) from={begin:.6e} to={end:.6e}")
        lines.append(f'echo "{name}.charge_{label} = $&charge_{label}"')
        lines.append(f'echo "{name}.window_{label} = {end - begin:.6e}"')
    lines.append(f'echo "{name}.window_clock = {half:.6e}"')

    return dict(
        name=name,
        pwl={clock_pin: clock.pwl(), data_pin: data.pwl()},
        loads={output: f"{load_pf * PF:.6e}"},
        step=f"{min(bench.MAX_STEP_S, min(ramps) / 10):.3e}",
        stop=f"{stop:.6e}",
        max_step=f"{delay_max_step(load_pf):.3e}",
        lines=lines,
    )


def delay_max_step(load_pf):
    """Output edges at the smallest loads take 20 ps, so they get half the step to hold their slews."""
    return bench.MAX_STEP_S / 2 if load_pf <= FAST_EDGE_LOAD_PF else bench.MAX_STEP_S


def energy_lines(name, label, begin, end, vdd):
    return [
        f"meas tran supply_{label} integ i(vvpwr) from={begin:.6e} to={end:.6e}",
        f"meas tran well_{label} integ i(vvpb) from={begin:.6e} to={end:.6e}",
        f"let energy_{label} = -{vdd} * (supply_{label} + well_{label})",
        f'echo "{name}.energy_{label} = $&energy_{label}"',
    ]


def delay_group(job, thresholds, fresh=None):
    """Clock-to-output tables on a grid refined until interpolation holds between points.

    fresh is the same group at the fresh corner; an aged corner starts from its grid."""
    slews_ns, loads_pf = start_grid(job, "delay", fresh, (SLEWS_NS, LOADS_PF))
    subcircuit, shifts = load_netlists(job)
    decks_run = []

    def measure(grid_points, predict, neighbours):
        points = [flop_delay_point(job, index, slew, load, thresholds)
                  for index, (slew, load) in enumerate(grid_points)]
        deck = decks.render("delay.sp.j2", **deck_context(job, "delay", subcircuit, shifts, points))
        name = f"delay_{len(decks_run)}"
        decks_run.append(name)
        expect = [f"{point['name']}.{metric}" for point in points for metric in DELAY_METRICS]
        values = ngspice.run(deck, name, job.run_dir("delay"), job.cache, expect)
        results = {}
        for point, grid_point in zip(points, grid_points):
            prefix = point["name"] + "."
            measured = {key[len(prefix):]: value for key, value in values.items() if key.startswith(prefix)}
            for metric in ("rise_transition", "fall_transition"):
                measured[metric] = thresholds.table_transition(measured[metric])
            results[grid_point] = measured
        return results

    refinement = refine.refine(measure, slews_ns, loads_pf, DELAY_METRICS, DELAY_TOLERANCE, REFINE_ROUNDS,
                               check=fresh is None)
    return dict(
        cell=job.cell.full_name, corner=job.corner, group="delay", decks=decks_run,
        index_1=refinement.axis_1, index_2=refinement.axis_2,
        added_1=added_points(refinement.axis_1, SLEWS_NS), added_2=added_points(refinement.axis_2, LOADS_PF),
        misses=jsonable(refinement.misses), residual=jsonable(refinement.residual),
        tables={metric: [[value / NS for value in row] for row in refinement.table(metric)] for metric in DELAY_METRICS},
        points=[dict(index_1=x1, index_2=x2, values=values) for (x1, x2), values in sorted(refinement.results.items())],
    )


