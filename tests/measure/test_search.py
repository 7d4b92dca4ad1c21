"""The search schedule of search.sp.j2 on made-up curves, with a stand-in probe and no transistors."""
import math
from pathlib import Path

import jinja2
import pytest

from rageflop import cells
from rageflop.checks import offgrid
from rageflop.measure import bench, constraint, constraint_layout, seeds
from rageflop.spice import decks, ngspice

PS = 1e-12
VDD = 1.8
CASES = Path(__file__).resolve().parents[1] / "cases"
RESOLUTION = constraint.SEARCH_RESOLUTION_S
# ngspice prints six significant digits
PRINTED = 0.001 * PS
STILL_LIMIT = constraint_layout.STILL_SHARE * VDD

# the stand-in bench and probe of tests/cases/search take the place of the real ones
STAND_IN = decks._environment.overlay(loader=jinja2.ChoiceLoader([
    jinja2.FileSystemLoader(str(CASES / "search")), jinja2.FileSystemLoader(str(decks.DECK_DIR))]))
# the real probe on a made-up output that a PWL source draws
GLITCH = decks._environment.overlay(loader=jinja2.ChoiceLoader([
    jinja2.FileSystemLoader(str(CASES / "glitch")), jinja2.FileSystemLoader(str(decks.DECK_DIR))]))


class Curve:
    """Captured above the cliff, with delay = relaxed_delay + scale / (x - cliff)."""
    criterion = cells.CAPTURE

    def __init__(self, cliff, scale, relaxed_delay=300 * PS, x_min=-1e-9, x_max=1e-9, relaxed_x=1e-9):
        self.cliff, self.scale, self.relaxed_delay = cliff, scale, relaxed_delay
        self.x_min, self.x_max, self.relaxed_x = x_min, x_max, relaxed_x

    def delay(self, x):
        return self.relaxed_delay + self.scale / (x - self.cliff)

    @property
    def root(self):
        limit = (1 + cells.PUSHOUT_LIMIT) * self.delay(self.relaxed_x)
        return self.cliff + self.scale / (limit - self.relaxed_delay)

    def variant(self, stored=0):
        return dict(stored=stored, key=f"q{stored}", criterion=self.criterion, label=f", stored {stored}",
                    cliff=f"{self.cliff:.6e}", scale=f"{self.scale:.6e}", relaxed_delay=f"{self.relaxed_delay:.6e}")

    def point(self, index, center, half_width, others=(), floor=False):
        """A search of this curve, and of others at the same offsets, of which the worst counts."""
        curves = [self, *others]
        return dict(name=f"setup_rise.p{index}", label=f"made-up curve {index}", criterion=self.criterion,
                    floor=floor, loads={}, variants=[curve.variant(stored) for stored, curve in enumerate(curves)],
                    relaxed_x=f"{self.relaxed_x:.6e}", x_min=f"{self.x_min:.6e}", x_max=f"{self.x_max:.6e}",
                    center=f"{center:.6e}", half_width=f"{half_width:.6e}", store=f"found_rise_{index}",
                    still_limit=f"{STILL_LIMIT:g}")


class Still(Curve):
    """An output that flips below the flip offset and above it makes a pulse whose peak decays with x."""
    criterion = cells.STILL

    def __init__(self, flip, peak, decay, x_min=-1e-9, x_max=1e-9):
        self.flip, self.peak, self.decay = flip, peak, decay
        self.x_min, self.x_max, self.relaxed_x = x_min, x_max, x_max

    @property
    def root(self):
        return self.flip + self.decay * math.log(self.peak / STILL_LIMIT)

    def variant(self, stored=0):
        return dict(stored=stored, key=f"q{stored}", criterion=self.criterion, label=f", stored {stored}",
                    flip=f"{self.flip:.6e}", peak=f"{self.peak:g}", decay=f"{self.decay:.6e}")


def run_searches(tmp_path, points, max_probes=constraint.MAX_PROBES, resolution_s=RESOLUTION):
    deck = STAND_IN.get_template("search.sp.j2").render(points=points,
                                                         **constraint.search_settings(points, resolution_s, max_probes))
    expect = [f"{point['name']}.{item}" for point in points for item in ("value", "probes")]
    values = ngspice.run(deck, "search", tmp_path / "runs", tmp_path / "cache", expect)
    return [(values[f"{point['name']}.value"], values[f"{point['name']}.probes"]) for point in points]


