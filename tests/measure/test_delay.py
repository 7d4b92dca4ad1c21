import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from rageflop import cells
from rageflop.ageing import corners
from rageflop.measure import bench, delay, delay_layout
from rageflop.measure.bench import CharacterizationError, Job, write_netlists
from rageflop.measure.stimulus import Thresholds
from rageflop.spice.netlist import read_subcircuit
from rageflop.spice.switch import SwitchLevel

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
NS = 1e-9
VDD = 1.8
THRESHOLDS = Thresholds()


def model(name):
    cell = cells.cell(name)
    return SwitchLevel(read_subcircuit(FIXTURES / f"{cell.full_name}.spice", cell.full_name))


def plans(name):
    return {plan.name: plan for plan in delay_layout.plan_benches(cells.cell(name), model(name))}


def level_at(pwl, time):
    """Level of a piecewise-linear source at a time, in units of VDD."""
    numbers = [float(word) for word in pwl.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return (v0 + (v1 - v0) * (time - t0) / (t1 - t0)) / VDD
    return points[-1][1] / VDD


def lay_out(name, plan_name, slew=0.15, load=0.008, extras=False):
    cell = cells.cell(name)
    plan = plans(name)[plan_name]
    layout = delay_layout.lay_out(cell, plan, slew, load, THRESHOLDS, extras)
    return cell, layout, delay.expected_levels(model(name), cell, layout, plan_name)


def events(layout):
    return [(event.label, event.pin, event.edge, event.output) for event in layout.events]


# slowest side state

@pytest.mark.parametrize("delays, index", [((3e-10, 4e-10), 1), ((4e-10, 3e-10), 0), ((3e-10, 3e-10), 0)])
def test_slowest_side_state_in_either_order(delays, index):
    sides = [{"cell_fall": value} for value in delays]
    assert delay.slowest(sides, "fall") == index


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_keeps_the_slowest_delay_and_the_largest_transition(order):
    # the slower side has the smaller transition, so its own transition would not be the largest
    measured = [{"cell_fall": 5e-10, "fall_transition": 1e-10}, {"cell_fall": 4e-10, "fall_transition": 3e-10}]
    sides = [measured[index] for index in order]
    cell = cells.cell("dfrtp_4")
    arc = replace(cell.delay_arcs[1], sides=({"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}))
    cell = replace(cell, delay_arcs=[arc])
    bench_plans = [delay_layout.Plan(f"a0s{index}", 0, index, "clear", ()) for index in range(2)]
    result = delay.combine(cell, bench_plans, {f"a0s{index}": values for index, values in enumerate(sides)},
                           Thresholds(slew_derate=0.5))
    assert result["a0.cell_fall"] == 5e-10
    assert result["a0.fall_transition"] == pytest.approx(6e-10)
    assert result["a0.slowest_fall"] == order.index(0)
    assert "a0.cell_rise" not in result


# bench layouts

def test_clocked_rising_edge_layout():
    cell, layout, (before, end) = lay_out("dfxtp_1", "a0s0")
    pwl = layout.pwl()
    clock_rises = [time for time, pin, value in sorted(layout.steps) if pin == "CLK" and value == 1]
    assert len(clock_rises) == 4
    assert events(layout) == [
        ("q_rise", "CLK", "rise", "rise"), ("q_fall", "CLK", "rise", "fall"), ("clk_rise", "CLK", "rise", None),
        ("clk_fall", "CLK", "fall", None), ("d_rise", "D", "rise", None), ("d_fall", "D", "fall", None)]
    # D moves while the clock is low, and holds 1 at the pulse that moves Q up and 0 at the one that moves it down
    for event in layout.events:
        if event.pin == "D":
            assert level_at(pwl["clk"], event.time) == 0
    assert level_at(pwl["d"], clock_rises[1]) == 1 and level_at(pwl["d"], clock_rises[2]) == 0
    # the stored state before each event
    assert before == {"q_rise": 0, "q_fall": 1, "clk_rise": 0, "clk_fall": 0, "d_rise": 0, "d_fall": 1}
    assert end == 0


def test_clocked_falling_edge_layout_opens_the_latch_with_a_falling_gate():
    cell, layout, (before, _) = lay_out("dlxtn_2", "a1s0")
    pwl = layout.pwl()
    assert level_at(pwl["gate_n"], 0) == 1
    assert [(label, edge, output) for label, _, edge, output in events(layout)][:4] == [
        ("q_rise", "fall", "rise"), ("q_fall", "fall", "fall"), ("gate_n_fall", "fall", None),
        ("gate_n_rise", "rise", None)]
    for event in layout.events:
        if event.pin == "D":
            assert level_at(pwl["gate_n"], event.time) == 1
    assert before["q_rise"] == 0 and before["q_fall"] == 1


@pytest.mark.parametrize("plan_name, clock, data", [("a1s0", 0, 0), ("a1s1", 0, 1), ("a1s2", 1, 0), ("a1s3", 1, 1)])
def test_clear_layout_drops_a_stored_one_in_each_side_state(plan_name, clock, data):
    cell, layout, (before, end) = lay_out("dfrtp_4", plan_name)
    pwl = layout.pwl()
    assert events(layout) == [("q_fall", "RESET_B", "fall", "fall"), ("reset_b_rise", "RESET_B", "rise", None),
                              ("reset_b_fall", "RESET_B", "fall", None)]
    measured = layout.events[0]
    assert (level_at(pwl["clk"], measured.start), level_at(pwl["d"], measured.start)) == (clock, data)
    assert level_at(pwl["reset_b"], 0) == 1
    assert before == {"q_fall": 1, "reset_b_rise": 0, "reset_b_fall": 0}
    assert end == 0
    # the edges that load Q run at the smallest slew, the measured ones at the table's
    clock_edge = layout.waves["CLK"].edges[0]
    assert clock_edge[2] - clock_edge[0] == pytest.approx(THRESHOLDS.ramp(0.01 * NS, "rise"))
    assert measured.ramp == pytest.approx(THRESHOLDS.ramp(0.15 * NS, "fall"))


def test_combinational_layout_with_a_still_state():
    plan = plans("nand2_1")["a0s0"]
    assert plan.still == (("B", 0),) and plan.extras == ("B",)
    cell, layout, (before, end) = lay_out("nand2_1", "a0s0", extras=True)
    assert events(layout) == [
        ("y_fall", "A", "rise", "fall"), ("y_rise", "A", "fall", "rise"), ("a_rise", "A", "rise", None),
        ("a_fall", "A", "fall", None), ("b_rise", "B", "rise", None), ("b_fall", "B", "fall", None)]
    pwl = layout.pwl()
    assert level_at(pwl["b"], layout.events[0].start) == 1 and level_at(pwl["b"], layout.events[2].start) == 0
    assert before == {"y_fall": 1, "y_rise": 0, "a_rise": 1, "a_fall": 1, "b_rise": 1, "b_fall": 1}
    assert end == 1
    # the output events and the still events of A have equal windows, so their leakage cancels
    assert len({event.window for event in layout.events[:4]}) == 1


def test_still_level_that_moves_the_output_leaves_it_time_to_settle():
    # nor2_1: B rising to its still level pulls Y down, which at 120 fF takes nanoseconds
    cell, layout, (before, _) = lay_out("nor2_1", "a0s0", slew=0.01, load=0.12)
    b_edge = [time for time, pin, value in layout.steps if pin == "B"][0]
    still = layout.events[2]
    assert (still.label, before["a_rise"]) == ("a_rise", 0)
    assert still.start - b_edge >= delay_layout.gate_settle_time(0.12)


def test_combinational_layout_without_a_still_state():
    plan = plans("xor2_1")["a1s0"]
    assert plan.still == () and plan.extras == ()
    cell, layout, (before, _) = lay_out("xor2_1", "a1s0", extras=True)
    assert events(layout) == [("x_fall", "A", "rise", "fall"), ("x_rise", "A", "fall", "rise")]
    assert before == {"x_fall": 1, "x_rise": 0}


def test_clock_gate_enable_leaves_gclk_still_while_the_clock_moves():
    plan = plans("dlclkp_2")["a0s0"]
    assert plan.still == (("GATE", 0),) and plan.extras == ("GATE",)
    _, layout, (before, _) = lay_out("dlclkp_2", "a0s0", extras=True)
    assert [event.label for event in layout.events] == ["gclk_rise", "gclk_fall", "clk_rise", "clk_fall",
                                                        "gate_rise", "gate_fall"]
    assert before["clk_rise"] == before["gate_rise"] == 0


def test_extra_pins_of_a_clocked_bench_flip_with_the_output_still():
    plan = plans("sdfxtp_1")["a0s2"]
    assert plan.extras == ("D", "SCE")
    _, layout, (before, _) = lay_out("sdfxtp_1", "a0s2", extras=True)
    assert [event.label for event in layout.events][-4:] == ["d_rise", "d_fall", "sce_fall", "sce_rise"]
    assert all(level == 0 for label, level in before.items() if label.startswith(("d_", "sce_")))


def test_deck_point_measures_each_event_and_checks_levels():
    cell, layout, _ = lay_out("dfrtp_4", "a1s1", slew=0.5, load=0.03)
    point = delay.deck_point("p3.a1s1", layout, 0.03, THRESHOLDS)
    assert 'echo "p3.a1s1.cell_fall = $&delay"' in point["lines"]
    assert not any("cell_rise" in line for line in point["lines"])
    assert "meas tran t_input when v(reset_b)=0.9 fall=1 from=" + f"{layout.events[0].start:.6e}" in point["lines"]
    for label in ("q_fall", "reset_b_rise", "reset_b_fall"):
        assert f'echo "p3.a1s1.energy_{label} = $&energy_{label}"' in point["lines"]
        assert f"meas tran charge_{label} integ i(vreset_b) from=" in " ".join(point["lines"])
        assert f"meas tran level_{label} find v(q) at=" in " ".join(point["lines"])
    assert set(point["pwl"]) == {"clk", "d", "reset_b"}
    assert float(point["stop"]) == pytest.approx(layout.stop)
    assert point["loads"] == {"q": "3.000000e-14"}


# end of each bench and its steps

@pytest.mark.parametrize("name, plan_name, extras", [
    ("dfxtp_1", "a0s0", False), ("dfrtp_4", "a0s0", True), ("dfrtp_4", "a1s2", False), ("dlxtn_2", "a1s0", False),
    ("dlxtn_2", "a0s0", True), ("dlclkp_2", "a0s0", True), ("xor2_1", "a0s0", False), ("nand2_1", "a0s0", True),
], ids=["clock", "clock_extras", "clear", "latch_gate", "latch_d_extras", "clock_gate_extras", "gate", "gate_extras"])
@pytest.mark.parametrize("slew, load", [(0.01, 0.0005), (1.5, 0.12)])
def test_bench_ends_just_after_its_last_window(name, plan_name, extras, slew, load):
    assert bool(plans(name)[plan_name].extras) is extras
    _, layout, _ = lay_out(name, plan_name, slew, load, extras)
    last = max(event.start - 0.02 * NS + event.window for event in layout.events)
    assert layout.stop == pytest.approx(last + delay_layout.END_TAIL_S)
    assert all(end <= last for wave in layout.waves.values() for _, _, end, _ in wave.edges)


def test_largest_step_is_a_fiftieth_of_the_longest_window():
    _, layout, _ = lay_out("dfrtp_4", "a0s0", slew=1.5, load=0.12)
    longest = max(event.window for event in layout.events)
    point = delay.deck_point("p0.a0s0", layout, 0.12, THRESHOLDS)
    assert float(point["max_step"]) == pytest.approx(longest / 50, rel=1e-3)
    with bench.precision(step=0.25):
        finer = delay.deck_point("p0.a0s0", layout, 0.12, THRESHOLDS)
    assert float(finer["max_step"]) == pytest.approx(longest / 200, rel=1e-3)


def test_every_integration_bound_is_a_time_point():
    _, layout, _ = lay_out("dfrtp_4", "a1s1", slew=0.5, load=0.03, extras=False)
    point = delay.deck_point("p3.a1s1", layout, 0.03, THRESHOLDS)
    numbers = [float(word) for word in point["marks"].split()]
    times, volts = numbers[0::2], numbers[1::2]
    bounds = {float(word.split("=")[1]) for line in point["lines"] if " integ " in line
              for word in line.split() if word.startswith(("from=", "to="))}
    windows = [(event.start - 0.02 * NS, event.start - 0.02 * NS + event.window) for event in layout.events]
    assert bounds == {float(f"{time:.6e}") for window in windows for time in window}
    assert set(times) == bounds | {0.0} and times == sorted(times) and set(volts) == {0.0}


# Without a time point at each bound, the input charges at 0.01 ns came out 47% high.
@pytest.mark.ngspice
def test_charges_and_energies_match_a_fine_step(job):
    runs = delay.DelayBench(job, THRESHOLDS, 0.0005)
    values = runs.measure([(0.01, 0.0005)], "marks")[(0.01, 0.0005)]
    with bench.precision(step=0.02):
        fine = runs.measure([(0.01, 0.0005)], "fine")[(0.01, 0.0005)]
    keys = [key for key in values if ".charge_" in key or ".energy_" in key]
    assert len(keys) == 12
    for key in keys:
        assert values[key] == pytest.approx(fine[key], rel=0.02, abs=1e-17), key


class DeckRendered(Exception):
    pass


@pytest.mark.parametrize("name, kind", [("xor2_1", "gate"), ("dlclkp_2", "delay"), ("dfxtp_1", "delay")])
def test_gates_run_their_own_tolerances(monkeypatch, tmp_path, name, kind):
    job = Job(cells.cell(name), corners.FRESH, tmp_path)
    job.extracted.parent.mkdir(parents=True)
    shutil.copy(FIXTURES / f"{job.cell.full_name}.spice", job.extracted)
    write_netlists(job)

    def run(deck, *arguments):
        raise DeckRendered(deck)

    monkeypatch.setattr(delay.ngspice, "run", run)
    with pytest.raises(DeckRendered) as rendered:
        delay.DelayBench(job, THRESHOLDS, 0.0005).measure([(0.01, 0.0005)])
    assert f".option method=gear {bench.Precision().tolerances(kind)} gmin=1e-15" in str(rendered.value).splitlines()


def test_integration_bound_at_the_start_fails():
    with pytest.raises(CharacterizationError, match="not after the start"):
        delay.integration_marks(["meas tran supply integ i(vvpwr) from=0.000000e+00 to=1.0e-09"])


# failures

def test_side_state_with_two_toggled_pins_fails():
    cell = cells.cell("edfxtp_1")
    arc = replace(cell.delay_arcs[0], sides=({"D": cells.TOGGLE, "DE": cells.TOGGLE},))
    with pytest.raises(CharacterizationError, match="2 toggled pins"):
        delay_layout.plan_benches(replace(cell, delay_arcs=[arc]), model("edfxtp_1"))


def test_side_state_naming_no_input_fails():
    cell = cells.cell("nand2_1")
    arc = replace(cell.delay_arcs[0], sides=({"C": 1},))
    with pytest.raises(CharacterizationError, match="names C, not an input"):
        delay_layout.plan_benches(replace(cell, delay_arcs=[arc]), model("nand2_1"))


def test_arc_whose_sense_the_netlist_contradicts_fails():
    cell = cells.cell("nand2_1")
    arc = replace(cell.delay_arcs[0], timing_sense="positive_unate")
    cell = replace(cell, delay_arcs=[arc])
    plan = delay_layout.plan_benches(cell, model("nand2_1"))[0]
    layout = delay_layout.lay_out(cell, plan, 0.15, 0.008, THRESHOLDS)
    with pytest.raises(CharacterizationError, match="Y at 1 and then 0 across y_rise, which the bench says makes a rise"):
        delay.expected_levels(model("nand2_1"), cell, layout, plan.name)


def test_clear_arc_of_a_cell_with_no_clocked_arc_fails():
    cell = cells.cell("dfrtp_4")
    cell = replace(cell, delay_arcs=[cell.delay_arcs[1]])
    plan = delay_layout.plan_benches(cell, model("dfrtp_4"))[0]
    with pytest.raises(CharacterizationError, match="no clocked arc to load its output"):
        delay_layout.lay_out(cell, plan, 0.15, 0.008, THRESHOLDS)


LEVELS = ({"q_rise": 0, "q_fall": 1}, 0)


@pytest.mark.parametrize("values", [
    {"level_q_rise": 0.1799, "level_q_fall": 1.6201, "level_end": 0.0},
    {"level_q_rise": 0.0, "level_q_fall": 1.8, "level_end": 0.1799},
])
def test_levels_within_a_tenth_of_the_swing_pass(values):
    delay.check_levels(cells.cell("dfxtp_1"), delay_layout.Plan("a0s0", 0, 0, "clocked", ()), (0.01, 0.0005), values,
                       LEVELS, corners.FRESH)


@pytest.mark.parametrize("values, where", [
    ({"level_q_rise": 0.1801, "level_q_fall": 1.8, "level_end": 0.0}, "q_rise finds the output at 0.180 V"),
    ({"level_q_rise": 0.0, "level_q_fall": 1.6199, "level_end": 0.0}, "q_fall finds the output at 1.620 V"),
    ({"level_q_rise": 0.0, "level_q_fall": 1.8, "level_end": 0.1801}, "end finds the output at 0.180 V"),
])
def test_level_just_past_a_tenth_of_the_swing_fails(values, where):
    with pytest.raises(CharacterizationError, match=where):
        delay.check_levels(cells.cell("dfxtp_1"), delay_layout.Plan("a0s0", 0, 0, "clocked", ()), (0.01, 0.0005), values,
                           LEVELS, corners.FRESH)


# the delay group of a cell with several arcs and side states, with made-up ngspice results

@pytest.fixture
def reset_job(tmp_path):
    job = Job(cells.cell("dfrtp_4"), corners.FRESH, tmp_path)
    job.extracted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(FIXTURES / f"{job.cell.full_name}.spice", job.extracted)
    write_netlists(job)
    return job


def test_delay_group_keeps_the_slowest_clear_state(reset_job, monkeypatch):
    # the clear arc's side states a1s0 to a1s3 take 400, 430, 410 and 420 ps
    decks = []

    def run(deck, name, run_dir, cache, expect):
        decks.append(deck)
        values = {}
        for key in expect:
            bench, metric = key.split(".")[1:]
            if metric.startswith("cell_"):
                values[key] = (400 + {"a1s0": 0, "a1s1": 30, "a1s2": 10, "a1s3": 20}.get(bench, -100)) * 1e-12
            elif metric.endswith("_transition"):
                values[key] = (50 + int(bench[-1])) * 1e-12
            else:
                values[key] = 1e-15
        return values

    monkeypatch.setattr(delay.ngspice, "run", run)
    monkeypatch.setattr(delay, "check_levels", lambda *arguments: None)
    group = delay.delay_group(reset_job, THRESHOLDS)
    assert len(decks) == 1 and decks[0].count("\ntran ") == 5 * len(group["points"])
    assert [(arc["related_pin"], arc["timing_type"], sorted(arc["tables"])) for arc in group["arcs"]] == [
        ("CLK", "rising_edge", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]),
        ("RESET_B", "clear", ["cell_fall", "fall_transition"])]
    clear = group["arcs"][1]
    size = len(group["index_1"]) * len(group["index_2"])
    assert [value for row in clear["tables"]["cell_fall"] for value in row] == pytest.approx([0.43] * size)
    assert [value for row in clear["tables"]["fall_transition"] for value in row] == pytest.approx([0.053] * size)
    assert {value for row in clear["slowest"]["fall"] for value in row} == {1}
    assert [bench["name"] for bench in group["benches"]] == ["a0s0", "a1s0", "a1s1", "a1s2", "a1s3"]
    assert group["benches"][0]["events"][-1]["label"] == "reset_b_rise"


@pytest.fixture
def scan_job(tmp_path):
    job = Job(cells.cell("sdfxtp_1"), corners.FRESH, tmp_path)
    job.extracted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(FIXTURES / f"{job.cell.full_name}.spice", job.extracted)
    write_netlists(job)
    return job


# Of the clock arc's four side states, a rising Q is slowest in one and a falling Q in another, each
# placed first and last in turn.
@pytest.mark.parametrize("rise, fall", [(0, 3), (3, 0)])
def test_scan_flop_keeps_the_slowest_side_state_of_each_output_edge(scan_job, monkeypatch, rise, fall):
    def run(deck, name, run_dir, cache, expect):
        values = {}
        for key in expect:
            bench, metric = key.split(".")[1:]
            side = int(bench[-1])
            if metric in ("cell_rise", "cell_fall"):
                slowest = rise if metric == "cell_rise" else fall
                values[key] = (300 + 20 * (side == slowest) + side) * 1e-12
            elif metric.endswith("_transition"):
                values[key] = (50 + side) * 1e-12
            else:
                values[key] = 1e-15
        return values

    monkeypatch.setattr(delay.ngspice, "run", run)
    monkeypatch.setattr(delay, "check_levels", lambda *arguments: None)
    group = delay.delay_group(scan_job, THRESHOLDS)
    assert [bench["name"] for bench in group["benches"]] == ["a0s0", "a0s1", "a0s2", "a0s3"]
    arc = group["arcs"][0]
    size = len(group["index_1"]) * len(group["index_2"])
    assert [value for row in arc["tables"]["cell_rise"] for value in row] == pytest.approx([0.32 + rise * 1e-3] * size)
    assert [value for row in arc["tables"]["cell_fall"] for value in row] == pytest.approx([0.32 + fall * 1e-3] * size)
    assert {value for row in arc["slowest"]["rise"] for value in row} == {rise}
    assert {value for row in arc["slowest"]["fall"] for value in row} == {fall}
    # the largest transition of any side state
    assert [value for row in arc["tables"]["rise_transition"] for value in row] == pytest.approx([0.053] * size)
