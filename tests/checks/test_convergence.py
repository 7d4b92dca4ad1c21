import json
import math

import pytest

from rageflop import cells
from rageflop.checks import convergence
from rageflop.measure import bench

PS = 1e-12
RESOLUTION = convergence.RESOLUTION_S


def entry(measure, value, reference, key=("a0.cell_rise", 0.01, 0.0005), kind="clock arc"):
    return dict(key=list(key), bench_kind=kind, measure=measure, bench=value, reference=reference)


def results_file(tmp_path, entries, name="delay", **changes):
    result = dict(cell="sky130_fd_sc_hd__dfxtp_1", corner="tt_025C_1v80", group=name, resolution=RESOLUTION,
                  reference=dict(step=0.25, tolerance=0.1), cpu={"bench": 1.0, "reference": 3.0}, entries=entries)
    result.update(changes)
    path = tmp_path / f"convergence.{name}.json"
    path.write_text(json.dumps(result))
    return path


# bounds: a case just past each, in both directions

@pytest.mark.parametrize("measure, value", [("delay", 100.2001), ("delay", 99.7999), ("slew", 101.0001),
                                            ("slew", 98.9999)])
def test_delay_and_slew_just_past_their_bounds(measure, value):
    assert convergence.past_bound(entry(measure, value * PS, 100 * PS), RESOLUTION)


@pytest.mark.parametrize("measure, value", [("delay", 100.1999), ("delay", 99.8001), ("slew", 100.9999),
                                            ("slew", 99.0001)])
def test_delay_and_slew_just_inside_their_bounds(measure, value):
    assert not convergence.past_bound(entry(measure, value * PS, 100 * PS), RESOLUTION)


@pytest.mark.parametrize("measure", ["energy", "charge"])
@pytest.mark.parametrize("value, past", [(6.8851e-15, True), (6.6149e-15, True), (6.8849e-15, False),
                                         (6.6151e-15, False)])
def test_energy_and_charge_against_two_percent(measure, value, past):
    assert convergence.past_bound(entry(measure, value, 6.75e-15), RESOLUTION) is past


# a negative energy is judged by its size, and one near zero against 0.01 fJ
@pytest.mark.parametrize("value, reference, past", [(-7.39e-15, -4.96e-15, True), (-5.0e-15, -4.96e-15, False),
                                                    (1.01e-17, 0.0, True), (0.99e-17, 0.0, False),
                                                    (-1.01e-17, 1e-19, True)])
def test_energy_sign_and_floor(value, reference, past):
    assert convergence.past_bound(entry("energy", value, reference), RESOLUTION) is past


# with 0.02 ps searches a change must stay at or below 0.18 ps to prove the 0.2 ps bound
@pytest.mark.parametrize("value, reference", [(-363.4199, -363.6), (-363.6, -363.4199)])
def test_constraint_just_past_its_bound_less_the_resolution_in_either_order(value, reference):
    assert convergence.past_bound(entry("constraint", value * PS, reference * PS), RESOLUTION)


@pytest.mark.parametrize("value, reference", [(-363.4201, -363.6), (-363.6, -363.4201)])
def test_constraint_inside_its_bound_by_the_resolution_passes(value, reference):
    assert not convergence.past_bound(entry("constraint", value * PS, reference * PS), RESOLUTION)


def test_constraint_bound_follows_the_resolution():
    case = entry("constraint", -363.4201 * PS, -363.6 * PS)
    assert convergence.past_bound(case, 0.0202 * PS)
    assert not convergence.past_bound(case, 0.0200 * PS)


def test_changes_are_shares_for_delays_and_seconds_for_constraints():
    assert convergence.change(entry("slew", 26.32 * PS, 25.73 * PS)) == pytest.approx(0.0229, abs=1e-4)
    assert convergence.change(entry("constraint", 129.166 * PS, 129.253 * PS)) == pytest.approx(-0.087 * PS)


@pytest.mark.parametrize("value", [math.nan, None, "1e-10", True])
def test_garbled_value_fails(value):
    with pytest.raises(convergence.ConvergenceError, match="not two finite numbers"):
        convergence.change(entry("delay", value, 1e-10))


def test_unknown_measure_fails():
    with pytest.raises(convergence.ConvergenceError, match="not one of"):
        convergence.change(entry("power", 1e-10, 1e-10))


def test_zero_reference_delay_fails():
    with pytest.raises(convergence.ConvergenceError, match="no relative change"):
        convergence.change(entry("delay", 1e-10, 0.0))


