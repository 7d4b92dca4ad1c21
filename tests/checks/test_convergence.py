import math

import pytest

from rageflop.checks import convergence
from rageflop.measure import bench, constraint_layout, delay_layout

PS = 1e-12
DELAY = (0.01, 0.0005, "cell_rise")
SLEW = (0.01, 0.0005, "rise_transition")
HOLD = ("hold_D", 1.5, 1.5, "fall")


def delay_change(bench, half):
    return convergence.changes({DELAY: bench}, {DELAY: half}, relative=True)


def constraint_change(bench, half):
    return convergence.changes({HOLD: bench}, {HOLD: half}, relative=False)


RESOLUTION = convergence.RESOLUTION_S


@pytest.mark.parametrize("bench", [100.2001 * PS, 99.7999 * PS])
def test_delay_just_past_its_bound_in_either_order(bench):
    assert convergence.past_bounds(delay_change(bench, 100 * PS), {}, RESOLUTION) == [DELAY]


@pytest.mark.parametrize("bench", [100.1999 * PS, 99.8001 * PS])
def test_delay_just_inside_its_bound_passes(bench):
    assert convergence.past_bounds(delay_change(bench, 100 * PS), {}, RESOLUTION) == []


def test_slew_past_the_delay_bound_is_shown_not_judged():
    changes = convergence.changes({SLEW: 26.32 * PS}, {SLEW: 25.73 * PS}, relative=True)
    assert changes[SLEW] == pytest.approx(0.0229, abs=1e-4)
    assert convergence.past_bounds(changes, {}, RESOLUTION) == []


# with 0.02 ps searches a change must stay at or below 0.18 ps to prove the 0.2 ps bound
@pytest.mark.parametrize("bench, half", [(-363.4199 * PS, -363.6 * PS), (-363.6 * PS, -363.4199 * PS)])
def test_constraint_just_past_its_bound_less_the_resolution_in_either_order(bench, half):
    assert convergence.past_bounds({}, constraint_change(bench, half), RESOLUTION) == [HOLD]


@pytest.mark.parametrize("bench, half", [(-363.4201 * PS, -363.6 * PS), (-363.6 * PS, -363.4201 * PS)])
def test_constraint_inside_its_bound_by_the_resolution_passes(bench, half):
    assert convergence.past_bounds({}, constraint_change(bench, half), RESOLUTION) == []


def test_constraint_bound_follows_the_resolution():
    change = constraint_change(-363.4201 * PS, -363.6 * PS)
    assert convergence.past_bounds({}, change, 0.0202 * PS) == [HOLD]
    assert convergence.past_bounds({}, change, 0.0200 * PS) == []


@pytest.mark.parametrize("first, second", [({DELAY: 1e-10, SLEW: 2e-11}, {DELAY: 1e-10}),
                                           ({DELAY: 1e-10}, {DELAY: 1e-10, SLEW: 2e-11})])
def test_missing_value_in_either_run_fails(first, second):
    with pytest.raises(convergence.ConvergenceError, match="no value for"):
        convergence.changes(first, second, relative=True)


@pytest.mark.parametrize("value", [math.nan, None, "1e-10"])
def test_garbled_value_fails(value):
    with pytest.raises(convergence.ConvergenceError, match="not two finite numbers"):
        convergence.changes({DELAY: value}, {DELAY: 1e-10}, relative=True)


def test_non_positive_delay_fails():
    with pytest.raises(convergence.ConvergenceError, match="not a positive time"):
        delay_change(1e-10, 0.0)


@pytest.mark.parametrize("sizes", [(0.1, -0.3), (-0.3, 0.1)])
def test_largest_change_in_either_order(sizes):
    keys = [("setup_D", 0.01, 0.01, "rise"), ("setup_D", 1.5, 1.5, "rise")]
    changes = dict(zip(keys, (size * PS for size in sizes)))
    assert convergence.largest(changes) == keys[sizes.index(-0.3)]


def test_largest_change_keeps_to_the_named_metrics():
    changes = {DELAY: 0.001, SLEW: -0.02}
    assert convergence.largest(changes, convergence.JUDGED_METRICS) == DELAY
    with pytest.raises(convergence.ConvergenceError, match="no change"):
        convergence.largest({SLEW: 0.02}, ("cell_fall",))


@pytest.mark.parametrize("hold_half, code", [(-363.6 * PS, 0), (-363.4199 * PS, 1)])
def test_exit_code_follows_the_bounds(monkeypatch, capsys, hold_half, code):
    def delays(job, factor):
        return {DELAY: 1e-10, SLEW: 2e-11}

    def constraints(job, points, factor=1.0, load_pf=constraint_layout.CONSTRAINT_LOAD_PF,
                    resolution_s=convergence.RESOLUTION_S):
        return {HOLD: -363.6 * PS if factor == 1.0 else hold_half}

    monkeypatch.setattr(convergence, "delay_values", delays)
    monkeypatch.setattr(convergence, "constraint_values", constraints)
    assert convergence.main(["dfxtp_1", "tt_025C_1v80"]) == code
    assert capsys.readouterr().out.rstrip().endswith("FAIL" if code else "PASS")


