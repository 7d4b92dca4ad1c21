from types import SimpleNamespace

import pytest

from rageflop.stimulus import StimulusError, Thresholds, Waveform

VDD = 1.8
NS = 1e-9

HEADER_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}


def header(**changes):
    return SimpleNamespace(thresholds=dict(HEADER_THRESHOLDS, **changes), slew_derate_from_library=1.0)


def pwl_points(waveform):
    numbers = [float(word) for word in waveform.pwl().split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level} V")


def test_ramp_of_20_80_slew():
    assert Thresholds().ramp(0.06 * NS) == pytest.approx(0.1 * NS, rel=1e-12)
    assert Thresholds.from_header(header()).ramp(0.3 * NS) == pytest.approx(0.5 * NS, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, -0.05 * NS])
def test_slew_must_be_positive(slew):
    with pytest.raises(StimulusError, match="must be positive"):
        Thresholds().ramp(slew)


def test_edges_cross_half_swing_on_time():
    clock = Waveform(0, VDD, Thresholds())
    assert clock.edge(1.0 * NS, 1, 0.06 * NS) == pytest.approx((0.95 * NS, 1.05 * NS), rel=1e-12)
    clock.edge(2.0 * NS, 0, 0.3 * NS)
    assert clock.pwl() == ("0.000000e+00 0 9.500000e-10 0 1.050000e-09 1.8 "
                           "1.750000e-09 1.8 2.250000e-09 0")
    points = pwl_points(clock)
    assert crossing(points[:3], VDD / 2) == pytest.approx(1.0 * NS, rel=1e-9)
    assert crossing(points[2:], VDD / 2) == pytest.approx(2.0 * NS, rel=1e-9)


def test_overlapping_edge_raises():
    clock = Waveform(0, VDD, Thresholds())
    clock.edge(1.0 * NS, 1, 0.06 * NS)
    # starts at 1.04 - 0.05 = 0.99 ns, while the first edge ends at 1.05 ns
    with pytest.raises(StimulusError, match="before the previous one ends"):
        clock.edge(1.04 * NS, 0, 0.06 * NS)


def test_edge_must_change_level():
    data = Waveform(1, VDD, Thresholds())
    with pytest.raises(StimulusError, match="does not change the level"):
        data.edge(1.0 * NS, 1, 0.06 * NS)


@pytest.mark.parametrize("name, rise, fall", [
    ("slew_lower_threshold_pct", 20.0, 30.0),
    ("slew_lower_threshold_pct", 30.0, 20.0),
    ("slew_upper_threshold_pct", 80.0, 70.0),
    ("slew_upper_threshold_pct", 70.0, 80.0),
    ("input_threshold_pct", 50.0, 40.0),
    ("input_threshold_pct", 40.0, 50.0),
])
def test_unequal_header_thresholds_raise(name, rise, fall):
    with pytest.raises(StimulusError, match="differ"):
        Thresholds.from_header(header(**{f"{name}_rise": rise, f"{name}_fall": fall}))
