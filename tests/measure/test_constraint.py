import pytest

from rageflop import cells
from rageflop.measure import bench, constraint
from rageflop.measure.stimulus import Thresholds
from rageflop.spice import decks, ngspice

NS = 1e-9


def setup_point(job, change=None):
    """The setup search of D rising at 0.04 ns slews, with a field of the probe layout changed."""
    arc = job.cell.constraint_arcs[0]
    point = constraint.flop_constraint_point(job, arc, "setup", "rise", 0, 0.04, 0.04, Thresholds(),
                                             0.1 * NS, 20e-12)
    point["store"] = "found_rise_0"
    point.update(change or {})
    return point


def setup_deck(job, change, max_probes=constraint.MAX_PROBES):
    return constraint.search_deck(job, "setup", [setup_point(job, change)], max_probes=max_probes)


def probe_deck(job, offsets):
    """Single probes of the setup search's point, one at each offset."""
    point = setup_point(job, {"offsets": [f"{offset:.6e}" for offset in offsets]})
    subcircuit, shifts = bench.load_netlists(job)
    context = bench.deck_context(job, "setup", subcircuit, shifts, [point])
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
    names = ["setup_rise.p0.value", "setup_rise.p0.relaxed"]
    values = ngspice.run(setup_deck(job, {}), "closes", job.build / "runs", job.cache, names)
    found = values["setup_rise.p0.value"]
    assert 0 < found < 0.5 * NS

    relaxed_x = float(setup_point(job)["relaxed_x"])
    offsets = [relaxed_x, found, found - constraint.SEARCH_RESOLUTION_S]
    names = [f"setup_rise.p0.o{index}.{item}" for index in range(3) for item in ("captured", "delay")]
    probes = ngspice.run(probe_deck(job, offsets), "probes", job.build / "runs", job.cache, names)
    relaxed = probes["setup_rise.p0.o0.delay"]
    limit = relaxed * (1 + cells.PUSHOUT_LIMIT)
    assert probes["setup_rise.p0.o0.captured"] == 1
    assert relaxed == pytest.approx(values["setup_rise.p0.relaxed"], rel=1e-6)

    # at the result: captured within the pushout limit
    assert probes["setup_rise.p0.o1.captured"] == 1
    assert probes["setup_rise.p0.o1.delay"] <= limit

    # one search resolution earlier: not captured, or captured late
    assert probes["setup_rise.p0.o2.captured"] == 0 or probes["setup_rise.p0.o2.delay"] > limit


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("clock_slew, data_slew", [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)])
def test_offset_range_holds_every_table_value(job, kind, clock_slew, data_slew):
    # dfxtp_1 tables span -0.57 ns (aged hold, D falling at 1.5 ns) to +0.76 ns (aged setup, D falling)
    arc = [arc for arc in job.cell.constraint_arcs if arc.timing_type.startswith(kind)][0]
    point = constraint.flop_constraint_point(job, arc, kind, "fall", 0, clock_slew, data_slew, Thresholds(),
                                             0.0, 5e-12)
    assert float(point["x_min"]) < -0.6 * NS
    assert float(point["x_max"]) > 0.9 * NS
    assert float(point["relaxed_x"]) == float(point["x_max"])


def clock_edges(pwl):
    """(start, end, rising) of every ramp of a PWL source."""
    numbers = [float(word) for word in pwl.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    return [(t0, t1, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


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
    arc = [arc for arc in job.cell.constraint_arcs if arc.timing_type.startswith(kind)][0]
    point = constraint.flop_constraint_point(job, arc, kind, "rise", 0, clock_slew, data_slew, thresholds, 0.0, 1e-12)
    preset_rise, preset_fall, measured = clock_edges(point["fixed_pwl"]["clk"])
    clock_ramp = clock_slew * NS / 0.6
    stop = float(point["stop"])

    # the preset rises at the smallest grid slew and falls at the table's, as the measured edge rises
    assert preset_rise[2] and not preset_fall[2] and measured[2]
    assert preset_rise[1] - preset_rise[0] == pytest.approx(constraint.PRESET_SLEW_NS * NS / 0.6, rel=1e-6)
    assert preset_fall[1] - preset_fall[0] == pytest.approx(clock_ramp, rel=1e-6)
    assert measured[1] - measured[0] == pytest.approx(clock_ramp, rel=1e-6)
    assert preset_fall[0] - preset_rise[1] == pytest.approx(constraint.PRESET_HIGH_S, rel=1e-6)
    assert measured[0] - preset_fall[1] >= constraint.PRESET_REST_S * (1 - 1e-6)
    assert float(point["clock_start"]) == pytest.approx(measured[0], rel=1e-6)

    # Q is sampled the window after the clock ramp
    assert stop == pytest.approx(measured[1] + constraint.WINDOW_S, rel=1e-6)

    # the data edge moves only once Q has loaded, and at the relaxed setup or the failing hold end it
    # ends at least the settling time before the clock ramp starts, exactly that where the data
    # edges and not the preset's rest set the clock edge
    early = float(point["x_max" if kind == "setup" else "x_min"])
    start, end = data_ramp(point, early)
    assert start >= preset_rise[1] + constraint.PRESET_HOLD_S
    assert measured[0] - end >= constraint.SETTLE_S * (1 - 1e-6)
    if measured[0] - preset_fall[1] > constraint.PRESET_REST_S * (1 + 1e-6):
        assert measured[0] - end == pytest.approx(constraint.SETTLE_S, rel=1e-6)

    # the hold bench settles D at the table's slew before its data edge may start
    if kind == "hold":
        settle = [float(word) for word in point["data_pwl"].split()[:6]]
        assert settle[2] == pytest.approx(preset_rise[1] + constraint.PRESET_HOLD_S, rel=1e-6)
        assert settle[4] - settle[2] == pytest.approx(data_slew * NS / 0.6, rel=1e-6)
        assert start >= settle[4]

    # the latest data edge starts before the end, to fail a setup search or relax a hold one
    late = float(point["x_min" if kind == "setup" else "x_max"])
    assert data_ramp(point, late)[0] == pytest.approx(stop - constraint.DATA_GAP_S, rel=1e-6)


def test_probe_at_the_largest_slews_runs_ten_nanoseconds(job):
    # the layout that this figure came from ran 17 ns; see Benchmarks, Constraint searches
    arc = job.cell.constraint_arcs[0]
    point = constraint.flop_constraint_point(job, arc, "setup", "fall", 0, 1.5, 1.5, Thresholds(), 0.0, 1e-12)
    assert float(point["stop"]) == pytest.approx(9.967 * NS, abs=0.001 * NS)
