import re

import pytest

from rageflop.measure import constraint, constraint_layout, delay, delay_layout
from rageflop.measure.stimulus import Thresholds

NS = 1e-9
VDD = 1.8

# every share differs from every other, so a swapped edge, pin or band shows
SPLIT = Thresholds(input_rise=0.3, input_fall=0.6, output_rise=0.4, output_fall=0.65,
                   slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.2, slew_upper_fall=0.75,
                   slew_derate=0.5)


def measurements(lines):
    """(vector, node, volts, edge, from) of every level-crossing measurement."""
    pattern = re.compile(r"meas tran (\w+) when v\((\w+)\)=([\d.e+-]+) (rise|fall)=1 from=([\d.e+-]+)")
    return [(m[1], m[2], float(m[3]), m[4], float(m[5])) for m in map(pattern.fullmatch, lines) if m]


def rising_starts(pwl):
    numbers = [float(word) for word in pwl.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0]


def delay_point(job, thresholds):
    plan = delay_layout.plan_benches(job.cell, delay.switch.SwitchLevel(delay.load_netlists(job)[0]))[0]
    layout = delay_layout.lay_out(job.cell, plan, 0.15, 0.008, thresholds)
    return delay.deck_point("p0.a0s0", layout, 0.008, thresholds)


def test_delay_bench_measures_at_the_thresholds_of_each_edge(job):
    point = delay_point(job, SPLIT)
    found = measurements(point["lines"])
    assert len(found) == 8
    starts = rising_starts(point["pwl"]["clk"])
    expected = []
    for edge, output, lower, upper, start in (("rise", 0.4, 0.1, 0.9, starts[1]),
                                              ("fall", 0.65, 0.2, 0.75, starts[2])):
        expected += [("t_input", "clk", 0.3 * VDD, "rise", start), ("t_output", "q", output * VDD, edge, start),
                     ("t_low", "q", lower * VDD, edge, start), ("t_high", "q", upper * VDD, edge, start)]
    for got, wanted in zip(found, expected):
        assert got[:2] == wanted[:2] and got[3] == wanted[3]
        assert got[2] == pytest.approx(wanted[2], rel=1e-9)
        assert got[4] == pytest.approx(wanted[4], rel=1e-6)
    assert point["lines"][4:8] == ["let delay = t_output - t_input", "let transition = abs(t_high - t_low)",
                                   'echo "p0.a0s0.cell_rise = $&delay"', 'echo "p0.a0s0.rise_transition = $&transition"']


def test_delay_group_writes_transitions_divided_by_the_derate(job, monkeypatch):
    measured = {"cell_rise": 0.3 * NS, "cell_fall": 0.35 * NS, "rise_transition": 0.1 * NS,
                "fall_transition": 0.12 * NS}

    def run(deck, name, run_dir, cache, expect):
        return {key: measured.get(key.rpartition(".")[2], 1e-15) for key in expect}

    monkeypatch.setattr(delay.ngspice, "run", run)
    monkeypatch.setattr(delay, "check_levels", lambda *arguments: None)
    group = delay.delay_group(job, SPLIT)
    # a measured 0.1 ns between the slew thresholds is a table value of 0.1 / 0.5 = 0.2 ns
    expected = {"cell_rise": 0.3, "cell_fall": 0.35, "rise_transition": 0.2, "fall_transition": 0.24}
    for metric, value in expected.items():
        assert [cell for row in group["arcs"][0]["tables"][metric] for cell in row] == pytest.approx(
            [value] * len(group["index_1"]) * len(group["index_2"]), rel=1e-12)
    assert group["points"][0]["values"]["a0.fall_transition"] == pytest.approx(0.24 * NS, rel=1e-12)
    assert group["points"][0]["values"]["a0s0.fall_transition"] == pytest.approx(0.12 * NS, rel=1e-12)


@pytest.mark.parametrize("kind, edge, direction", [
    ("setup", "rise", "rise"), ("setup", "fall", "fall"), ("hold", "rise", "fall"), ("hold", "fall", "rise"),
])
def test_search_measures_at_the_thresholds_of_each_edge(job, kind, edge, direction):
    arc = job.cell.constraint_arc(f"{kind}_D")
    point = constraint_layout.clocked_point(job, arc, edge, 0, 0.24, 0.15, SPLIT, 0.0, 5e-12)
    variant, = point["variants"]

    # Q crosses the output threshold of its own edge
    output = {"rise": 0.4, "fall": 0.65}[direction]
    assert variant["direction"] == direction
    assert float(variant["mid"]) == pytest.approx(output * VDD, rel=1e-9)
    point["store"] = "found"
    deck = constraint.search_deck(job, kind, [point])
    assert f"when v(q)={variant['mid']} {direction}=1 from={point['clock_start']}" in deck

    # clock: 0.24 ns * 0.5 / 0.8 = 0.15 ns ramp, 30% crossed 0.045 ns after its start
    clock_time = float(point["clock_time"])
    assert float(point["clock_start"]) == pytest.approx(clock_time - 0.045 * NS, rel=1e-6)
    assert float(point["clock_start"]) == pytest.approx(rising_starts(variant["fixed_pwl"]["clk"])[-1], rel=1e-6)

    # data, 0.15 ns: rising ramp 0.15 * 0.5 / 0.8 = 0.09375 ns, 30% at 0.028125 ns;
    # falling ramp 0.15 * 0.5 / 0.55 = 0.136364 ns, down to 60% after 0.4 of it, 0.054545 ns
    lead, trail = {"rise": (0.028125, 0.065625), "fall": (0.0545455, 0.0818182)}[edge]
    sign = "-" if kind == "setup" else "+"
    numbers = [re.fullmatch(rf"let t_(\d) = ([\d.e+-]+) \{sign} x ([+-]) ([\d.e+-]+)", line)
               for line in point["data_lets"]]
    assert [(m[1], float(m[2]), m[3]) for m in numbers] == [("1", clock_time, "-"), ("2", clock_time, "+")]
    assert float(numbers[0][4]) == pytest.approx(lead * NS, rel=1e-5)
    assert float(numbers[1][4]) == pytest.approx(trail * NS, rel=1e-5)


@pytest.mark.parametrize("edge, first, second", [("rise", (0.09375, 0.028125), (0.136364, 0.0545455)),
                                                 ("fall", (0.136364, 0.0545455), (0.09375, 0.028125))])
def test_pulse_width_is_taken_between_the_input_thresholds_of_its_edges(job, edge, first, second):
    # the same 0.15 ns ramps as above: a rise crosses 30% 0.028125 ns after its start, a fall 60%
    # 0.054545 ns after its start
    point = constraint_layout.width_point(job, job.cell.constraint_arc("width_CLK"), edge, 0, 0.15, SPLIT, 0.0, 5e-12)
    first_time = float(point["clock_time"])
    assert float(point["clock_start"]) == pytest.approx(first_time - first[1] * NS, rel=1e-6)
    numbers = [re.fullmatch(r"let t_(\d) = ([\d.e+-]+) \+ x ([+-]) ([\d.e+-]+)", line) for line in point["data_lets"]]
    assert [(m[1], float(m[2]), m[3]) for m in numbers] == [("1", first_time, "-"), ("2", first_time, "+")]
    assert float(numbers[0][4]) == pytest.approx(second[1] * NS, rel=1e-5)
    assert float(numbers[1][4]) == pytest.approx((second[0] - second[1]) * NS, rel=1e-5)

    # the shortest full-swing pulse: the rest of the first ramp and the lead of the second
    assert float(point["x_min"]) == pytest.approx((first[0] - first[1] + second[1]) * NS, rel=1e-5)
