"""Probe layout of the constraint bench: the preset, the data and clock ramps, and the output tests."""
from .. import cells
from ..ageing import corners
from . import bench, history, logic
from .bench import LOADS_PF, NS, PF, SLEWS_NS
from .stimulus import Waveform

# a still output passes while its peak excursion stays under this share of the swing
STILL_SHARE = 0.10

# Q carries the smallest grid load during constraint searches
CONSTRAINT_LOAD_PF = LOADS_PF[0]

# Probe layout. The preset pulse that loads Q with the opposite value rises at the smallest grid
# slew, because a slow rise only lengthens every transient. Its fall keeps the table's clock slew,
# and the hold bench settles D at the table's data slew: with both fast, dfxtp_1's D-falling setup
# and hold moved by up to 0.49 ps.
PRESET_SLEW_NS = SLEWS_NS[0]
PRESET_START_S = 0.1e-9
# from the end of the preset's rise to the start of its fall
PRESET_HIGH_S = 0.5e-9
# D may move this long after the preset's rise has ended
PRESET_HOLD_S = 0.4e-9
# from the end of the preset's fall to the start of the measured clock edge, at least
PRESET_REST_S = 0.8e-9
DATA_GAP_S = 0.05e-9
# the relaxed setup edge and the failing end of a hold search end this long before the clock ramp starts
SETTLE_S = 0.9e-9
# Q is sampled this long after the clock ramp has ended. A setup's data ramp may run on past the end,
# but a hold or removal pin ramp ends at least this long before it.
WINDOW_S = 1.0e-9

# Under the error control a dfxtp_1 setup probe took 1,060 to 1,330 points whatever its length (reltol
# 1e-4, trtol 1), so a shorter probe keeps the fixed step. The dlxtn_2 setup at a 1.5 ns GATE_N slew and a 0.01 ns D slew holds 928 fixed
# steps and came out 0.236 ps from the convergence reference at the fixed step, so the switch sits below it.
FIXED_STEP_POINTS = 900

# A flop that its clear stores is probed twice: after a preset clock pulse under the clear, and with
# the clock held low from the operating point. The pulse leaves the stack node between dfrtp_4's
# master feedback and the clear's pull-down (a_639_47) at about 1 V, and a stopped clock lets it leak to
# 0 V. From 0 V it slows the master's clear at the clock edge, so removal grew by 60 to 140 ps, while
# recovery was up to 40 ps later after the pulse (searches at six grid points, fresh corner, 2026-12-20).
HELD = "_held"

# A node that floats before the measured edges is started at each rail by a switch to that rail,
# closed while the node floats and opened before the first measured edge. A latch's is closed from
# the operating point on. A flop's closes this long after its pins and preset clock have settled,
# because dfxtp_1's inner clock (a_27_47) was still at 1.27 V 0.11 ns after a 0.04 ns CLK fall had
# ended, and a switch closed then fought the master stage's pass device.
HISTORY_GAP_S = 0.3e-9
HISTORY_RAMP_S = 0.01e-9
HISTORY_ON_S = 0.1e-9
LATCH_HISTORY_ON_S = 0.03e-9


def ramp_pwl(initial, moves, vdd):
    """PWL text of a pin that starts at a level and makes the given (start, end, level) moves."""
    points = [f"0 {initial * vdd:g}"]
    level = initial
    for start, end, value in moves:
        if value != level:
            points.append(f"{start:.6e} {level * vdd:g} {end:.6e} {value * vdd:g}")
            level = value
    return " ".join(points)


def variant_key(arc, plan, history=""):
    """Name of a probe's results: its stored value, its side state where the arc has several, and
    its history."""
    return f"q{plan.stored}" + (f"s{plan.side}" if len(arc.sides) > 1 else "") + history


