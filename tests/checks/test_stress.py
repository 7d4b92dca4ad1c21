import datetime
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from rageflop import cells
from rageflop.ageing.shift import threshold_shift
from rageflop.cells import Activity
from rageflop.checks import stress, stress_deck
from rageflop.checks.stress import (Row, compare, judge, largest_move, listed_keys, read_results, step_moves,
                                    verdicts, worst)
from rageflop.checks.stress_deck import (CheckError, Transient, clock_points, data_points, input_sequence, render,
                                         statistics)
from rageflop.checks.pending import Row as PendingRow
from rageflop.spice import netlist
from tests.test_make import make

CASES = Path(__file__).resolve().parents[1] / "cases" / "stress"
FIXTURE = Path(__file__).resolve().parents[1] / "fixtures" / "sky130_fd_sc_hd__dfxtp_1.spice"
VDD = 1.8


def row(difference, key="a_27_47:a_466_413:a_561_413", enumerated=0.25):
    return Row(key, enumerated, enumerated + difference)


# judging

@pytest.mark.parametrize("difference, fails", [(0.0501, True), (0.0499, False), (-0.0501, True), (-0.0499, False)])
def test_judge_at_the_limit(difference, fails):
    rows = [row(0.01, key="CLK:VPWR:a_27_47"), row(difference)]
    assert [item.key for item in judge(rows)] == (["a_27_47:a_466_413:a_561_413"] if fails else [])


@pytest.mark.parametrize("differences, expected", [
    ((0.06, -0.08), -0.08), ((-0.08, 0.06), -0.08),
    ((-0.06, 0.08), 0.08), ((0.08, -0.06), 0.08),
])
def test_worst_takes_the_largest_miss_in_either_order(differences, expected):
    rows = [row(difference, key=f"device{index}") for index, difference in enumerate(differences)]
    assert worst(rows).difference == pytest.approx(expected)
    assert len(judge(rows)) == 2


def test_no_rows_fail():
    with pytest.raises(CheckError, match="no rows"):
        judge([])


def test_device_missing_from_the_transient_fails():
    with pytest.raises(CheckError, match="no share for 1 pMOS, first D:VPWR:a_381_47"):
        compare({"CLK:VPWR:a_27_47": 0.5, "D:VPWR:a_381_47": 0.5}, {"CLK:VPWR:a_27_47": 0.5})


def test_device_unknown_to_the_enumeration_fails():
    with pytest.raises(CheckError, match="share for D:VPWR:a_381_47, which the enumeration does not know"):
        compare({"CLK:VPWR:a_27_47": 0.5}, {"CLK:VPWR:a_27_47": 0.5, "D:VPWR:a_381_47": 0.5})


@pytest.mark.parametrize("value, message", [(float("nan"), "not a number"), (True, "not a number"),
                                            (1.01, "outside 0 to 1"), (-0.01, "outside 0 to 1")])
def test_share_that_is_no_share_fails(value, message):
    with pytest.raises(CheckError, match=message):
        compare({"CLK:VPWR:a_27_47": 0.5}, {"CLK:VPWR:a_27_47": value})


def test_share_a_rounding_past_the_rails_is_clipped():
    rows = compare({"a": 1.0000000000000002, "b": 0.0}, {"a": 1.0000004, "b": -0.0000004})
    assert [(row.enumerated, row.transient) for row in rows] == [(1.0, 1.0), (0.0, 0.0)]


# results files

def test_results_file_reads():
    data, rows = read_results(CASES / "results_dfxtp_1.json")
    assert data["settings"] == stress_deck.COARSE
    assert [item.key for item in judge(rows)] == []
    assert worst(rows).key == "D:VPWR:a_381_47"


