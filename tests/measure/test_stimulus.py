from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from rageflop.liberty.header import LibertyError, library_thresholds
from rageflop.measure.stimulus import StimulusError, Thresholds, Waveform, crossing_part

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
VDD = 1.8
NS = 1e-9

HEADER_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}


def header(derate=1.0, **changes):
    return SimpleNamespace(thresholds=dict(HEADER_THRESHOLDS, **changes), slew_derate_from_library=derate)


def pwl_points(waveform):
    numbers = [float(word) for word in waveform.pwl().split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level} V")


def test_ramp_of_20_80_slew():
    assert Thresholds().ramp(0.06 * NS, "rise") == pytest.approx(0.1 * NS, rel=1e-12)
    assert Thresholds.from_header(header()).ramp(0.3 * NS, "fall") == pytest.approx(0.5 * NS, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, -0.05 * NS])
def test_slew_must_be_positive(slew):
    with pytest.raises(StimulusError, match="must be positive"):
        Thresholds().ramp(slew, "rise")


def test_unknown_edge_raises():
    with pytest.raises(StimulusError, match="neither rise nor fall"):
        Thresholds().ramp(0.06 * NS, "high")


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


# headers whose rise and fall thresholds differ

def test_split_header_is_read_per_edge():
    thresholds = library_thresholds(CASES / "header_split_thresholds.lib")
    assert thresholds == Thresholds(input_rise=0.3, input_fall=0.7, output_rise=0.3, output_fall=0.7,
                                    slew_lower_rise=0.1, slew_upper_rise=0.9,
                                    slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=0.5)


def test_split_header_edges_by_hand():
    thresholds = library_thresholds(CASES / "header_split_thresholds.lib")
    wave = Waveform(0, VDD, thresholds)

    # rising at 1 ns, table slew 0.24 ns: 10% to 90% takes 0.24 * 0.5 = 0.12 ns, so the full ramp is
    # 0.12 / 0.8 = 0.15 ns, and 30% is crossed 0.3 * 0.15 = 0.045 ns after the start
    assert wave.edge(1.0 * NS, 1, 0.24 * NS) == pytest.approx((0.955 * NS, 1.105 * NS), rel=1e-12)

    # falling at 3 ns, same table slew: 80% to 20% takes 0.12 ns, so the full ramp is 0.12 / 0.6 = 0.2 ns,
    # and the ramp falls from 100% to 70% in 0.3 * 0.2 = 0.06 ns
    assert wave.edge(3.0 * NS, 0, 0.24 * NS) == pytest.approx((2.94 * NS, 3.14 * NS), rel=1e-12)

    points = pwl_points(wave)
    rise, fall = points[:3], points[2:]
    assert crossing(rise, 0.3 * VDD) == pytest.approx(1.0 * NS, rel=1e-6)
    assert crossing(fall, 0.7 * VDD) == pytest.approx(3.0 * NS, rel=1e-6)
    assert crossing(rise, 0.9 * VDD) - crossing(rise, 0.1 * VDD) == pytest.approx(0.12 * NS, rel=1e-5)
    assert crossing(fall, 0.2 * VDD) - crossing(fall, 0.8 * VDD) == pytest.approx(0.12 * NS, rel=1e-5)


def test_split_header_transition_by_hand():
    thresholds = library_thresholds(CASES / "header_split_thresholds.lib")
    # an output measured from 80% to 20% in 0.12 ns; the table value times the derate 0.5 is that time
    assert thresholds.table_transition(0.12 * NS) == pytest.approx(0.24 * NS, rel=1e-12)


@pytest.mark.parametrize("edge, share, part", [("rise", 0.3, 0.3), ("fall", 0.3, 0.7), ("fall", 0.7, 0.3)])
def test_crossing_part(edge, share, part):
    assert crossing_part(edge, share) == pytest.approx(part, rel=1e-12)


@pytest.mark.parametrize("name, field", [
    ("input_threshold_pct_rise", "input_rise"), ("input_threshold_pct_fall", "input_fall"),
    ("output_threshold_pct_rise", "output_rise"), ("output_threshold_pct_fall", "output_fall"),
    ("slew_lower_threshold_pct_rise", "slew_lower_rise"), ("slew_lower_threshold_pct_fall", "slew_lower_fall"),
    ("slew_upper_threshold_pct_rise", "slew_upper_rise"), ("slew_upper_threshold_pct_fall", "slew_upper_fall"),
])
def test_each_header_threshold_reaches_its_field(name, field):
    changed = HEADER_THRESHOLDS[name] + 5
    assert Thresholds.from_header(header(**{name: changed})) == replace(Thresholds(), **{field: changed / 100})


# missing, garbled and out-of-range headers

@pytest.mark.parametrize("case, error, message", [
    ("header_no_output_threshold_fall.lib", LibertyError, "output_threshold_pct_fall is missing"),
    ("header_garbled_input_threshold.lib", LibertyError, "input_threshold_pct_rise is not a number"),
    ("header_output_threshold_at_rail.lib", StimulusError, "output threshold for rise is 1"),
])
def test_broken_header_threshold_cases(case, error, message):
    with pytest.raises(error, match=message):
        library_thresholds(CASES / case)


def test_missing_threshold_raises():
    values = header()
    del values.thresholds["input_threshold_pct_fall"]
    with pytest.raises(StimulusError, match="input_threshold_pct_fall is missing"):
        Thresholds.from_header(values)


@pytest.mark.parametrize("value", ["50", None, True, float("nan")])
def test_garbled_threshold_raises(value):
    with pytest.raises(StimulusError, match="not a number"):
        Thresholds.from_header(header(output_threshold_pct_rise=value))


@pytest.mark.parametrize("name, value, accepted", [
    ("input_threshold_pct_fall", 0.0, False), ("input_threshold_pct_fall", 0.01, True),
    ("output_threshold_pct_rise", 100.0, False), ("output_threshold_pct_rise", 99.99, True),
    ("slew_lower_threshold_pct_rise", 0.0, False), ("slew_lower_threshold_pct_rise", 0.01, True),
    ("slew_upper_threshold_pct_fall", 100.0, False), ("slew_upper_threshold_pct_fall", 99.99, True),
    ("slew_lower_threshold_pct_fall", 80.0, False), ("slew_lower_threshold_pct_fall", 79.99, True),
])
def test_threshold_limits(name, value, accepted):
    if accepted:
        Thresholds.from_header(header(**{name: value}))
    else:
        with pytest.raises(StimulusError, match="strictly between the rails"):
            Thresholds.from_header(header(**{name: value}))


@pytest.mark.parametrize("derate, accepted", [(0.0, False), (1e-3, True), (1.0, True), (1.001, False),
                                              (-0.5, False), ("1", False)])
def test_derate_limits(derate, accepted):
    if accepted:
        assert Thresholds.from_header(header(derate)).slew_derate == derate
    else:
        with pytest.raises(StimulusError, match="derate|not a number"):
            Thresholds.from_header(header(derate))