def test_step_factor_is_restored_after_an_error():
    saved = bench.MAX_STEP_S
    with pytest.raises(RuntimeError):
        with convergence.step_factor(0.5):
            assert bench.MAX_STEP_S == saved / 2
            assert delay_layout.delay_max_step(0.12) == saved / 2
            raise RuntimeError("stop")
    assert bench.MAX_STEP_S == saved


def test_load_table_prints_the_loaded_value_less_the_base(monkeypatch, capsys):
    def constraints(job, points, factor=1.0, load_pf=constraint_layout.CONSTRAINT_LOAD_PF,
                    resolution_s=convergence.RESOLUTION_S):
        return {HOLD: (-363.644 if load_pf == constraint_layout.CONSTRAINT_LOAD_PF else -365.048) * PS}

    monkeypatch.setattr(convergence, "constraint_values", constraints)
    assert convergence.main(["dfxtp_1", "tt_025C_1v80", "--load", "0.002"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["hold_D", "1.5", "1.5", "fall", "-363.644", "-365.048", "-1.404"] in rows
    assert rows[-1][:4] == ["largest", "move", "-1.404", "ps"]


def test_survey_compares_each_factor_with_the_finest(monkeypatch, capsys):
    def delays(job, factor):
        return {DELAY: (100 + factor) * PS}

    monkeypatch.setattr(convergence, "delay_values", delays)
    assert convergence.main(["dfxtp_1", "tt_025C_1v80", "--factors", "2", "0.5"]) == 0
    output = capsys.readouterr().out
    rows = [line.split() for line in output.splitlines()]
    assert "changes against x0.5" in output
    # the largest step at 0.5 fF is half the bench's step, so 1.2175 ps at x0.5 and 4.87 ps at x2
    assert ["0.01", "0.0005", "1.218", "4.87"] in rows
    assert ["0.01", "0.0005", "cell_rise", "100.500", "102.000", "+1.493"] in rows


def test_step_factor_checks_that_step_against_half_of_it(monkeypatch, capsys):
    asked = []

    def delays(job, factor):
        asked.append(("delay", factor))
        return {DELAY: 1e-10, SLEW: 2e-11}

    def constraints(job, points, factor=1.0, load_pf=constraint_layout.CONSTRAINT_LOAD_PF,
                    resolution_s=convergence.RESOLUTION_S):
        asked.append(("constraint", factor))
        return {HOLD: -363.6 * PS}

    monkeypatch.setattr(convergence, "delay_values", delays)
    monkeypatch.setattr(convergence, "constraint_values", constraints)
    assert convergence.main(["dfxtp_1", "tt_025C_1v80", "--step-factor", "0.5"]) == 0
    assert sorted(asked) == [("constraint", 0.25), ("constraint", 0.5), ("delay", 0.25), ("delay", 0.5)]
    assert "largest step 2.435 ps (bench) against 1.218 ps (half)" in capsys.readouterr().out


def test_every_arc_is_searched_at_its_own_points(monkeypatch):
    # a pulse width takes the first slew of each point, once
    asked = {}

    def search(job, arc, order, seeds, thresholds, name, **options):
        asked[arc.group] = (list(order), sorted({edge for edge, _ in seeds}))
        return {point: {edge: 1e-10 for edge in arc.edges} for point in order}

    monkeypatch.setattr(convergence.constraint, "search", search)
    monkeypatch.setattr(convergence, "kit_thresholds", lambda: None)
    job = convergence.Job(convergence.cells.cell("dfrtp_4"), "tt_025C_1v80")
    values = convergence.constraint_values(job, convergence.LOAD_POINTS)
    assert asked["setup_D"] == (convergence.LOAD_POINTS, ["fall", "rise"])
    assert asked["width_CLK"] == ([(0.01,), (1.5,), (0.0185,)], ["fall", "rise"])
    assert asked["recovery_RESET_B"][1] == ["rise"] and asked["width_RESET_B"][1] == ["fall"]
    assert ("width_RESET_B", 0.0185, "fall") in values and ("removal_RESET_B", 0.0185, 1.43, "rise") in values


def test_width_rows_print_one_slew(capsys):
    key = ("width_CLK", 0.01, "rise")
    convergence.print_constraints({key: 161.688 * PS}, {key: 161.9 * PS}, {key: -0.212 * PS}, ("bench", "half"))
    assert capsys.readouterr().out.splitlines()[1].split() == ["width_CLK", "0.01", "-", "rise", "161.688", "161.900",
                                                               "-0.212"]
