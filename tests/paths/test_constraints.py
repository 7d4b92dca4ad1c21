import pytest

from rageflop.paths.constraints import read_sdc
from rageflop.paths.design import PathError

from .counter8 import SDC, written_sdc


def test_design_constraints():
    constraints = read_sdc(SDC)
    assert (constraints.clock, constraints.clock_port) == ("clk", "clk")
    assert constraints.period_ns == 5.0
    assert constraints.clock_slew_ns == 0.1
    assert constraints.loads_pf == [("all_outputs", 0.005)]
    assert constraints.load_pf("count[3]") == 0.005
    assert constraints.propagated


def test_unknown_sdc_command_fails(tmp_path):
    text = SDC.read_text() + "set_clock_uncertainty 0.05 [get_clocks clk]\n"
    line = len(text.splitlines())
    with pytest.raises(PathError, match=f"line {line}: the path bench cannot repeat 'set_clock_uncertainty"):
        read_sdc(written_sdc(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    ("set_input_transition 0.1 [get_ports clk]", "", "no set_input_transition on clock port clk"),
    ("set_clock_transition 0.1 [get_clocks clk]", "", "no set_clock_transition on clock clk"),
    ("set_clock_transition 0.1 [get_clocks clk]", "set_clock_transition 0.2 [get_clocks clk]",
     "set_clock_transition 0.2 differs from the input transition 0.1"),
    ("create_clock -name clk -period 5 [get_ports clk]", "", "no create_clock"),
    ("-period 5", "-period 5x", "'5x' is not a number"),
    ("[get_clocks clk]", "[get_clocks clk] [get_ports clk]", "cannot repeat"),
    ("set_load 0.005 [all_outputs]", "set_load -0.005 [all_outputs]", "a set_load is negative"),
])
def test_garbled_constraints_fail(tmp_path, old, new, message):
    text = SDC.read_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        read_sdc(written_sdc(tmp_path, text.replace(old, new, 1)))


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(PathError, match="constraints .* are missing"):
        read_sdc(tmp_path / "absent.sdc")