# near dfxtp_1's setup: pushout 30 ps about 10 ps above the cliff, a g slope of 3 there
SETUP_LIKE = Curve(cliff=60 * PS, scale=300 * PS * PS)
# near dfxtp_1's D-rising hold: the cliff 1.5 ps below the boundary
STEEP = Curve(cliff=-33 * PS, scale=45 * PS * PS)
# a nearly straight curve, the boundary 100 ps above the cliff
STRAIGHT = Curve(cliff=-200 * PS, scale=3000 * PS * PS)
# dlclkp_2 with GATE falling before CLK at 0.04 ns slews and 2 fF on GCLK, as the second review's
# glitch case sweeps it: GCLK follows CLK up to 143 ps, and from 144 ps on it pulses with a peak of
# 0.93 V that falls by e every 6.2 ps, above 10% of the swing up to 154 ps
GLITCHING = Still(flip=144 * PS, peak=0.93, decay=6.2 * PS)


CURVES = [SETUP_LIKE, STEEP, STRAIGHT, GLITCHING]
CURVE_IDS = ["setup_like", "steep", "straight", "glitching"]


@pytest.mark.ngspice
@pytest.mark.parametrize("curve", CURVES, ids=CURVE_IDS)
def test_search_closes_on_the_passing_side_from_any_seed(tmp_path, curve):
    cases = [(error, width) for error in (0, 0.2, -0.2, 0.8, -0.8, 3, -3, 12, -12, 40, -40) for width in (1, 5)]
    cases += [(150, 5), (-150, 5)]
    points = [curve.point(index, curve.root + error * PS, width * PS) for index, (error, width) in enumerate(cases)]
    for (error, width), (value, probes) in zip(cases, run_searches(tmp_path, points)):
        assert curve.root - PRINTED <= value < curve.root + RESOLUTION + PRINTED, (error, width, value)
        assert probes <= constraint.MAX_PROBES


# A seed within its half width takes one probe on each side to verify the bracket and then, where the
# secant estimate is good to 0.15 ps, two probes beside it. On the steep curve the failing end sits
# far up the cliff and the estimates take longer, and a still output has no secant to steer by.
@pytest.mark.ngspice
@pytest.mark.parametrize("curve, most", [(SETUP_LIKE, 4), (STEEP, 6), (STRAIGHT, 4), (GLITCHING, 5)],
                         ids=CURVE_IDS)
def test_a_seed_within_its_half_width_closes_in_few_probes(tmp_path, curve, most):
    errors = [0, 0.5, -0.5, 0.9, -0.9]
    points = [curve.point(index, curve.root + error * PS, 1 * PS) for index, error in enumerate(errors)]
    probes = [probes for _, probes in run_searches(tmp_path, points)]
    assert max(probes) <= most, probes


@pytest.mark.ngspice
@pytest.mark.parametrize("curve", CURVES, ids=CURVE_IDS)
def test_direct_searches_close_within_their_probe_limit(tmp_path, curve):
    # the off-grid check's setting; the swapped-hold fault puts its seeds about 66 ps off
    cases = [0.7, -0.7, 70, -70]
    points = [curve.point(index, curve.root + error * PS, seeds.PREDICTED_HALF_WIDTH_S)
              for index, error in enumerate(cases)]
    results = run_searches(tmp_path, points, offgrid.DIRECT_MAX_PROBES, offgrid.DIRECT_RESOLUTION_S)
    for error, (value, _) in zip(cases, results):
        assert curve.root - PRINTED <= value < curve.root + offgrid.DIRECT_RESOLUTION_S + PRINTED, error


# Seeds inside the band where the output pulses and is low again at any fixed sample time after it
@pytest.mark.ngspice
def test_still_search_does_not_settle_where_the_output_pulses(tmp_path):
    centers = [145, 147, 149, 151, 153]
    points = [GLITCHING.point(index, center * PS, 1 * PS) for index, center in enumerate(centers)]
    for center, (value, _) in zip(centers, run_searches(tmp_path, points)):
        assert value > 154 * PS, center
        assert value == pytest.approx(GLITCHING.root, abs=RESOLUTION + PRINTED)


