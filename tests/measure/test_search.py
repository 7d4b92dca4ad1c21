"""The search schedule of search.sp.j2 on made-up delay curves, with a stand-in probe and no transistors."""
from pathlib import Path

import jinja2
import pytest

from rageflop import cells
from rageflop.checks import offgrid
from rageflop.measure import constraint, seeds
from rageflop.spice import decks, ngspice

PS = 1e-12
CASES = Path(__file__).resolve().parents[1] / "cases" / "search"
RESOLUTION = constraint.SEARCH_RESOLUTION_S
# ngspice prints six significant digits
PRINTED = 0.001 * PS

# the stand-in bench and probe of tests/cases/search take the place of the real ones
STAND_IN = decks._environment.overlay(loader=jinja2.ChoiceLoader([
    jinja2.FileSystemLoader(str(CASES)), jinja2.FileSystemLoader(str(decks.DECK_DIR))]))


class Curve:
    """Captured above the cliff, with delay = relaxed_delay + scale / (x - cliff)."""

    def __init__(self, cliff, scale, relaxed_delay=300 * PS, x_min=-1e-9, x_max=1e-9, relaxed_x=1e-9):
        self.cliff, self.scale, self.relaxed_delay = cliff, scale, relaxed_delay
        self.x_min, self.x_max, self.relaxed_x = x_min, x_max, relaxed_x

    def delay(self, x):
        return self.relaxed_delay + self.scale / (x - self.cliff)

    @property
    def root(self):
        limit = (1 + cells.PUSHOUT_LIMIT) * self.delay(self.relaxed_x)
        return self.cliff + self.scale / (limit - self.relaxed_delay)

    def point(self, index, center, half_width):
        return dict(name=f"setup_rise.p{index}", label=f"made-up curve {index}", fixed_pwl={}, loads={},
                    relaxed_x=f"{self.relaxed_x:.6e}", x_min=f"{self.x_min:.6e}", x_max=f"{self.x_max:.6e}",
                    center=f"{center:.6e}", half_width=f"{half_width:.6e}", store=f"found_rise_{index}",
                    cliff=f"{self.cliff:.6e}", scale=f"{self.scale:.6e}", relaxed_delay=f"{self.relaxed_delay:.6e}")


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


CURVES = [SETUP_LIKE, STEEP, STRAIGHT]
CURVE_IDS = ["setup_like", "steep", "straight"]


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
# far up the cliff and the estimates take longer.
@pytest.mark.ngspice
@pytest.mark.parametrize("curve, most", [(SETUP_LIKE, 4), (STEEP, 6), (STRAIGHT, 4)], ids=CURVE_IDS)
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


@pytest.mark.ngspice
@pytest.mark.parametrize("curve, center, max_probes, message", [
    (Curve(cliff=60 * PS, scale=300 * PS * PS, x_max=65 * PS), 60 * PS, constraint.MAX_PROBES,
     "bracket not verified, no pass"),
    (Curve(cliff=60 * PS, scale=300 * PS * PS, x_min=80 * PS), 90 * PS, constraint.MAX_PROBES,
     "bracket not verified, no failure"),
    (SETUP_LIKE, SETUP_LIKE.root + 40 * PS, 3, "no result in 3 probes"),
], ids=["no_pass", "no_failure", "few_probes"])
def test_search_that_cannot_close_fails(tmp_path, curve, center, max_probes, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        run_searches(tmp_path, [curve.point(0, center, 1 * PS)], max_probes=max_probes)
