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