# inv_1 at 1.5 ns and 0.5 fF crosses its output threshold before its input does
@pytest.mark.parametrize("value, past", [(-22.4172e-12, False), (-22.4174e-12, True), (-22.3277e-12, True)])
def test_negative_delay_is_judged_by_its_size(value, past):
    assert convergence.past_bound(entry("delay", value, -22.3725e-12), RESOLUTION) is past


@pytest.mark.parametrize("sizes", [(0.1, -0.3), (-0.3, 0.1)])
def test_largest_change_in_either_order(sizes):
    entries = [entry("constraint", (100 + size) * PS, 100 * PS, key=(f"k{index}",)) for index, size in enumerate(sizes)]
    assert convergence.largest(entries)["key"] == [f"k{sizes.index(-0.3)}"]


def test_largest_of_nothing_fails():
    with pytest.raises(convergence.ConvergenceError, match="no change"):
        convergence.largest([])


# judging results files

@pytest.mark.parametrize("reference, code", [(-363.6, 0), (-363.4199, 1)])
def test_judge_exit_code_follows_the_bounds(tmp_path, capsys, reference, code):
    path = results_file(tmp_path, [entry("delay", 100 * PS, 100.1 * PS),
                                   entry("constraint", -363.6 * PS, reference * PS, key=("fall", 1.5, 1.5),
                                         kind="setup and hold")], name="hold_D")
    assert convergence.main(["judge", str(path)]) == code
    output = capsys.readouterr().out
    assert output.rstrip().endswith("FAIL" if code else "PASS")
    assert ("miss convergence" in output) == bool(code)