@pytest.mark.parametrize("name, message", [
    ("results_truncated.json", "does not read"),
    ("results_no_share.json", "no share for 1 pMOS, first a_27_47:a_466_413:a_561_413"),
    ("results_text_share.json", "'0.4871', not a number"),
    ("results_missing.json", "is missing"),
])
def test_bad_results_file_fails(name, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        read_results(CASES / name)


def write_results(build, difference, step="coarse"):
    data = json.loads((CASES / "results_dfxtp_1.json").read_text())
    data["devices"][1]["transient"] = data["devices"][1]["enumerated"] + difference
    path = stress.results_path(build, "dfxtp_1", step)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def pending_file(tmp_path, rows=()):
    path = tmp_path / "pending"
    path.write_text("# open items\nplan:cell:dfrtp_4   not built yet\n" + "".join(f"{key}   miss\n" for key in rows))
    return path


LISTED = "plan:stress:dfxtp_1:a_27_47:a_466_413:a_561_413"


@pytest.mark.parametrize("difference, rows, status", [
    (0.03, (), 0),
    (0.07, (), 1),
    (-0.07, (), 1),
    (0.07, (LISTED,), 0),
    (0.03, (LISTED,), 1),
    (0.03, ("plan:stress:dfxtp_1:nokit:VPWR:a_1",), 1),
    (0.03, ("plan:stress:dfrtp_4:a_27_47:a_466_413:a_561_413",), 0),
])
def test_check_command(tmp_path, capsys, difference, rows, status):
    write_results(tmp_path, difference)
    assert stress.main(["--build", str(tmp_path), "check", "dfxtp_1", "--pending",
                        str(pending_file(tmp_path, rows))]) == status
    output = capsys.readouterr()
    verdict = "listed miss" if rows == (LISTED,) and status == 0 else ("miss" if abs(difference) > 0.05 else "pass")
    assert f"{verdict} stress sky130_fd_sc_hd__dfxtp_1 a_27_47:a_466_413:a_561_413" in output.out


def test_check_command_without_results_fails(tmp_path, capsys):
    assert stress.main(["--build", str(tmp_path), "check", "dfxtp_1", "--pending", str(pending_file(tmp_path))]) == 1
    assert "is missing" in capsys.readouterr().err


def test_verdicts_name_each_problem():
    rows = [row(0.07, key="a"), row(0.01, key="b"), row(-0.06, key="c")]
    lines, problems = verdicts(rows, judge(rows), {"a", "b", "z"})
    assert [verdict for verdict, _ in lines] == ["listed miss", "pass", "miss"]
    assert problems == ["z is listed as a miss but the cell has no such pMOS",
                        "b agrees within the limit but is listed as a miss; remove its row",
                        "c misses by -0.0600"]


def test_listed_keys_take_the_cell_by_its_short_name():
    rows = [PendingRow(1, LISTED, "miss"), PendingRow(2, "plan:stress:dfrtp_4:RESET_B:VPWR:a_651_413", "miss")]
    assert listed_keys(rows, "sky130_fd_sc_hd__dfxtp_1") == {"a_27_47:a_466_413:a_561_413"}


# fine against coarse step

@pytest.mark.parametrize("moves, expected", [((0.004, -0.009), -0.009), ((-0.009, 0.004), -0.009),
                                             ((0.009, -0.004), 0.009), ((-0.004, 0.009), 0.009)])
def test_largest_move_in_either_order(moves, expected):
    fine = [Row(f"device{index}", 0.5, 0.5) for index in range(2)]
    coarse = [Row(f"device{index}", 0.5, 0.5 + move) for index, move in enumerate(moves)]
    assert largest_move(step_moves(fine, coarse))[1] == pytest.approx(expected)


def test_steps_naming_different_devices_fail():
    with pytest.raises(CheckError, match="different pMOS, first device1"):
        step_moves([Row("device0", 0.5, 0.5)], [Row("device0", 0.5, 0.5), Row("device1", 0.5, 0.5)])


@pytest.mark.parametrize("move, status", [(0.0099, 0), (-0.0099, 0), (0.0101, 1), (-0.0101, 1)])
def test_steps_command_at_the_bound(tmp_path, capsys, move, status):
    write_results(tmp_path, 0.01, "fine")
    write_results(tmp_path, 0.01 + move, "coarse")
    assert stress.main(["--build", str(tmp_path), "steps", "dfxtp_1"]) == status


# report

def test_report_names_its_run_and_gives_both_methods_and_the_shift(tmp_path, monkeypatch):
    write_results(tmp_path, 0.02, "fine")
    write_results(tmp_path, 0.024, "coarse")
    monkeypatch.setattr(stress, "commit", lambda: "abc1234")
    output = tmp_path / "stress_probability.rst"
    assert stress.main(["--build", str(tmp_path), "report", "dfxtp_1", "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == (f".. Generated by ``python3 -m rageflop.checks.stress --build {tmp_path} report dfxtp_1 "
                        f"--output {output}`` from ``{tmp_path}/checks`` at commit abc1234 on "
                        f"{datetime.date.today().isoformat()}. Do not edit.")
    summary = lines[lines.index("   * - dfxtp_1") + 1:lines.index("   * - dfxtp_1") + 8]
    assert [cell.removeprefix("     - ") for cell in summary] == [
        "3", "D 0.531, 0.492", "+0.0200 (``a_27_47:a_466_413:a_561_413``)", "+0.0240", "+0.0040",
        "1 min 12 s", "1 min 12 s"]
    device = lines.index("   * - ``a_27_47:a_466_413:a_561_413``")
    assert lines[device + 1:device + 5] == ["     - 0.2500", "     - 0.2700", "     - +0.0200",
                                            f"     - {threshold_shift(0.25) * 1000:.1f}"]


def test_report_without_the_coarse_run_fails(tmp_path, capsys):
    write_results(tmp_path, 0.01, "fine")
    assert stress.main(["--build", str(tmp_path), "report", "dfxtp_1", "--output", str(tmp_path / "out.rst")]) == 1
    assert "coarse.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


# input sequence

PROFILE = Activity("CLK", 0.5, {"D": (0.3, 0.4), "SCD": (0.5, 0.5)})


def test_fixed_seed_gives_the_same_sequence():
    first = input_sequence(PROFILE, 500, 1)
    assert first == input_sequence(PROFILE, 500, 1)
    assert first != input_sequence(PROFILE, 500, 2)
    assert first["D"] != first["SCD"]


def test_an_input_keeps_its_sequence_when_another_is_added():
    alone = input_sequence(Activity("CLK", 0.5, {"D": (0.3, 0.4)}), 500, 1)
    assert alone["D"] == input_sequence(PROFILE, 500, 1)["D"]


@pytest.mark.parametrize("probability, activity", [(0.5, 0.5), (0.3, 0.4), (0.8, 0.1)])
def test_sequence_has_the_profile_probability_and_activity(probability, activity):
    levels = input_sequence(Activity(None, 0.5, {"A": (probability, activity)}), 200000, 1)["A"]
    measured_probability, measured_activity = statistics(levels)
    assert measured_probability == pytest.approx(probability, abs=0.01)
    assert measured_activity == pytest.approx(activity, abs=0.005)


def test_statistics_of_a_known_sequence():
    assert statistics([0, 1, 1, 0]) == (0.5, pytest.approx(2 / 3))
    with pytest.raises(CheckError, match="two cycles"):
        statistics([1])


# stimulus

SETTINGS = Transient(cycles=4, segment=4, startup=1, period=10.0, slew=0.06, step=0.005)


def crossings(points, level):
    """Times where a piecewise-linear wave crosses a level, with their direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((round(t0 + (level - v0) * (t1 - t0) / (v1 - v0), 9), "rise" if v1 > v0 else "fall"))
    return found


@pytest.mark.parametrize("duty", [0.25, 0.5])
def test_clock_falls_at_each_cycle_start_and_is_high_for_the_duty(duty):
    points = clock_points(duty, 3, SETTINGS, VDD)
    assert points[0] == (0.0, VDD)
    rise = 1.0 + (1 - duty) * 10.0
    assert crossings(points, VDD / 2) == [(1.0, "fall"), (rise, "rise"), (11.0, "fall"), (rise + 10, "rise"),
                                          (21.0, "fall"), (rise + 20, "rise")]
    # the full ramp is the 20% to 80% slew over 0.6
    assert points[2][0] - points[1][0] == pytest.approx(0.1)


def test_data_changes_at_cycle_starts_only_where_its_level_changes():
    points = data_points([1, 1, 0, 0, 1], SETTINGS, VDD)
    assert points[0] == (0.0, VDD)
    assert crossings(points, VDD / 2) == [(21.0, "fall"), (41.0, "rise")]


def subcircuit(name="nor2.sp", cell="nokit_nor2"):
    return netlist.read_subcircuit(CASES / name, cell)


TWO_INPUTS = Activity(None, 0.5, {"A": (0.5, 0.5), "B": (0.5, 0.5)})


def test_cell_without_a_clock_changes_its_inputs_every_period():
    sequence = {"A": [0, 1, 0, 1, 0], "B": [1, 1, 1, 0, 0]}
    deck = render(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, sequence, SETTINGS)
    assert re.findall(r"^v(\w+) \w+ 0 pwl", deck, re.MULTILINE) == ["a", "b"]
    assert "alter @va[pwl] = [ 0 0 1.095e-08 0 1.105e-08 1.8 2.095e-08 1.8 2.105e-08 0 3.095e-08 0 " \
           "3.105e-08 1.8 4.095e-08 1.8 4.105e-08 0 ]" in deck
    assert "alter @vb[pwl] = [ 0 1.8 3.095e-08 1.8 3.105e-08 0 ]" in deck
    assert "cload_y y 0 0.002p" in deck
    # the measured window is the four cycles after the start-up cycle
    assert "meas tran s0_x1 integ stressed from=11n to=51n" in deck


def test_each_segment_replays_the_start_up_cycles_before_it():
    settings = replace(SETTINGS, segment=2)
    sequence = {"A": [0, 1, 1, 0, 0], "B": [1, 1, 0, 0, 0]}
    deck = render(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, sequence, settings)
    # segment 0 runs cycles 0 to 2 of the sequence, segment 1 cycles 2 to 4
    assert "* segment s0\nalter @va[pwl] = [ 0 0 1.095e-08 0 1.105e-08 1.8 ]" in deck
    assert "* segment s1\nalter @va[pwl] = [ 0 1.8 1.095e-08 1.8 1.105e-08 0 ]" in deck
    assert "alter @vb[pwl] = [ 0 1.8 2.095e-08 1.8 2.105e-08 0 ]" in deck
    assert "alter @vb[pwl] = [ 0 0 ]" in deck
    assert "tran 0.005n 31n 0 0.005n" in deck


def test_deck_judges_each_pmos_against_its_own_gate_net():
    profile = cells.activity("dfxtp_1")
    dfxtp_1 = netlist.read_subcircuit(FIXTURE, "sky130_fd_sc_hd__dfxtp_1")
    deck = render(dfxtp_1, FIXTURE, profile, input_sequence(profile, 5, 1), SETTINGS)
    assert "* x2 is a_27_47:a_466_413:a_561_413" in deck
    assert "let stressed = ((v(xdut.a_466_413) - v(xdut.a_27_47)) gt 0.9) or " \
           "((v(xdut.a_561_413) - v(xdut.a_27_47)) gt 0.9)\nmeas tran s0_x2 " in deck
    assert "shifted_gate" not in deck
    assert re.search(r"^vclk clk 0 pwl", deck, re.MULTILINE)


@pytest.mark.parametrize("change, message", [
    (dict(step=0.2), "shorter than the 0.1 ns ramp"),
    (dict(cycles=0), "is no run"),
    (dict(cycles=6), "6 cycles do not split into segments of 4"),
    (dict(slew=0.9), "shorter than the 1.0 ns lead-in"),
    (dict(cycles=100, segment=100), "a segment of 1011 ns runs past 953.7 ns"),
])
def test_impossible_settings_fail(change, message):
    settings = replace(SETTINGS, **change)
    sequence = {pin: [0] * (settings.startup + settings.cycles) for pin in ("A", "B")}
    with pytest.raises(CheckError, match=message):
        render(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, sequence, settings)


def test_sequence_of_the_wrong_length_fails():
    with pytest.raises(CheckError, match="input B has 4 levels, the run needs 5"):
        render(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, {"A": [0] * 5, "B": [0] * 4}, SETTINGS)


def test_control_line_too_long_for_ngspice_fails(monkeypatch):
    monkeypatch.setattr(stress_deck, "MAX_LINE", 60)
    with pytest.raises(CheckError, match="input A of segment 0 needs a control line of 128 characters, longer than 60"):
        render(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, {"A": [0, 1, 0, 1, 0], "B": [0] * 5}, SETTINGS)


# results of a run, without ngspice

def fake_run(values):
    def run(deck, name, run_dir, cache_dir, expect):
        missing = [item for item in expect if item not in values]
        assert not missing, missing
        return values
    return run


def test_shares_add_up_over_the_segments(monkeypatch, tmp_path):
    settings = replace(SETTINGS, segment=2)
    sequence = {"A": [0, 1, 1, 0, 0], "B": [1, 1, 0, 0, 0]}
    values = {"s0_points_a": 6, "s0_points_b": 6, "s1_points_a": 6, "s1_points_b": 2,
              "s0_x0": 12e-9, "s1_x0": 8e-9, "s0_x1": 1e-9, "s1_x1": 0.0}
    monkeypatch.setattr(stress.ngspice, "run", fake_run(values))
    shares, _ = stress_deck.simulate(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, sequence, settings, tmp_path,
                                tmp_path / "cache")
    assert shares == {"A:VPWR:mid": pytest.approx(0.5), "B:Y:mid": pytest.approx(0.025)}


def test_source_cut_short_in_ngspice_fails(monkeypatch, tmp_path):
    settings = replace(SETTINGS, segment=2)
    sequence = {"A": [0, 1, 1, 0, 0], "B": [1, 1, 0, 0, 0]}
    values = {"s0_points_a": 6, "s0_points_b": 6, "s1_points_a": 4, "s1_points_b": 2,
              "s0_x0": 12e-9, "s1_x0": 8e-9, "s0_x1": 1e-9, "s1_x1": 0.0}
    monkeypatch.setattr(stress.ngspice, "run", fake_run(values))
    with pytest.raises(CheckError, match="input a of segment s1 has 4 PWL values in ngspice, the deck gave 6"):
        stress_deck.simulate(subcircuit(), CASES / "nor2.sp", TWO_INPUTS, sequence, settings, tmp_path, tmp_path / "cache")


# measurement in ngspice

@pytest.mark.ngspice
def test_transient_share_of_two_inverters(tmp_path):
    # A is low three cycles in four and B one in four, so the pull-up of A is stressed 0.75 of the time
    # and that of B 0.25. The ramps are symmetric about the cycle starts, where the comparison flips.
    cell = subcircuit("inverters.sp", "nokit_inverters")
    settings = Transient(cycles=8, segment=4, startup=4, period=10.0, slew=0.04, step=0.00487)
    sequence = {"A": [0, 0, 0, 1] * 3, "B": [0, 1, 1, 1] * 3}
    shares, seconds = stress_deck.simulate(cell, CASES / "inverters.sp", TWO_INPUTS, sequence, settings, tmp_path / "run",
                                      tmp_path / "cache")
    assert shares == {"A:VPWR:Y": pytest.approx(0.75, abs=0.001), "B:VPWR:Z": pytest.approx(0.25, abs=0.001)}
    assert seconds is not None


# make

def stress_steps(build, *arguments):
    result = make(build, "-n", "check-stress", *arguments)
    assert result.returncode == 0, result.stderr
    return [line.split(f"--build {build} ", 1)[-1] for line in result.stdout.splitlines()
            if "rageflop.checks.stress" in line]


def test_make_measures_each_cell_before_the_check(tmp_path):
    build = tmp_path / "build"
    for folder in ("extracted", "checks"):
        (build / folder).mkdir(parents=True)
    assert make(build, "-t", "check-stress").returncode == 0
    assert stress_steps(build) == ["check dfxtp_1 --step coarse"]

    (build / "checks" / "stress.sky130_fd_sc_hd__dfxtp_1.coarse.json").unlink()
    assert stress_steps(build) == ["measure dfxtp_1 --step coarse", "check dfxtp_1 --step coarse"]

    assert stress_steps(build, "STRESS_CELLS=inv_1 nor2_1", "STRESS_STEP=fine") == [
        "measure inv_1 --step fine", "measure nor2_1 --step fine", "check inv_1 nor2_1 --step fine"]
