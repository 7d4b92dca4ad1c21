from pathlib import Path

import pytest

from rageflop.spice.netlist import read_subcircuit
from rageflop.spice.switch import SwitchError, SwitchLevel

HERE = Path(__file__).resolve().parents[1]
FLOP = read_subcircuit(HERE / "fixtures" / "sky130_fd_sc_hd__dfxtp_1.spice", "sky130_fd_sc_hd__dfxtp_1")


@pytest.mark.parametrize("data", [0, 1])
def test_flop_captures_on_the_rising_clock(data):
    model = SwitchLevel(FLOP)
    values = model.sequence([{"CLK": 0, "D": data}, {"CLK": 1, "D": data}, {"CLK": 1, "D": 1 - data},
                             {"CLK": 0, "D": 1 - data}])
    assert values["Q"] == data


def test_flop_output_unknown_before_any_clock():
    values = SwitchLevel(FLOP).sequence([{"CLK": 0, "D": 1}])
    assert values["Q"] is None


def test_node_on_both_rails_fails_naming_node_and_inputs():
    model = SwitchLevel(read_subcircuit(HERE / "cases" / "netlists" / "contention.sp", "nokit_contention"))
    assert model.settle({"A": 1, "B": 1})["Y"] == 0
    with pytest.raises(SwitchError, match=r"node Y is driven to both rails with inputs \{'A': 0, 'B': 1\}"):
        model.settle({"A": 0, "B": 1})


def test_oscillating_ring_fails():
    model = SwitchLevel(read_subcircuit(HERE / "cases" / "netlists" / "ring.sp", "nokit_ring"))
    assert model.settle({"EN": 0})["Y"] == 1
    with pytest.raises(SwitchError, match="no stable state"):
        model.sequence([{"EN": 0}, {"EN": 1}])


def test_unknown_input_fails():
    with pytest.raises(SwitchError, match="nokit is not a port"):
        SwitchLevel(FLOP).settle({"nokit": 1})


STACK = read_subcircuit(HERE / "cases" / "netlists" / "stack.sp", "nokit_stack")


@pytest.mark.parametrize("inputs, floating", [
    ({"A": 0, "B": 0}, ["mid"]), ({"A": 1, "B": 0}, []), ({"A": 0, "B": 1}, []), ({"A": 1, "B": 1}, []),
])
def test_stack_node_floats_only_with_both_devices_off(inputs, floating):
    model = SwitchLevel(STACK)
    values = model.settle(inputs)
    assert model.floating(values, inputs) == floating


def test_floating_node_keeps_the_level_that_its_last_driver_left():
    model = SwitchLevel(STACK)
    values = model.sequence([{"A": 1, "B": 0}, {"A": 0, "B": 0}])
    assert values["mid"] == 1
    assert model.floating(values, {"A": 0, "B": 0}) == ["mid"]


def test_flop_master_stack_floats_with_the_clock_low():
    model = SwitchLevel(FLOP)
    steps = [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, {"CLK": 1, "D": 0}, {"CLK": 0, "D": 0}]
    values = model.sequence(steps)
    assert model.floating(values, steps[-1]) == ["a_592_47"]