def output_tests(arc, plan, output, thresholds, vdd, history=""):
    """What a probe of one stored value and side state looks for at the output. A still output must
    keep its final level, which is the stored one except after a clock gate's pulse."""
    direction = "rise" if plan.final == 1 else "fall"
    if plan.final == 1:
        captured_test = f"> {(1 - cells.SETTLED_SHARE) * vdd:g}"
        peak, excursion, back_test = "min", f"{vdd:g} - output_peak", f"> {(1 - cells.SETTLED_SHARE) * vdd:g}"
    else:
        captured_test = f"< {cells.SETTLED_SHARE * vdd:g}"
        peak, excursion, back_test = "max", "output_peak", f"< {cells.SETTLED_SHARE * vdd:g}"
    label = f", {output} stored at {plan.stored}"
    if len(arc.sides) > 1:
        label += ", " + ", ".join(f"{pin} at {level}" for pin, level in plan.levels.items())
    if history == HELD:
        label += ", clock held low"
    return dict(stored=plan.stored, key=variant_key(arc, plan, history), criterion=plan.criterion, label=label,
                captured_test=captured_test, mid=f"{thresholds.output(direction) * vdd:g}", direction=direction,
                peak=peak, excursion=excursion, back_test=back_test)


def history_pwl(start, vdd):
    """Control of a history switch: closed from start (from the operating point where start is None)."""
    if start is None:
        return f"0 {vdd:g} {LATCH_HISTORY_ON_S:.6e} {vdd:g} {LATCH_HISTORY_ON_S + HISTORY_RAMP_S:.6e} 0"
    on = start + HISTORY_RAMP_S
    off = on + HISTORY_ON_S
    return f"0 0 {start:.6e} 0 {on:.6e} {vdd:g} {off:.6e} {vdd:g} {off + HISTORY_RAMP_S:.6e} 0"


def history_end(start):
    if start is None:
        return LATCH_HISTORY_ON_S + HISTORY_RAMP_S
    return start + 2 * HISTORY_RAMP_S + HISTORY_ON_S


def forced_variants(variant, islands, start, vdd):
    """The variant again with its floating islands started at every combination of rails, every net of
    an island at the same rail."""
    forced = []
    for combination in history.histories(islands) if islands else []:
        suffix = "f" + "".join(str(level) for _, level in combination)
        label = variant["label"] + ", " + ", ".join(f"{' and '.join(island)} from {level}"
                                                    for island, level in combination)
        controls = {history.source_name(node, level): history_pwl(start, vdd)
                    for island, level in combination for node in island}
        forced.append(dict(variant, key=variant["key"] + suffix, label=label, forced=True, history=controls,
                           base_key=variant["key"]))
    return forced


def history_sources(nodes):
    """(control source, node, rail) of every switch that the nodes need."""
    return [(history.source_name(node, level), node, "vpwr" if level else "vgnd") for node in nodes for level in (0, 1)]


def fixed_step_probe(stop):
    """A probe keeps the fixed step where its whole transient holds at most FIXED_STEP_POINTS of it.
    The choice is made at the benches' own step, so that a finer run keeps it."""
    return stop / bench.MAX_STEP_S <= FIXED_STEP_POINTS


def point_fields(job, name, label, criterion, load_pf, stop, ramps, window_start, fixed_step=False):
    output = job.cell.outputs[0].lower()
    precision = bench.PRECISION
    fixed = fixed_step or fixed_step_probe(stop)
    max_step = precision.fixed_step() if fixed else precision.window_step(stop - window_start)
    return dict(
        name=name, label=label, criterion=criterion, floor=False,
        options=precision.tolerances("fixed" if fixed else "probe"),
        loads={output: f"{load_pf * PF:.6e}"},
        step=f"{min([max_step] + [ramp / 10 for ramp in ramps]):.3e}",
        stop=f"{stop:.6e}",
        end=f"{stop - 1e-12:.6e}",
        max_step=f"{max_step:.3e}",
        output=output,
        still_limit=f"{STILL_SHARE * corners.VDD:g}",
        history_sources=[],
    )