# The worst of two stored values counts, whichever comes first
OTHER_CAPTURE = Curve(cliff=75 * PS, scale=300 * PS * PS)
OTHER_STILL = Still(flip=150 * PS, peak=0.93, decay=6.2 * PS)
# a side state with a slower relaxed delay, so that its own limit is the later one
SLOWER_SIDE = Curve(cliff=62 * PS, scale=300 * PS * PS, relaxed_delay=330 * PS)


@pytest.mark.ngspice
@pytest.mark.parametrize("first, second", [(SETUP_LIKE, OTHER_CAPTURE), (OTHER_CAPTURE, SETUP_LIKE),
                                           (GLITCHING, OTHER_STILL), (OTHER_STILL, GLITCHING)],
                         ids=["capture", "capture_swapped", "still", "still_swapped"])
def test_search_of_two_stored_values_keeps_the_later_boundary(tmp_path, first, second):
    later = max(first.root, second.root)
    points = [first.point(index, center, 2 * PS, others=[second])
              for index, center in enumerate((first.root, second.root, later + 20 * PS))]
    for value, _ in run_searches(tmp_path, points):
        assert later - PRINTED <= value < later + RESOLUTION + PRINTED


# A point with a capture side and a still side keeps the later boundary, whichever side sets it and
# whichever comes first. It is closed by bisection alone.
LATE_CAPTURE = Curve(cliff=170 * PS, scale=300 * PS * PS)


@pytest.mark.ngspice
@pytest.mark.parametrize("first, second", [(SETUP_LIKE, GLITCHING), (GLITCHING, SETUP_LIKE),
                                           (LATE_CAPTURE, GLITCHING), (GLITCHING, LATE_CAPTURE)],
                         ids=["still_later_second", "still_later_first", "capture_later_first", "capture_later_second"])
def test_search_of_a_capture_and_a_still_side_keeps_the_later_boundary(tmp_path, first, second):
    later = max(first.root, second.root)
    points = [first.point(index, center, 2 * PS, others=[second])
              for index, center in enumerate((first.root, second.root, later + 20 * PS))]
    for value, probes in run_searches(tmp_path, points):
        assert later - PRINTED <= value < later + RESOLUTION + PRINTED
        assert probes <= constraint.MAX_PROBES


# Two side states that store the same value (SCD of sdfxtp_1 with D at 0 and at 1): each keeps its
# own relaxed delay, and the later boundary counts in either order
@pytest.mark.ngspice
@pytest.mark.parametrize("first, second", [(SETUP_LIKE, SLOWER_SIDE), (SLOWER_SIDE, SETUP_LIKE)],
                         ids=["slower_second", "slower_first"])
def test_two_side_states_of_one_stored_value_keep_the_later_boundary(tmp_path, first, second):
    point = first.point(0, first.root, 2 * PS)
    point["variants"] = [dict(curve.variant(0), key=f"q0s{side}") for side, curve in enumerate((first, second))]
    deck = STAND_IN.get_template("search.sp.j2").render(points=[point], **constraint.search_settings([point]))
    names = ["setup_rise.p0.value", "setup_rise.p0.relaxed_q0s0", "setup_rise.p0.relaxed_q0s1"]
    values = ngspice.run(deck, "sides", tmp_path / "runs", tmp_path / "cache", names)
    later = max(first.root, second.root)
    assert later - PRINTED <= values[names[0]] < later + RESOLUTION + PRINTED
    assert values[names[1]] == pytest.approx(first.delay(first.relaxed_x), rel=1e-5)
    assert values[names[2]] == pytest.approx(second.delay(second.relaxed_x), rel=1e-5)


# A pulse width search stops at the shortest full-swing pulse where that pulse still passes
@pytest.mark.ngspice
def test_pulse_that_passes_at_its_shortest_full_swing_is_that_width(tmp_path):
    curve = Curve(cliff=60 * PS, scale=300 * PS * PS, x_min=250 * PS)
    passing = curve.point(0, 300 * PS, 5 * PS, floor=True)
    failing = Curve(cliff=60 * PS, scale=300 * PS * PS, x_min=40 * PS).point(1, 100 * PS, 5 * PS, floor=True)
    (value, _), (bounded, _) = run_searches(tmp_path, [passing, failing])
    assert value == pytest.approx(250 * PS, abs=PRINTED)
    assert SETUP_LIKE.root - PRINTED <= bounded < SETUP_LIKE.root + RESOLUTION + PRINTED


