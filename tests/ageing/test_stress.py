import math
from pathlib import Path

import pytest

from rageflop import cells
from rageflop.ageing import stress
from rageflop.ageing.stress import StressError, input_chain, stress_probabilities
from rageflop.cells import Activity
from rageflop.spice import netlist

CASES = Path(__file__).resolve().parents[1] / "cases"
FIXTURE = Path(__file__).resolve().parents[1] / "fixtures" / "sky130_fd_sc_hd__dfxtp_1.spice"


def read(name, cell):
    return netlist.read_subcircuit(CASES / "stress" / name, cell)


def dfxtp_1():
    return netlist.read_subcircuit(FIXTURE, "sky130_fd_sc_hd__dfxtp_1")


# one input's two-state chain

@pytest.mark.parametrize("probability, activity", [(0.5, 0.5), (0.25, 0.3), (0.8, 0.1), (0.3, 0.6)])
def test_input_chain_gives_its_probability_and_activity(probability, activity):
    chain = input_chain("D", probability, activity)
    rise, fall = chain[0][1], chain[1][0]
    assert rise / (rise + fall) == pytest.approx(probability)
    assert (1 - probability) * rise + probability * fall == pytest.approx(activity)


@pytest.mark.parametrize("probability, activity, message", [
    (0.3, 0.601, "within 0 to 0.6"),
    (0.7, 0.601, "within 0 to 0.6"),
    (0.5, -0.001, "within 0 to 1"),
    (0.0, 0.0, "strictly between 0 and 1"),
    (1.0, 0.0, "strictly between 0 and 1"),
    ("0.5", 0.5, "not a number"),
    (0.5, float("nan"), "not a number"),
])
def test_input_chain_refuses_impossible_profiles(probability, activity, message):
    with pytest.raises(StressError, match=message):
        input_chain("D", probability, activity)


# combinational cases worked out from the truth table

def test_nor2_stack():
    sp = stress_probabilities(read("nor2.sp", "nokit_nor2"), Activity(None, 0.5, {"A": (0.5, 0.5), "B": (0.5, 0.5)}))
    assert sp["A:VPWR:mid"] == pytest.approx(0.5)
    assert sp["B:Y:mid"] == pytest.approx(0.25)


def test_nor2_stack_with_unequal_inputs_in_both_orders():
    # upper device: P(A=0); lower device: P(A=0 and B=0)
    subcircuit = read("nor2.sp", "nokit_nor2")
    first = stress_probabilities(subcircuit, Activity(None, 0.5, {"A": (0.2, 0.3), "B": (0.7, 0.4)}))
    second = stress_probabilities(subcircuit, Activity(None, 0.5, {"A": (0.7, 0.4), "B": (0.2, 0.3)}))
    assert first["A:VPWR:mid"] == pytest.approx(0.8)
    assert first["B:Y:mid"] == pytest.approx(0.8 * 0.3)
    assert second["A:VPWR:mid"] == pytest.approx(0.3)
    assert second["B:Y:mid"] == pytest.approx(0.3 * 0.8)


def test_pass_gate_passing_a_zero_is_not_stressed():
    # the pass pMOS has its gate low while EN is 1, and is stressed only when D is 1 then
    sp = stress_probabilities(read("pass_gate.sp", "nokit_pass"),
                              Activity(None, 0.5, {"D": (0.4, 0.3), "EN": (0.5, 0.5)}))
    assert sp["EN:VPWR:en_n"] == pytest.approx(0.5)
    assert sp["en_n:D:Y"] == pytest.approx(0.5 * 0.4)


# the clocked case of the review deck

def test_dfxtp_1_series_devices_near_a_quarter():
    sp = stress_probabilities(dfxtp_1(), cells.activity("dfxtp_1"))
    series = {key: value for key, value in sp.items() if "VPWR" not in key}
    assert len(series) == 4
    assert all(value == pytest.approx(0.25) for value in series.values())
    assert all(value == pytest.approx(0.5) for key, value in sp.items() if key not in series)


@pytest.mark.parametrize("duty", [0.25, 0.75])
def test_clock_inverter_follows_the_duty(duty):
    sp = stress_probabilities(dfxtp_1(), cells.activity("dfxtp_1").with_duty(duty))
    assert sp["CLK:VPWR:a_27_47"] == pytest.approx(1 - duty)
    assert sp["D:VPWR:a_381_47"] == pytest.approx(0.5)