def clocked_point(job, arc, edge, index, clock_slew_ns, data_slew_ns, thresholds, center, half_width,
                  load_pf=CONSTRAINT_LOAD_PF, floating=None, fixed_step=False):
    """Probe layout for one search of a pin against the rising edge of the cell's clock or enable.

    x is the time from the pin edge's input-threshold crossing to the related edge's, positive for
    the pin first in a setup or recovery search and for the pin last in a hold or removal search.
    floating (a history.Floating) adds the rail histories of the islands that float before the edges."""
    cell = job.cell
    vdd = corners.VDD
    plans = logic.clocked_plans(cell, arc, edge)
    flop = cell.state["kind"] == "ff"
    old, new = logic.edge_levels(edge)
    clock_slew = clock_slew_ns * NS
    rise_ramp, rise_lead = thresholds.placement(clock_slew, "rise")
    fall_ramp, fall_lead = thresholds.placement(clock_slew, "fall")
    rise_trail = rise_ramp - rise_lead
    rd, lead = thresholds.placement(data_slew_ns * NS, edge)
    trail = rd - lead
    preset = PRESET_SLEW_NS * NS
    preset_rise, preset_lead = thresholds.placement(preset, "rise")

    # A flop stores its value at a preset clock pulse, and the pins move after it: the pin under test
    # at the table's data slew, the other inputs at the preset slew. A latch stores it while open, with
    # every input at its measured level from the start.
    # floating islands of each stored value, after the preset pulse or with the clock held low
    islands_of = {}
    for number, plan in enumerate(plans):
        for held_low in (False, True) if flop and logic.cleared(cell, plan.load) else (False,):
            islands_of[(number, held_low)] = floating.clocked(arc, plan, edge, held_low) if floating else ()
    forcing = any(islands_of.values())

    clock = Waveform(0, vdd, thresholds)
    history_start = None
    if flop:
        fall_start = PRESET_START_S + preset_rise + PRESET_HIGH_S
        after_init = PRESET_START_S + preset_rise + PRESET_HOLD_S
        data_start = after_init + rd + DATA_GAP_S
        if forcing:
            moves = [thresholds.ramp(preset, "rise"), thresholds.ramp(preset, "fall"), rd]
            history_start = max(after_init + max(moves), fall_start + fall_ramp) + HISTORY_GAP_S
            data_start = max(data_start, history_end(history_start) + DATA_GAP_S)
        clock_start = max(data_start + rd + SETTLE_S, fall_start + fall_ramp + PRESET_REST_S)
        clock.edge(PRESET_START_S + preset_lead, 1, preset)
        clock.edge(fall_start + fall_lead, 0, clock_slew)
    else:
        data_start = PRESET_START_S
        if forcing and history_end(None) + DATA_GAP_S > data_start:
            raise history.HistoryError(f"{cell.full_name}: a latch's history switch opens after its first edge")
        clock_start = data_start + rd + SETTLE_S
    clock_time = clock_start + rise_lead
    clock.edge(clock_time, 1, clock_slew)
    held = Waveform(0, vdd, thresholds)
    held.edge(clock_time, 1, clock_slew)
    stop = clock_time + rise_trail + WINDOW_S
    last_start = stop - DATA_GAP_S

    before = arc.kind in logic.BEFORE
    if before:
        lets = [f"let t_1 = {clock_time:.6e} - x - {lead:.6e}", f"let t_2 = {clock_time:.6e} - x + {trail:.6e}"]
        x_max = clock_time - lead - data_start
        x_min = clock_time - lead - last_start
        pin_time = f"({clock_time:.6e} - x)"
    else:
        lets = [f"let t_1 = {clock_time:.6e} + x - {lead:.6e}", f"let t_2 = {clock_time:.6e} + x + {trail:.6e}"]
        x_min = data_start + lead - clock_time
        x_max = last_start + lead - clock_time
        pin_time = f"({clock_time:.6e} + x)"
        # A pin that moves after the clock can move the output late in its own ramp (dfrtp_4 removal at
        # 0.75 ns RESET_B slew: Q rose 0.11 ns after the ramp ended), so the window holds the latest
        # ramp and the window after it.
        stop = last_start + rd + WINDOW_S

    variants, forced_variants_of = [], []
    for number, plan in enumerate(plans):
        fixed = {cell.clock.lower(): clock.pwl()}
        if flop:
            initial = plan.load[arc.pin]
            settle = [(after_init, after_init + rd, old)]
            for pin, level in plan.levels.items():
                preset_ramp = thresholds.ramp(preset, "rise" if level > plan.load[pin] else "fall")
                fixed[pin.lower()] = ramp_pwl(plan.load[pin], [(after_init, after_init + preset_ramp, level)], vdd)
        else:
            initial, settle = old, []
            fixed.update({pin.lower(): f"0 {level * vdd:g}" for pin, level in plan.levels.items()})
        data_pwl = ramp_pwl(initial, settle, vdd) + f" $&t_1 {old * vdd:g} $&t_2 {new * vdd:g}"
        kept = [""] + ([HELD] if flop and logic.cleared(cell, plan.load) else [])
        for kind in kept:
            clocked = dict(fixed, **{cell.clock.lower(): held.pwl()}) if kind == HELD else fixed
            variant = dict(output_tests(arc, plan, cell.outputs[0], thresholds, vdd, kind),
                           fixed_pwl=clocked, data_pwl=data_pwl, forced=False, history={})
            variants.append(variant)
            forced_variants_of.append((variant, islands_of[(number, kind == HELD)]))
    for variant, islands in forced_variants_of:
        variants += forced_variants(variant, islands, history_start, vdd)
    # A setup or recovery probe's relaxed pin edge comes long before the clock and clears the history
    # (all sixteen edfxtp_1 DE-setup histories came within 0.03 ps of the own relaxed delay), so a
    # history probe keeps its base probe's relaxed delay. A hold or removal pin moves after the clock,
    # and a history moved the edfxtp_1 D-hold relaxed delay by 7.3%, so there each measures its own.
    position = {variant["key"]: number for number, variant in enumerate(variants)}
    for variant in variants:
        if variant["forced"] and before:
            variant["relaxed_from"] = position[variant["base_key"]]

    # A latch times its capture from the pin's own edge, since Q follows D while the latch is open.
    # The output of a flop or clock gate can only move at the related edge.
    latch = cell.state["kind"] == "latch"
    criterion = arc.criteria[edge]
    label = (f"{cell.full_name} {arc.pin} {arc.kind} {edge} at {arc.related_pin} slew {clock_slew_ns} ns, "
             f"{arc.pin} slew {data_slew_ns} ns, corner {job.corner}")
    window_start = data_start if latch else clock_start
    point = point_fields(job, f"{arc.kind}_{edge}.p{index}", label, criterion, load_pf, stop,
                         [rise_ramp, fall_ramp, rd], window_start, fixed_step)
    point.update(
        variants=variants,
        data_pin=arc.pin.lower(),
        data_lets=lets,
        delay_from=f"{window_start:.6e}",
        reference=pin_time if latch and before else f"{clock_time:.6e}",
        window_start=f"{window_start:.6e}",
        clock_start=f"{clock_start:.6e}",
        clock_time=f"{clock_time:.6e}",
        relaxed_x=f"{x_max:.6e}",
        x_min=f"{x_min:.6e}",
        x_max=f"{x_max:.6e}",
        center=center if isinstance(center, str) else f"{center:.6e}",
        half_width=f"{half_width:.6e}",
        history_sources=history_sources(sorted({node for islands in islands_of.values()
                                                for island in islands for node in island})),
        edge=edge,
    )
    return point


