import shutil

import pytest

from rageflop import cells
from rageflop.measure import bench, constraint, constraint_layout, logic
from rageflop.measure.stimulus import Thresholds
from rageflop.spice import decks, ngspice
from tests.conftest import FIXTURES

NS = 1e-9
PS = 1e-12
VDD = 1.8
SIX_CELLS = ["dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "dlclkp_2"]


def setup_point(job, change=None):
    """The setup search of D rising at 0.04 ns slews, with a field of the probe layout changed."""
    point = constraint_layout.clocked_point(job, job.cell.constraint_arc("setup_D"), "rise", 0, 0.04, 0.04, Thresholds(),
                                     0.1 * NS, 20e-12)
    point["store"] = "found_rise_0"
    point.update(change or {})
    return point


def setup_deck(job, change, max_probes=constraint.MAX_PROBES):
    return constraint.search_deck(job, "setup", [setup_point(job, change)], max_probes=max_probes)


def probe_deck(job, point, offsets):
    """Single probes of a laid-out point, one at each offset and stored value."""
    point = dict(point, offsets=[f"{offset:.6e}" for offset in offsets])
    subcircuit, shifts = bench.load_netlists(job)
    context = bench.deck_context(job, "probes", subcircuit, shifts, [point], tolerance_set="probe")
    context.update(time_names=["t_1", "t_2"])
    return decks.render("probes.sp.j2", **context)


def run(job, deck, name):
    return ngspice.run(deck, name, job.build / "runs", job.cache, ["setup_rise.p0.value"])


# No pass is possible when the data edge may come at most 50 ps before the clock, and a data edge
# 0.5 ns after the clock is never captured.
@pytest.mark.ngspice
@pytest.mark.parametrize("change, max_probes, message", [
    ({"x_max": "5.0e-11"}, constraint.MAX_PROBES, "bracket not verified, no pass"),
    ({"x_min": "2.0e-10", "center": "3.0e-10"}, constraint.MAX_PROBES, "bracket not verified, no failure"),
    ({"relaxed_x": "-5.0e-10"}, constraint.MAX_PROBES, "no capture at the relaxed offset"),
    ({}, 3, "no result in 3 probes"),
], ids=["no_pass", "no_failure", "no_relaxed", "few_probes"])
def test_search_that_cannot_close_fails(job, change, max_probes, message):
    deck = setup_deck(job, change, max_probes)
    with pytest.raises(ngspice.NgspiceError, match=message):
        run(job, deck, "search")


@pytest.mark.ngspice
def test_search_closes_and_passes_at_its_result(job):
    names = ["setup_rise.p0.value", "setup_rise.p0.relaxed_q0"]
    values = ngspice.run(setup_deck(job, {}), "closes", job.build / "runs", job.cache, names)
    found = values["setup_rise.p0.value"]
    assert 0 < found < 0.5 * NS

    point = setup_point(job)
    offsets = [float(point["relaxed_x"]), found, found - constraint.SEARCH_RESOLUTION_S]
    names = [f"setup_rise.p0.o{index}.q0.{item}" for index in range(3) for item in ("captured", "delay")]
    probes = ngspice.run(probe_deck(job, point, offsets), "probes", job.build / "runs", job.cache, names)
    relaxed = probes["setup_rise.p0.o0.q0.delay"]
    limit = relaxed * (1 + cells.PUSHOUT_LIMIT)
    assert probes["setup_rise.p0.o0.q0.captured"] == 1
    assert relaxed == pytest.approx(values["setup_rise.p0.relaxed_q0"], rel=1e-6)

    # at the result: captured within the pushout limit
    assert probes["setup_rise.p0.o1.q0.captured"] == 1
    assert probes["setup_rise.p0.o1.q0.delay"] <= limit

    # one search resolution earlier: not captured, or captured late
    assert probes["setup_rise.p0.o2.q0.captured"] == 0 or probes["setup_rise.p0.o2.q0.delay"] > limit


# A high clock pulse of dfxtp_1 at 0.01 ns slew: the searched width captures both stored values within
# the pushout limit, and a pulse one search resolution shorter fails for at least one of them.
@pytest.mark.ngspice
def test_pulse_width_search_passes_at_its_result_and_fails_just_short_of_it(job):
    arc = job.cell.constraint_arc("width_CLK")
    point = constraint_layout.width_point(job, arc, "rise", 0, 0.01, Thresholds(), 0.16 * NS, 5 * PS)
    point["store"] = "found_rise_0"
    expect = ["width_rise.p0.value", "width_rise.p0.relaxed_q0", "width_rise.p0.relaxed_q1"]
    values = ngspice.run(constraint.search_deck(job, "width", [point]), "width", job.build / "runs", job.cache,
                         expect)
    found = values["width_rise.p0.value"]
    assert float(point["x_min"]) < found < 0.3 * NS

    offsets = [found, found - constraint.SEARCH_RESOLUTION_S]
    names = [f"width_rise.p0.o{index}.q{stored}.{item}" for index in range(2) for stored in (0, 1)
             for item in ("captured", "delay")]
    probes = ngspice.run(probe_deck(job, point, offsets), "width_probes", job.build / "runs", job.cache, names)
    limits = {stored: values[f"width_rise.p0.relaxed_q{stored}"] * (1 + cells.PUSHOUT_LIMIT) for stored in (0, 1)}
    for stored in (0, 1):
        assert probes[f"width_rise.p0.o0.q{stored}.captured"] == 1
        assert probes[f"width_rise.p0.o0.q{stored}.delay"] <= limits[stored]
    assert any(probes[f"width_rise.p0.o1.q{stored}.captured"] == 0
               or probes[f"width_rise.p0.o1.q{stored}.delay"] > limits[stored] for stored in (0, 1))


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("clock_slew, data_slew", [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)])
def test_offset_range_holds_every_table_value(job, kind, clock_slew, data_slew):
    # dfxtp_1 tables span -0.57 ns (aged hold, D falling at 1.5 ns) to +0.76 ns (aged setup, D falling)
    point = constraint_layout.clocked_point(job, job.cell.constraint_arc(f"{kind}_D"), "fall", 0, clock_slew, data_slew,
                                     Thresholds(), 0.0, 5e-12)
    assert float(point["x_min"]) < -0.6 * NS
    assert float(point["x_max"]) > 0.9 * NS
    assert float(point["relaxed_x"]) == float(point["x_max"])


