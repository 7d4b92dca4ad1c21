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
    point = setup_point(job, change)
    subcircuit, shifts = bench.load_netlists(job)
    context = bench.deck_context(job, "setup", subcircuit, shifts, [point])
    context.update(time_names=["t_1", "t_2", "found_rise_0"], pushout=cells.PUSHOUT_LIMIT,
                   resolution=f"{constraint.SEARCH_RESOLUTION_S:.3e}", max_probes=max_probes)
    return decks.render("search.sp.j2", **context)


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
    # dfxtp_1 tables span -0.45 ns (hold, D falling at 1.5 ns) to +0.7 ns (setup, D falling at 1.5 ns)
    arc = [arc for arc in job.cell.constraint_arcs if arc.timing_type.startswith(kind)][0]
    point = constraint.flop_constraint_point(job, arc, kind, "fall", 0, clock_slew, data_slew, Thresholds(),
                                             0.0, 5e-12)
    assert float(point["x_min"]) < -0.6 * NS
    assert float(point["x_max"]) > 0.9 * NS
    assert float(point["relaxed_x"]) == float(point["x_max"])