def width_point(job, arc, edge, index, slew_ns, thresholds, center, half_width, load_pf=CONSTRAINT_LOAD_PF):
    """Probe layout for one pulse-width search: rise is a high pulse, fall a low one.

    x is the time between the input-threshold crossings of the pulse's two edges. A pulse is always
    full swing, so x starts where the second ramp starts as the first one ends, and where the shortest
    such pulse passes, it is the result."""
    cell = job.cell
    vdd = corners.VDD
    plans = logic.width_plans(cell, arc, edge)
    kind = cell.state["kind"]
    base = 0 if edge == "rise" else 1
    first, second = ("rise", "fall") if base == 0 else ("fall", "rise")
    slew = slew_ns * NS
    ramp_1, lead_1 = thresholds.placement(slew, first)
    ramp_2, lead_2 = thresholds.placement(slew, second)
    preset = PRESET_SLEW_NS * NS
    preset_rise, preset_lead = thresholds.placement(preset, "rise")
    preset_fall = thresholds.ramp(preset, "fall")
    rise_end = PRESET_START_S + preset_rise
    after_init = rise_end + PRESET_HOLD_S
    moves_end = after_init + max(preset_rise, preset_fall)

    # The clock or enable stores the value with a fast rise. A flop's clock then falls at the pulse's
    # slew before a high pulse, or falls fast before a pulse on the clear pin; the low pulse of a
    # clock or enable starts from the level that the rise left.
    loader = Waveform(0, vdd, thresholds)
    loader.edge(PRESET_START_S + preset_lead, 1, preset)
    on_clock = arc.pin == cell.clock
    if kind == "ff" and not (on_clock and base == 1):
        fall_slew = slew if on_clock else preset
        fall_ramp, fall_lead = thresholds.placement(fall_slew, "fall")
        fall_start = rise_end + PRESET_HIGH_S
        loader.edge(fall_start + fall_lead, 0, fall_slew)
        first_start = max(fall_start + fall_ramp + PRESET_REST_S, moves_end + SETTLE_S)
    else:
        first_start = max(rise_end + PRESET_HIGH_S, moves_end + SETTLE_S)
    first_time = first_start + lead_1

    x_min = (ramp_1 - lead_1) + lead_2
    x_max = x_min + WINDOW_S
    stop = first_time + x_max + (ramp_2 - lead_2) + WINDOW_S
    lets = [f"let t_1 = {first_time:.6e} + x - {lead_2:.6e}",
            f"let t_2 = {first_time:.6e} + x + {ramp_2 - lead_2:.6e}"]
    if on_clock:
        pulsed = loader
    else:
        pulsed = Waveform(base, vdd, thresholds)
    pulsed.edge(first_time, 1 - base, slew)
    data_pwl = pulsed.pwl() + f" $&t_1 {(1 - base) * vdd:g} $&t_2 {base * vdd:g}"

    variants = []
    for plan in plans:
        fixed = {} if on_clock else {cell.clock.lower(): loader.pwl()}
        for pin, level in plan.levels.items():
            if pin == cell.clock:
                continue
            preset_ramp = thresholds.ramp(preset, "rise" if level > plan.load[pin] else "fall")
            fixed[pin.lower()] = ramp_pwl(plan.load[pin], [(after_init, after_init + preset_ramp, level)], vdd)
        variant = dict(output_tests(arc, plan, cell.outputs[0], thresholds, vdd), fixed_pwl=fixed, data_pwl=data_pwl,
                       forced=False, history={})
        # an output that moved at the first edge must keep its new level from the second one on
        if plan.criterion == cells.STILL:
            variant["window_from"] = f"({first_time:.6e} + x)"
        variants.append(variant)

    # The output moves after the clock's rise in a flop and a clock gate, and after the first edge of
    # a pulse on a clear pin or a latch enable.
    from_second = kind in ("ff", "clock_gate") and on_clock and base == 1
    label = f"{cell.full_name} {arc.pin} {'high' if base == 0 else 'low'} pulse at {slew_ns} ns slew, corner {job.corner}"
    point = point_fields(job, f"width_{edge}.p{index}", label, arc.criteria[edge], load_pf, stop,
                         [ramp_1, ramp_2], first_start)
    point.update(
        floor=True,
        variants=variants,
        data_pin=arc.pin.lower(),
        data_lets=lets,
        delay_from=f"{first_start:.6e}",
        reference=f"({first_time:.6e} + x)" if from_second else f"{first_time:.6e}",
        window_start=f"{first_start:.6e}",
        clock_start=f"{first_start:.6e}",
        clock_time=f"{first_time:.6e}",
        relaxed_x=f"{x_max:.6e}",
        x_min=f"{x_min:.6e}",
        x_max=f"{x_max:.6e}",
        center=center if isinstance(center, str) else f"{center:.6e}",
        half_width=f"{half_width:.6e}",
    )
    return point


def constraint_point(job, arc, edge, index, point, thresholds, center, half_width, load_pf=CONSTRAINT_LOAD_PF,
                     floating=None, fixed_step=False):
    """The layout of a search at a table point: (related slew, pin slew), or (slew,) for a pulse width."""
    if arc.kind == "width":
        return width_point(job, arc, edge, index, point[0], thresholds, center, half_width, load_pf)
    return clocked_point(job, arc, edge, index, point[0], point[1], thresholds, center, half_width, load_pf,
                         floating, fixed_step)