def ramps(pwl):
    """(start, end, rising) of every ramp of a PWL source, up to the points that the search moves."""
    numbers = [float(word) for word in pwl.split(" $&")[0].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    return [(t0, t1, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def level_at(pwl, time):
    """The level of a fixed PWL source at a time after its last ramp, or at the time of a flat stretch."""
    numbers = [float(word) for word in pwl.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    value = points[0][1]
    for t, v in points:
        if t <= time:
            value = v
    return round(value / VDD)


def data_ramp(point, x):
    """Start and end of the measured data ramp at offset x."""
    times = []
    for line in point["data_lets"]:
        expression = line.split("=", 1)[1].replace("x", f"({x!r})")
        times.append(eval(expression))
    return times


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("clock_slew, data_slew", [(0.01, 0.01), (0.04, 1.5), (1.5, 0.04), (1.5, 1.5)])
def test_probe_layout(job, kind, clock_slew, data_slew):
    thresholds = Thresholds()
    point = constraint_layout.clocked_point(job, job.cell.constraint_arc(f"{kind}_D"), "rise", 0, clock_slew, data_slew,
                                     thresholds, 0.0, 1e-12)
    variant, = point["variants"]
    preset_rise, preset_fall, measured = ramps(variant["fixed_pwl"]["clk"])
    clock_ramp = clock_slew * NS / 0.6
    stop = float(point["stop"])

    # the preset rises at the smallest grid slew and falls at the table's, as the measured edge rises
    assert preset_rise[2] and not preset_fall[2] and measured[2]
    assert preset_rise[1] - preset_rise[0] == pytest.approx(constraint_layout.PRESET_SLEW_NS * NS / 0.6, rel=1e-6)
    assert preset_fall[1] - preset_fall[0] == pytest.approx(clock_ramp, rel=1e-6)
    assert measured[1] - measured[0] == pytest.approx(clock_ramp, rel=1e-6)
    assert preset_fall[0] - preset_rise[1] == pytest.approx(constraint_layout.PRESET_HIGH_S, rel=1e-6)
    assert measured[0] - preset_fall[1] >= constraint_layout.PRESET_REST_S * (1 - 1e-6)
    assert float(point["clock_start"]) == pytest.approx(measured[0], rel=1e-6)

    # Q is sampled the window after the clock ramp, or after the latest hold edge
    late = float(point["x_min" if kind == "setup" else "x_max"])
    late_start, late_end = data_ramp(point, late)
    if kind == "setup":
        assert stop == pytest.approx(measured[1] + constraint_layout.WINDOW_S, rel=1e-6)
    else:
        assert stop == pytest.approx(late_end + constraint_layout.WINDOW_S, rel=1e-6)

    # the data edge moves only once Q has loaded, and at the relaxed setup or the failing hold end it
    # ends at least the settling time before the clock ramp starts, exactly that where the data
    # edges and not the preset's rest set the clock edge
    early = float(point["x_max" if kind == "setup" else "x_min"])
    start, end = data_ramp(point, early)
    assert start >= preset_rise[1] + constraint_layout.PRESET_HOLD_S
    assert measured[0] - end >= constraint_layout.SETTLE_S * (1 - 1e-6)
    if measured[0] - preset_fall[1] > constraint_layout.PRESET_REST_S * (1 + 1e-6):
        assert measured[0] - end == pytest.approx(constraint_layout.SETTLE_S, rel=1e-6)

    # the hold bench settles D at the table's slew before its data edge may start
    if kind == "hold":
        settle = [float(word) for word in variant["data_pwl"].split()[:6]]
        assert settle[2] == pytest.approx(preset_rise[1] + constraint_layout.PRESET_HOLD_S, rel=1e-6)
        assert settle[4] - settle[2] == pytest.approx(data_slew * NS / 0.6, rel=1e-6)
        assert start >= settle[4]

    # the latest data edge starts the window after the clock ramp, less the gap, to fail a setup
    # search or relax a hold one
    assert late_start == pytest.approx(measured[1] + constraint_layout.WINDOW_S - constraint_layout.DATA_GAP_S,
                                       rel=1e-6)


def test_probe_at_the_largest_slews_runs_ten_nanoseconds(job):
    # the layout that this figure came from ran 17 ns; see Benchmarks, Constraint searches
    point = constraint_layout.clocked_point(job, job.cell.constraint_arc("setup_D"), "fall", 0, 1.5, 1.5, Thresholds(),
                                     0.0, 1e-12)
    assert float(point["stop"]) == pytest.approx(9.967 * NS, abs=0.001 * NS)


# A probe keeps the fixed step up to 900 of its steps and runs under the error control past that.
@pytest.mark.parametrize("points, fixed", [(900, True), (900.01, False)])
def test_step_rule_either_side_of_its_switch(points, fixed):
    assert constraint_layout.fixed_step_probe(points * bench.MAX_STEP_S) is fixed


@pytest.mark.parametrize("slews, fixed", [((0.01, 0.01), True), ((1.5, 1.5), False)])
@pytest.mark.parametrize("step", [1.0, 0.25])
def test_short_probe_keeps_the_fixed_step_and_a_long_one_guards_its_window(job, slews, fixed, step):
    arc = job.cell.constraint_arc("setup_D")
    with bench.precision(step, 0.1 if step < 1 else 1.0):
        point = constraint_layout.clocked_point(job, arc, "rise", 0, *slews, Thresholds(), 0.0, 1e-12)
    stop, start = float(point["stop"]), float(point["window_start"])
    assert (stop / bench.MAX_STEP_S <= 900) is fixed
    if fixed:
        assert point["options"].startswith("reltol=0.0001 ")
        assert float(point["max_step"]) == pytest.approx(bench.MAX_STEP_S * step, rel=1e-3)
        assert ("trtol=7 " if step == 1 else "trtol=0.7 ") in point["options"]
    else:
        assert point["options"].startswith("reltol=2e-05 ")
        assert float(point["max_step"]) == pytest.approx((stop - start) / 50 * step, rel=1e-3)
        assert ("trtol=1 " if step == 1 else "trtol=0.1 ") in point["options"]


def test_search_deck_sets_each_point_tolerances(job):
    arc = job.cell.constraint_arc("setup_D")
    order = [(0.01, 0.01), (1.5, 1.5)]
    points = [constraint_layout.constraint_point(job, arc, "rise", index, point, Thresholds(), 0.0, 1e-12)
              for index, point in enumerate(order)]
    for index, point in enumerate(points):
        point["store"] = f"found_{index}"
    assert points[0]["options"] != points[1]["options"]
    lines = [line.strip() for line in constraint.search_deck(job, "setup", points).splitlines()]
    for point in points:
        header = lines.index(f"* {point['name']}: {point['label']}")
        own = lines[header:]
        trans = [index for index, line in enumerate(own) if line.startswith("tran ")]
        assert own[trans[0]] == f"tran {point['step']} {point['stop']} 0 {point['max_step']}"
        assert all(own[index - 1] == f"option {point['options']}" for index in trans[:2])


# Probe layouts of every arc of the six cells: the stored state first, the side levels held through
# the measured edges, and the edges in their order. Pins are checked against the cell's own function.

CLEAR_STORED = [("dfrtp_4", "recovery_RESET_B"), ("dfrtp_4", "removal_RESET_B")]


def arcs_of_every_cell():
    return [(name, arc.group, edge) for name in SIX_CELLS for arc in cells.cell(name).constraint_arcs
            for edge in arc.edges]


def layout(tmp_path, name, group, edge, slews):
    job = bench.Job(cells.cell(name), "tt_025C_1v80", tmp_path)
    arc = job.cell.constraint_arc(group)
    point = constraint_layout.constraint_point(job, arc, edge, 0, slews, Thresholds(), 0.0, 1e-12)
    return job.cell, arc, point


def measured_edges(cell, arc, point, x):
    """(threshold time, pin, rising) of the measured edges at offset x, earliest first."""
    first_time = float(point["clock_time"])
    if arc.kind == "width":
        second_time = first_time + x
        base = 0 if "rise" in point["name"] else 1
        return [(first_time, arc.pin, base == 0), (second_time, arc.pin, base == 1)]
    rising = point["name"].startswith(f"{arc.kind}_rise")
    pin_time = first_time - x if arc.kind in logic.BEFORE else first_time + x
    return sorted([(first_time, cell.clock, True), (pin_time, arc.pin, rising)])


@pytest.mark.parametrize("name, group, edge", arcs_of_every_cell())
@pytest.mark.parametrize("slews", ["fast", "slow"])
def test_every_arc_stores_its_state_first_and_holds_its_side(tmp_path, name, group, edge, slews):
    values = (0.01,) if slews == "fast" else (1.5,)
    cell, arc, point = layout(tmp_path, name, group, edge, values if group.startswith("width") else values * 2)
    window = float(point["clock_start"])
    stop = float(point["stop"])
    assert float(point["x_min"]) < float(point["x_max"]) == float(point["relaxed_x"])
    held = [variant for variant in point["variants"] if variant["key"].endswith(constraint_layout.HELD)]
    several = len(arc.sides) > 1 or any(cells.TOGGLE in side.values() for side in arc.sides)
    assert len(point["variants"]) - len(held) == (2 if several else 1)
    # a flop that its clear stores is probed once more with the clock held low
    assert len(held) == (1 if (name, group) in CLEAR_STORED else 0)

    for variant in point["variants"]:
        stored = variant["stored"]
        fixed = variant["fixed_pwl"]

        # every other input holds the levels of one side state from the window's start to the end
        holding = []
        for side in (logic.resolved(side, stored) for side in arc.sides):
            pins = [pin for pin in cell.inputs if pin not in (arc.pin, cell.clock) and pin in side]
            if all(level_at(fixed[pin.lower()], window) == side[pin] for pin in pins):
                holding.append(side)
            for pin in pins:
                source = fixed[pin.lower()]
                assert all(end <= window - constraint_layout.SETTLE_S * (1 - 1e-6)
                           for _, end, _ in ramps(source)), pin
        assert len(holding) == 1

        # the state element stores its value before the window: a flop's preset pulse captures it
        # from the levels that it sees, and a latch holds what it passes while open
        clock = fixed.get(cell.clock.lower()) or variant["data_pwl"]
        loading = [ramp for ramp in ramps(clock) if ramp[1] < window]
        levels = {pin.upper(): level_at(source, loading[0][1] if loading else 0.0)
                  for pin, source in fixed.items() if pin != cell.clock.lower()}
        levels[arc.pin] = level_at(variant["data_pwl"].split(" $&")[0], loading[0][1] if loading else 0.0)
        if variant in held:
            assert not loading, "the clear stores the value with the clock low from the start"
            assert logic.cleared(cell, levels)
            assert logic.flop_capture(cell, levels, None) == stored
        elif cell.state["kind"] == "ff":
            assert loading and loading[0][2], "a flop stores its value with a rising preset edge"
            assert logic.flop_capture(cell, levels, None) == stored
        else:
            assert logic.transparent_output(cell, levels) == (stored if cell.state["kind"] == "latch" else 0)

        # The pass leaves the final level: the other one for a capture, the stored one for a still
        # output. After a clock gate's low pulse, GCLK must keep the low level that the first edge gave
        # it from the second edge on.
        criterion = variant["criterion"]
        if criterion == cells.CAPTURE:
            assert variant["direction"] == ("rise" if stored == 0 else "fall")
        elif arc.kind == "width":
            assert (name, stored) == ("dlclkp_2", 1)
            assert variant["excursion"] == "output_peak"
            assert variant["window_from"] == f"({point['clock_time']} + x)"
        else:
            assert variant["excursion"] == ("output_peak" if stored == 0 else f"{VDD:g} - output_peak")
            assert point["window_start"] in (point["clock_start"], f"{constraint_layout.PRESET_START_S:.6e}")
        assert criterion == arc.criteria[edge] or arc.kind == "width"

    # the side pins have moved before the measured pin may move, and the pulse's edges keep their order
    side_ends = [end for variant in point["variants"] for pin, source in variant["fixed_pwl"].items()
                 if pin != cell.clock.lower() for _, end, _ in ramps(source)]
    for x in (float(point["x_min"]), float(point["x_max"])):
        start, end = data_ramp(point, x)
        assert start > max(side_ends, default=0.0)
        assert start < stop
        # a pin that moves after the related edge ends its ramp at least the window before the end
        if arc.kind in logic.AFTER + ("width",):
            assert end + constraint_layout.WINDOW_S <= stop * (1 + 1e-6)
        if arc.kind == "width":
            first, second = measured_edges(cell, arc, point, x)
            assert first[0] < second[0] and first[2] != second[2]
            # the shortest pulse is full swing: its second ramp starts as the first one ends
            first_end = ramps(point["variants"][0]["data_pwl"])[-1][1]
            assert start >= first_end * (1 - 1e-6)
            if x == float(point["x_min"]):
                assert start == pytest.approx(first_end, rel=1e-6)


@pytest.mark.parametrize("name, group, edge, pin, times", [
    # dfxtp_1 high pulse: preset rise, preset fall, then the pulse; the capture is timed from its rise
    ("dfxtp_1", "width_CLK", "rise", "clk", "first"),
    # a low pulse of the flop's clock captures at its second edge, the rise
    ("dfxtp_1", "width_CLK", "fall", "clk", "second"),
    # RESET_B clears Q at its fall, the first edge, with CLK low
    ("dfrtp_4", "width_RESET_B", "fall", "reset_b", "first"),
    # GATE_N opens the latch at its fall; GCLK follows the rise of CLK after a low pulse
    ("dlxtn_2", "width_GATE_N", "fall", "gate_n", "first"),
    ("dlclkp_2", "width_CLK", "fall", "clk", "second"),
])
def test_pulse_capture_is_timed_from_the_edge_that_moves_the_output(tmp_path, name, group, edge, pin, times):
    cell, arc, point = layout(tmp_path, name, group, edge, (0.04,))
    assert point["data_pin"] == pin
    first_time = point["clock_time"]
    assert point["reference"] == (first_time if times == "first" else f"({first_time} + x)")
    assert point["floor"]


def test_removal_keeps_q_cleared_and_recovery_captures_d(tmp_path):
    cell, arc, removal = layout(tmp_path, "dfrtp_4", "removal_RESET_B", "rise", (0.04, 0.04))
    pulsed, held = removal["variants"]
    for variant in (pulsed, held):
        assert (variant["criterion"], variant["stored"], variant["peak"]) == (cells.STILL, 0, "max")
        assert variant["data_pwl"].startswith("0 0 $&t_1 0 $&t_2 1.8")
    # after a preset clock pulse, and with the clock held low up to the measured edge alone
    assert len(ramps(pulsed["fixed_pwl"]["clk"])) == 3
    assert ramps(held["fixed_pwl"]["clk"]) == ramps(pulsed["fixed_pwl"]["clk"])[-1:]
    assert (pulsed["key"], held["key"]) == ("q0", "q0_held")
    cell, arc, recovery = layout(tmp_path, "dfrtp_4", "recovery_RESET_B", "rise", (0.04, 0.04))
    for variant in recovery["variants"]:
        assert (variant["criterion"], variant["stored"], variant["direction"]) == (cells.CAPTURE, 0, "rise")
        assert variant["fixed_pwl"]["d"] == "0 1.8"
    assert [variant["key"] for variant in recovery["variants"]] == ["q0", "q0_held"]


def test_clock_gate_enable_setup_is_still_when_gate_falls(tmp_path):
    cell, arc, point = layout(tmp_path, "dlclkp_2", "setup_GATE", "fall", (0.04, 0.04))
    variant, = point["variants"]
    # GCLK is low while CLK is low, and GATE falls from 1 before CLK rises once
    assert (point["criterion"], variant["stored"], point["output"]) == (cells.STILL, 0, "gclk")
    assert variant["data_pwl"].startswith("0 1.8 $&t_1 1.8 $&t_2 0")
    assert len(ramps(variant["fixed_pwl"]["clk"])) == 1
    assert point["window_start"] == point["clock_start"]


def test_latch_setup_is_timed_from_d_and_its_hold_window_opens_with_d(tmp_path):
    cell, arc, setup = layout(tmp_path, "dlxtn_2", "setup_D", "rise", (0.04, 0.04))
    assert setup["reference"] == f"({setup['clock_time']} - x)"
    cell, arc, hold = layout(tmp_path, "dlxtn_2", "hold_D", "rise", (0.04, 0.04))
    assert hold["criterion"] == cells.STILL
    assert hold["window_start"] == f"{constraint_layout.PRESET_START_S:.6e}"


def test_enable_flop_with_d_unequal_to_q_has_both_stored_values(tmp_path):
    cell, arc, point = layout(tmp_path, "edfxtp_1", "setup_DE", "fall", (0.04, 0.04))
    stored = {variant["stored"]: variant for variant in point["variants"]}
    # D is held at the other level in each, after the preset stores Q with DE and D at Q's level
    assert level_at(stored[0]["fixed_pwl"]["d"], 0.0) == 0 and level_at(stored[0]["fixed_pwl"]["d"], 1e-6) == 1
    assert level_at(stored[1]["fixed_pwl"]["d"], 0.0) == 1 and level_at(stored[1]["fixed_pwl"]["d"], 1e-6) == 0
    assert [variant["peak"] for variant in point["variants"]] == ["max", "min"]


# The second review's glitch case on the extracted dlclkp_2: GATE falling before CLK at 0.04 ns slews
# with 2 fF on GCLK. The case's own deck puts the GCLK peak above 10% of the swing up to 154 ps, and a
# sample 300 ps after the clock below it from 144 ps on.

@pytest.fixture
def gate_job(tmp_path):
    job = bench.Job(cells.cell("dlclkp_2"), "tt_025C_1v80", tmp_path)
    job.extracted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(FIXTURES / "sky130_fd_sc_hd__dlclkp_2.spice", job.extracted)
    bench.write_netlists(job)
    return job


@pytest.mark.ngspice
def test_gate_setup_does_not_settle_where_gclk_pulses(gate_job):
    arc = gate_job.cell.constraint_arc("setup_GATE")
    points = []
    for index, center in enumerate((None, 146 * PS, 150 * PS)):
        point = constraint_layout.clocked_point(gate_job, arc, "fall", index, 0.04, 0.04, Thresholds(),
                                         constraint.FIRST_SEEDS_S["setup"] if center is None else center,
                                         100 * PS if center is None else 1 * PS, load_pf=0.002)
        point["store"] = f"found_fall_{index}"
        points.append(point)
    names = [f"setup_fall.p{index}.value" for index in range(3)]
    values = ngspice.run(constraint.search_deck(gate_job, "setup", points), "glitch", gate_job.build / "runs",
                         gate_job.cache, names)
    found = [values[name] for name in names]
    assert all(154 * PS < value < 156 * PS for value in found), found

    # inside the band GCLK pulses past the limit and is low again at the end; at the result it stays down
    offsets = [150 * PS, found[0], found[0] - constraint.SEARCH_RESOLUTION_S]
    names = [f"setup_fall.p0.o{index}.q0.excursion" for index in range(3)]
    excursions = ngspice.run(probe_deck(gate_job, points[0], offsets), "glitch_probes", gate_job.build / "runs",
                             gate_job.cache, names)
    limit = constraint_layout.STILL_SHARE * VDD
    assert excursions[names[0]] > 2 * limit
    assert excursions[names[1]] < limit < excursions[names[2]]


def test_floor_bend_is_an_interval_with_the_shortest_pulse_at_one_end_alone():
    floor = {"fall": 0.25e-9, "fall_floor": 0.25e-9}
    above = {"fall": 0.2601e-9, "fall_floor": 0.2535e-9}
    assert constraint.crosses_floor(above, floor, "fall") and constraint.crosses_floor(floor, above, "fall")
    assert not constraint.crosses_floor(above, above, "fall") and not constraint.crosses_floor(floor, floor, "fall")


# dfrtp_4 removal at CLK 0.15 ns and RESET_B 0.75 ns slews, where the earlier bench gave 459.1 ps. With
# the clock held low from the operating point, Q rises up to about 548 ps. After the preset pulse alone
# it stays still from 459.2 ps, but only a window that holds the whole RESET_B ramp sees it rise below.

@pytest.fixture
def reset_job(tmp_path):
    job = bench.Job(cells.cell("dfrtp_4"), "tt_025C_1v80", tmp_path)
    job.extracted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(FIXTURES / "sky130_fd_sc_hd__dfrtp_4.spice", job.extracted)
    bench.write_netlists(job)
    return job


@pytest.mark.ngspice
def test_removal_holds_with_the_clock_held_low_and_fails_just_short_of_it(reset_job):
    arc = reset_job.cell.constraint_arc("removal_RESET_B")
    point = constraint_layout.clocked_point(reset_job, arc, "rise", 0, 0.15, 0.75, Thresholds(), 548 * PS, 2 * PS)
    point["store"] = "found_rise_0"
    values = ngspice.run(constraint.search_deck(reset_job, "removal", [point]), "removal", reset_job.build / "runs",
                         reset_job.cache, ["removal_rise.p0.value"])
    found = values["removal_rise.p0.value"]
    assert 540 * PS < found < 560 * PS

    offsets = [found, found - constraint.SEARCH_RESOLUTION_S, 459.1 * PS]
    names = [f"removal_rise.p0.o{index}.{key}.excursion" for index in range(3) for key in ("q0", "q0_held")]
    excursions = ngspice.run(probe_deck(reset_job, point, offsets), "removal_probes", reset_job.build / "runs",
                             reset_job.cache, names)
    limit = constraint_layout.STILL_SHARE * VDD
    assert excursions["removal_rise.p0.o0.q0.excursion"] < limit
    assert excursions["removal_rise.p0.o0.q0_held.excursion"] < limit
    assert excursions["removal_rise.p0.o1.q0_held.excursion"] > limit
    # the earlier table value: Q flips with the clock held low, and after the preset pulse it rises
    # late in the RESET_B ramp, after the earlier window's end
    assert excursions["removal_rise.p0.o2.q0_held.excursion"] > 0.9 * VDD
    assert excursions["removal_rise.p0.o2.q0.excursion"] > 0.9 * VDD


# dlclkp_2 low CLK pulse at 0.01 ns slew. GATE = 1 must reach GCLK at the rise (capture), and GATE = 0
# must keep GCLK low after it (still). Each side's search passes at its own result and fails one
# resolution short of it, and the search of both keeps the later of the two.

@pytest.mark.ngspice
def test_clock_gate_pulse_takes_the_worse_of_both_enables(gate_job):
    arc = gate_job.cell.constraint_arc("width_CLK")
    both = constraint_layout.width_point(gate_job, arc, "fall", 0, 0.01, Thresholds(), 235 * PS, 10 * PS)
    assert [(variant["key"], variant["criterion"]) for variant in both["variants"]] == [
        ("q0", cells.CAPTURE), ("q1", cells.STILL)]
    points = [both]
    for index, variant in enumerate(both["variants"], start=1):
        points.append(dict(both, name=f"width_fall.p{index}", variants=[variant]))
    for index, point in enumerate(points):
        point["store"] = f"found_fall_{index}"
    names = [f"width_fall.p{index}.value" for index in range(3)]
    values = ngspice.run(constraint.search_deck(gate_job, "width", points), "gate_width", gate_job.build / "runs",
                         gate_job.cache, names + ["width_fall.p0.relaxed_q0", "width_fall.p1.relaxed_q0"])
    found, capture, still = (values[name] for name in names)
    assert float(both["x_min"]) < capture < still
    # both searches close within one resolution above the same boundary
    assert abs(found - still) < constraint.SEARCH_RESOLUTION_S

    # each side just inside and just outside its own bound
    limit = values["width_fall.p1.relaxed_q0"] * (1 + cells.PUSHOUT_LIMIT)
    probes = ngspice.run(probe_deck(gate_job, points[1], [capture, capture - constraint.SEARCH_RESOLUTION_S]),
                         "gate_width_capture", gate_job.build / "runs", gate_job.cache,
                         [f"width_fall.p1.o{index}.q0.{item}" for index in range(2) for item in ("captured", "delay")])
    assert probes["width_fall.p1.o0.q0.captured"] == 1 and probes["width_fall.p1.o0.q0.delay"] <= limit
    assert probes["width_fall.p1.o1.q0.captured"] == 0 or probes["width_fall.p1.o1.q0.delay"] > limit
    names = [f"width_fall.p2.o{index}.q1.excursion" for index in range(2)]
    excursions = ngspice.run(probe_deck(gate_job, points[2], [still, still - constraint.SEARCH_RESOLUTION_S]),
                             "gate_width_still", gate_job.build / "runs", gate_job.cache, names)
    assert excursions[names[0]] < constraint_layout.STILL_SHARE * VDD < excursions[names[1]]