# profiles and netlists that must fail

@pytest.mark.parametrize("profile, message", [
    (Activity("CLK", 0.0, {"D": (0.5, 0.5)}), "duty 0.0"),
    (Activity("CLK", 1.0, {"D": (0.5, 0.5)}), "duty 1.0"),
    (Activity("CLK", 0.5, {"D": (0.5, 0.5), "nokit": (0.5, 0.5)}), "nokit is not a port"),
    (Activity("CLK", 0.5, {}), "input D drives a gate"),
    (Activity("CLK", 0.5, {"D": (0.5, 0.5)}, {"D": 1}), "named twice"),
    (Activity("CLK", 0.5, {}, {"D": 2}), "must be 0 or 1"),
])
def test_bad_profile_fails(profile, message):
    with pytest.raises(StressError, match=message):
        stress_probabilities(dfxtp_1(), profile)


def test_node_driven_to_both_rails_names_node_and_inputs():
    subcircuit = netlist.read_subcircuit(CASES / "netlists" / "contention.sp", "nokit_contention")
    with pytest.raises(StressError, match=r"node Y is driven to both rails with inputs A=0 B=1"):
        stress_probabilities(subcircuit, Activity(None, 0.5, {"A": (0.5, 0.5), "B": (0.5, 0.5)}))


def test_floating_gate_names_the_gate():
    subcircuit = read("floating_gate.sp", "nokit_float")
    with pytest.raises(StressError, match=r"gate inner of inner:VPWR:Y floats with inputs A=0"):
        stress_probabilities(subcircuit, Activity(None, 0.5, {"A": (0.5, 0.5)}))


def test_state_space_limit(monkeypatch):
    monkeypatch.setattr(stress, "MAX_STATES", 2)
    with pytest.raises(StressError, match="more than 2 states"):
        stress_probabilities(dfxtp_1(), cells.activity("dfxtp_1"))


def test_every_cell_has_a_profile():
    assert set(cells.ACTIVITY) == {"dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "dlclkp_2",
                                   "inv_1", "buf_1", "nand2_1", "nor2_1", "xor2_1", "xnor2_1"}
    with pytest.raises(cells.CatalogueError, match="no stress profile"):
        cells.activity("nokit_1")


def chain_with(transitions, count):
    chain = stress.StressChain(read("nor2.sp", "nokit_nor2"), Activity(None, 0.5, {"A": (0.5, 0.5), "B": (0.5, 0.5)}))
    chain.states = [({"A": index % 2, "B": 0}, {}) for index in range(count)]
    chain.transitions = [(source, target, probability, {}, []) for source, target, probability in transitions]
    return chain


def test_two_closed_classes_fail():
    chain = chain_with([(0, 1, 1.0), (1, 1, 1.0), (2, 2, 1.0)], 3)
    with pytest.raises(StressError, match="more than one closed class"):
        chain.stationary()


def test_state_that_never_recurs_fails():
    chain = chain_with([(0, 1, 1.0), (1, 1, 1.0)], 2)
    with pytest.raises(StressError, match="never returns to the state with inputs A=0 B=0"):
        chain.stationary()


def test_two_state_chain_is_solved():
    chain = chain_with([(0, 0, 0.75), (0, 1, 0.25), (1, 0, 0.5), (1, 1, 0.5)], 2)
    assert chain.stationary() == pytest.approx([2 / 3, 1 / 3])


# edfxtp_1's SP profile summed a device's shares to 1.0000000000000002
@pytest.mark.parametrize("probability, expected", [(1.0 + 2.2e-16, 1.0), (-1e-17, 0.0), (0.25, 0.25), (1.0, 1.0)])
def test_rounding_past_a_bound_is_put_back(probability, expected):
    assert stress.bounded("A:VPWR:Y", probability) == expected


@pytest.mark.parametrize("probability", [1.0 + 1e-9, -1e-9, math.nan])
def test_a_probability_past_a_bound_by_more_than_rounding_fails(probability):
    with pytest.raises(stress.StressError, match="outside 0..1"):
        stress.bounded("A:VPWR:Y", probability)