def test_judge_prints_the_worst_of_each_bench_kind_and_measure(tmp_path, capsys):
    path = results_file(tmp_path, [entry("delay", 100.1 * PS, 100 * PS), entry("delay", 99.95 * PS, 100 * PS),
                                   entry("slew", 20.1 * PS, 20 * PS, key=("a0.rise_transition", 0.01, 0.0005))])
    assert convergence.main(["judge", str(path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert any(row[3:7] == ["clock", "arc", "delay", "+0.100%"] for row in rows)
    assert any(row[3:7] == ["clock", "arc", "slew", "+0.500%"] for row in rows)


@pytest.mark.parametrize("case, message", [
    ("missing", "is missing"),
    ("garbled", "is not JSON"),
    ("no_entries", "holds no entries"),
    ("no_resolution", "has no resolution"),
    ("coarse_search", "was searched to"),
    ("other_reference", "has the reference"),
])
def test_unreadable_results_fail(tmp_path, capsys, case, message):
    path = tmp_path / "convergence.json"
    if case == "garbled":
        path.write_text('{"cell": ')
    elif case == "no_entries":
        path = results_file(tmp_path, [])
    elif case == "no_resolution":
        path = results_file(tmp_path, [entry("delay", 1e-10, 1e-10)])
        data = json.loads(path.read_text())
        del data["resolution"]
        path.write_text(json.dumps(data))
    elif case == "coarse_search":
        path = results_file(tmp_path, [entry("delay", 1e-10, 1e-10)], resolution=-1e-12)
    elif case == "other_reference":
        path = results_file(tmp_path, [entry("delay", 1e-10, 1e-10)], reference=dict(step=0.5, tolerance=0.1))
    assert convergence.main(["judge", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_judging_nothing_fails(capsys):
    assert convergence.main(["judge"]) == 1
    assert "no results to judge" in capsys.readouterr().err


# runs

def test_measure_runs_the_bench_and_then_the_finer_reference(monkeypatch, tmp_path):
    asked = []

    def entries(job, arc, precision):
        asked.append((arc.group, precision))
        value = 73.176 * PS if precision == bench.Precision() else 73.303 * PS
        return {("rise", 0.01, 0.01): ("setup and hold", "constraint", value)}

    monkeypatch.setattr(convergence, "constraint_entries", entries)
    job = convergence.Job(cells.cell("dfxtp_1"), "tt_025C_1v80", tmp_path)
    result = convergence.measure(job, "setup_D")
    assert asked == [("setup_D", bench.Precision()), ("setup_D", bench.Precision(step=0.25, tolerance=0.1))]
    assert result["entries"] == [dict(key=["rise", 0.01, 0.01], bench_kind="setup and hold", measure="constraint",
                                      bench=73.176 * PS, reference=73.303 * PS)]


def test_unknown_group_fails(tmp_path):
    job = convergence.Job(cells.cell("dfxtp_1"), "tt_025C_1v80", tmp_path)
    with pytest.raises(convergence.ConvergenceError, match="no table group recovery_RESET_B"):
        convergence.measure(job, "recovery_RESET_B")


@pytest.mark.parametrize("name, plan_kind, kind", [
    ("dfxtp_1", "clocked", "clock arc"), ("dfrtp_4", "clear", "clear arc"),
    ("dlxtn_2", "combinational", "latch D-to-Q"), ("dlxtn_2", "clocked", "latch GATE_N-to-Q"),
    ("dlclkp_2", "combinational", "clock-gate arc"), ("xor2_1", "combinational", "gate"),
])
def test_every_delay_bench_has_its_kind(name, plan_kind, kind):
    assert convergence.delay_kind(cells.cell(name), plan_kind) == kind


def test_every_arc_is_searched_at_its_own_points(monkeypatch, tmp_path):
    # a pulse width takes the first slew of each point, once
    asked = {}

    def search(job, arc, order, seeds, thresholds, name, **options):
        asked[arc.group] = (list(order), sorted({edge for edge, _ in seeds}), options["resolution_s"])
        return {point: {edge: 1e-10 for edge in arc.edges} for point in order}

    monkeypatch.setattr(convergence.constraint, "search", search)
    monkeypatch.setattr(convergence, "kit_thresholds", lambda: None)
    job = convergence.Job(cells.cell("dfrtp_4"), "tt_025C_1v80", tmp_path)
    for arc in job.cell.constraint_arcs:
        values = convergence.constraint_values(job, arc, convergence.CONSTRAINT_POINTS)
        assert len(values) == len(convergence.arc_points(arc, convergence.CONSTRAINT_POINTS)) * len(arc.edges)
    assert asked["setup_D"] == (convergence.CONSTRAINT_POINTS, ["fall", "rise"], RESOLUTION)
    assert asked["width_CLK"] == ([(0.01,), (1.5,), (0.15,)], ["fall", "rise"], RESOLUTION)
    assert asked["recovery_RESET_B"][1] == ["rise"] and asked["width_RESET_B"][1] == ["fall"]


def test_points_are_the_grid_corners_and_its_middle():
    slews, loads = bench.SLEWS_NS, bench.LOADS_PF
    corners = {(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])}
    assert set(convergence.DELAY_POINTS) == corners | {(slews[2], loads[2])}
    assert set(convergence.CONSTRAINT_POINTS) == {(a, b) for a in (slews[0], slews[-1])
                                                   for b in (slews[0], slews[-1])} | {(slews[2], slews[2])}


# dfxtp_1 at 0.01 ns and 120 fF: 402.1 fJ from the supply, of which 0.12 pF * (1.8 V)^2 = 388.8 fJ is the load's
def test_rising_output_energy_is_judged_without_the_load(monkeypatch, tmp_path):
    class Plan:
        name, arc, kind = "a0s0", 0, "clocked"

    class Bench:
        plans = [Plan()]

        def __init__(self, *arguments):
            pass

        def measure(self, points, name):
            return {point: {"a0.cell_rise": 3e-10, "a0.cell_fall": 3e-10, "a0.rise_transition": 5e-11,
                            "a0.fall_transition": 5e-11, "a0s0.energy_q_rise": 402.1e-15,
                            "a0s0.energy_q_fall": 5.0e-15, "a0s0.charge_clk_rise": -3.7e-15, "a0.slowest_rise": 0}
                    for point in points}

    monkeypatch.setattr(convergence.delay, "DelayBench", Bench)
    monkeypatch.setattr(convergence, "kit_thresholds", lambda: None)
    job = convergence.Job(cells.cell("dfxtp_1"), "tt_025C_1v80", tmp_path)
    entries = convergence.delay_entries(job, bench.Precision())
    assert entries[("a0s0.energy_q_rise", 0.01, 0.12)][1:] == ("energy", pytest.approx(13.3e-15, abs=1e-17))
    assert entries[("a0s0.energy_q_rise", 0.01, 0.0005)][2] == pytest.approx(402.1e-15 - 1.62e-15)
    assert entries[("a0s0.energy_q_fall", 0.01, 0.12)][2] == 5.0e-15
    assert entries[("a0s0.charge_clk_rise", 0.01, 0.12)][1:] == ("charge", -3.7e-15)
    assert "a0.slowest_rise" not in {key[0] for key in entries}