@pytest.mark.ngspice
@pytest.mark.parametrize("curve, center, max_probes, message", [
    (Curve(cliff=60 * PS, scale=300 * PS * PS, x_max=65 * PS), 60 * PS, constraint.MAX_PROBES,
     "bracket not verified, no pass"),
    (Curve(cliff=60 * PS, scale=300 * PS * PS, x_min=80 * PS), 90 * PS, constraint.MAX_PROBES,
     "bracket not verified, no failure"),
    (SETUP_LIKE, SETUP_LIKE.root + 40 * PS, 3, "no result in 3 probes"),
    (Still(flip=144 * PS, peak=0.93, decay=6.2 * PS, x_max=150 * PS), 148 * PS, constraint.MAX_PROBES,
     "bracket not verified, no pass"),
    (Still(flip=144 * PS, peak=0.93, decay=6.2 * PS, x_min=160 * PS), 170 * PS, constraint.MAX_PROBES,
     "bracket not verified, no failure"),
], ids=["no_pass", "no_failure", "few_probes", "still_no_pass", "still_no_failure"])
def test_search_that_cannot_close_fails(tmp_path, curve, center, max_probes, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        run_searches(tmp_path, [curve.point(0, center, 1 * PS)], max_probes=max_probes)


# The criteria on single probes: judge.sp.j2 on the values that a probe leaves

JUDGE = """{% from "judge.sp.j2" import judge %}* judge of single probes
vsource a 0 1
rload a 0 1k
.control
let captured = 0
let delay = 0
let excursion = 0
let back = 0
let limit_0 = 0
let limit_1 = 0
let vstate = 0
let vg = 0
{% for case in cases %}
let limit_{{ case.index }} = {{ case.limit }}
let captured = {{ case.captured }}
let delay = {{ case.delay }}
let excursion = {{ case.excursion }}
let back = {{ case.back }}
{{ judge(dict(variants=case.variants, still_limit=still_limit), case.index) }}
echo "c{{ loop.index0 }}.state = $&vstate"
{% endfor %}
quit
.endc
.end
"""


def judged(tmp_path, cases):
    """vstate of each case; a case names its point's criteria in variants and its own place in index,
    or a single criterion."""
    cases = [dict(dict(index=0, variants=[dict(criterion=case.get("criterion"))]), **case) for case in cases]
    deck = STAND_IN.from_string(JUDGE).render(cases=cases, still_limit=f"{STILL_LIMIT:g}", dict=dict)
    expect = [f"c{index}.state" for index in range(len(cases))]
    values = ngspice.run(deck, "judge", tmp_path / "runs", tmp_path / "cache", expect)
    return [values[name] for name in expect]


def test_capture_criterion_just_inside_and_outside_the_pushout(tmp_path):
    relaxed = 281.87 * PS
    limit = relaxed * (1 + cells.PUSHOUT_LIMIT)
    cases = [dict(criterion=cells.CAPTURE, limit=f"{limit:.9e}", captured=captured, delay=f"{delay:.9e}",
                  excursion=0, back=0) for captured, delay in ((1, limit * 0.9999), (1, limit * 1.0001), (0, 0.0))]
    # passed, captured late, not captured
    assert judged(tmp_path, cases) == [1, 2, 3]


def test_still_criterion_just_inside_and_outside_a_tenth_of_the_swing(tmp_path):
    # a pulse that is back at the stored level steers the search (2), a flip does not (3)
    cases = [(0.1799, 1), (0.1801, 1), (0.1801, 0), (1.8, 0), (0.0, 1)]
    assert judged(tmp_path, [dict(criterion=cells.STILL, limit=0, captured=0, delay=0, excursion=f"{excursion:.6g}",
                                  back=back) for excursion, back in cases]) == [1, 2, 3, 3, 1]


# A point with a capture side and a still side, as a clock gate's low pulse has them: each side is judged
# by its own criterion and limit
MIXED = [dict(criterion=cells.CAPTURE), dict(criterion=cells.STILL)]


@pytest.mark.parametrize("order", ["capture_first", "still_first"])
def test_each_side_of_a_mixed_point_just_inside_and_outside_its_limit(tmp_path, order):
    variants = MIXED if order == "capture_first" else MIXED[::-1]
    capture, still = (0, 1) if order == "capture_first" else (1, 0)
    relaxed = 281.87 * PS
    limit = relaxed * (1 + cells.PUSHOUT_LIMIT)
    cases = [dict(index=capture, variants=variants, limit=f"{limit:.9e}", captured=1, delay=f"{delay:.9e}",
                  excursion=0, back=0) for delay in (limit * 0.9999, limit * 1.0001)]
    cases += [dict(index=still, variants=variants, limit=0, captured=0, delay=0, excursion=f"{excursion:.6g}",
                   back=1) for excursion in (0.1799, 0.1801)]
    assert judged(tmp_path, cases) == [1, 2, 1, 2]


# The real probe macro on a made-up output: the peak counts from the window's start to the end, and
# a pulse that is low again at the end fails all the same

def glitch(height, start):
    """A 100 ps pulse on the output from a start time, back at 0 long before the end."""
    return f"0 0 {start:.6e} 0 {start + 50e-12:.6e} {height:g} {start + 100e-12:.6e} 0"


def probed(tmp_path, outputs, stored=0):
    points = []
    for index, pwl in enumerate(outputs):
        variant = dict(stored=stored, key=f"q{stored}", criterion=cells.STILL, fixed_pwl={"q": pwl}, data_pwl="0 0",
                       peak="max" if stored == 0 else "min",
                       excursion="output_peak" if stored == 0 else f"{VDD:g} - output_peak",
                       back_test="< 0.18" if stored == 0 else "> 1.62")
        points.append(dict(name=f"p{index}", criterion=cells.STILL, still_limit=f"{STILL_LIMIT:g}", data_lets=[],
                           data_pin="d", step="1e-12", stop="3e-9", end="2.999e-9", max_step="1e-12", output="q",
                           options=bench.Precision().tolerances("fixed"),
                           window_start="1e-9", variants=[variant]))
    deck = GLITCH.from_string("""{% extends "bench.sp.j2" %}
{% from "probe.sp.j2" import probe %}
{% from "judge.sp.j2" import judge %}
{% block control %}
let x = 0
let excursion = 0
let back = 0
let vstate = 0
let vg = 0
{% for point in points %}
{{ probe(point, point.variants[0]) }}
{{ judge(point, 0) }}
echo "{{ point.name }}.state = $&vstate"
echo "{{ point.name }}.excursion = $&excursion"
{% endfor %}
{% endblock %}
""").render(points=points)
    expect = [f"p{index}.{item}" for index in range(len(outputs)) for item in ("state", "excursion")]
    values = ngspice.run(deck, "glitch", tmp_path / "runs", tmp_path / "cache", expect)
    return [(values[f"p{index}.state"], values[f"p{index}.excursion"]) for index in range(len(outputs))]


@pytest.mark.ngspice
def test_still_probe_judges_a_pulse_by_its_peak_in_the_window(tmp_path):
    flip = "0 0 2e-9 0 2.05e-9 1.8"
    results = probed(tmp_path, [glitch(0.1799, 2e-9), glitch(0.1801, 2e-9), glitch(1.8, 2e-9),
                                glitch(1.8, 0.5e-9), "0 0", flip])
    assert [state for state, _ in results] == [1, 2, 2, 1, 1, 3]
    assert results[1][1] == pytest.approx(0.1801, abs=1e-6)
    # a pulse before the window's start is not the edge's doing
    assert results[3][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.ngspice
def test_still_probe_of_a_stored_one_measures_the_dip_below_the_rail(tmp_path):
    dips = [f"0 1.8 2e-9 1.8 2.05e-9 {VDD - depth:g} 2.1e-9 1.8" for depth in (0.1799, 0.1801)]
    assert [state for state, _ in probed(tmp_path, dips, stored=1)] == [1, 2]


# Histories of floating nodes: a forced probe keeps its base probe's relaxed delay, and is run only
# once the search has closed, or after it has failed there
def forced(curve, base, stored=0, suffix="f0"):
    """A history of a base curve: the curve's own cliff and scale against the base's limit."""
    return dict(curve.variant(stored), key=f"q{stored}{suffix}", forced=True, relaxed_from=base)


def forced_root(curve, base_curve):
    limit = (1 + cells.PUSHOUT_LIMIT) * base_curve.delay(base_curve.relaxed_x)
    return curve.cliff + curve.scale / (limit - curve.relaxed_delay)


def history_point(index, center, histories, base=SETUP_LIKE):
    point = base.point(index, center, 2 * PS)
    point["variants"] = [dict(base.variant(0), forced=False)] + [
        forced(curve, 0, suffix=f"f{number}") for number, curve in enumerate(histories)]
    point["edge"] = "rise"
    return point


LATER_HISTORY = Curve(cliff=70 * PS, scale=300 * PS * PS)
EARLIER_HISTORY = Curve(cliff=50 * PS, scale=300 * PS * PS)
# no capture at the base's boundary
FAR_HISTORY = Curve(cliff=85 * PS, scale=300 * PS * PS)


@pytest.mark.ngspice
@pytest.mark.parametrize("histories", [(LATER_HISTORY, EARLIER_HISTORY), (EARLIER_HISTORY, LATER_HISTORY),
                                       (EARLIER_HISTORY,), (FAR_HISTORY, LATER_HISTORY)],
                         ids=["later_first", "later_second", "base_latest", "no_capture_first"])
def test_search_with_histories_keeps_the_latest_boundary(tmp_path, histories):
    later = max([SETUP_LIKE.root] + [forced_root(curve, SETUP_LIKE) for curve in histories])
    points = [history_point(index, center, histories) for index, center in enumerate(
        (SETUP_LIKE.root, later, later + 20 * PS, SETUP_LIKE.root - 20 * PS))]
    for value, probes in run_searches(tmp_path, points):
        assert later - PRINTED <= value < later + RESOLUTION + PRINTED
        assert probes <= constraint.MAX_PROBES


# The probe that decided a point leads the next one of its edge, so that a good seed closes it with
# one probe of every history at the end.
@pytest.mark.ngspice
def test_the_history_that_decided_leads_the_next_point(tmp_path):
    later = forced_root(LATER_HISTORY, SETUP_LIKE)
    points = [history_point(index, later, (LATER_HISTORY, EARLIER_HISTORY)) for index in range(3)]
    results = run_searches(tmp_path, points)
    for value, _ in results:
        assert later - PRINTED <= value < later + RESOLUTION + PRINTED
    first_probes = results[0][1]
    assert all(probes < first_probes for _, probes in results[1:]), results


# A hold history measures its own relaxed delay, and its boundary follows its own limit
@pytest.mark.ngspice
def test_a_history_with_its_own_relaxed_delay_keeps_its_own_limit(tmp_path):
    own = Curve(cliff=66 * PS, scale=300 * PS * PS, relaxed_delay=280 * PS)
    point = history_point(0, SETUP_LIKE.root, ())
    point["variants"].append(dict(own.variant(0), key="q0f0", forced=True))
    deck = STAND_IN.get_template("search.sp.j2").render(points=[point], **constraint.search_settings([point]))
    names = ["setup_rise.p0.value", "setup_rise.p0.relaxed_q0", "setup_rise.p0.relaxed_q0f0"]
    values = ngspice.run(deck, "own", tmp_path / "runs", tmp_path / "cache", names)
    later = max(SETUP_LIKE.root, own.root)
    assert own.root > SETUP_LIKE.root
    # with the base probe's limit it would have passed 4.6 ps early
    assert forced_root(own, SETUP_LIKE) < own.root - 4 * PS
    assert later - PRINTED <= values[names[0]] < later + RESOLUTION + PRINTED
    assert values[names[2]] == pytest.approx(own.delay(own.relaxed_x), rel=1e-5)


# A check that fails starts a leg of its own with the full probe limit, so a far history may take
# more probes in all than one search is allowed
@pytest.mark.ngspice
def test_each_leg_of_a_search_has_the_probe_limit(tmp_path):
    point = history_point(0, SETUP_LIKE.root, (FAR_HISTORY,))
    point["half_width"] = f"{0.1 * PS:.6e}"
    (value, probes), = run_searches(tmp_path, [point], max_probes=13)
    root = forced_root(FAR_HISTORY, SETUP_LIKE)
    assert root - PRINTED <= value < root + RESOLUTION + PRINTED
    assert probes > 13
    with pytest.raises(ngspice.NgspiceError, match="no result in 6 probes"):
        run_searches(tmp_path / "short", [point], max_probes=6)
