import pytest

from rageflop.paths.design import PathError
from rageflop.paths.mapping import foreign_cells, parse_json

from .counter8 import CELLS, case, edited, mapped

OWN = {f"sky130_fd_sc_hd__{cell}" for cell in CELLS}


def test_mapped_netlist_is_read():
    netlist = mapped()
    assert netlist.inputs == ["clk", "reset_b", "enable"]
    assert netlist.outputs == [f"count[{bit}]" for bit in range(8)]
    counts = {}
    for instance in netlist.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    assert counts["sky130_fd_sc_hd__dfrtp_4"] == 8 and counts["sky130_fd_sc_hd__dlclkp_2"] == 1
    gate = next(instance for instance in netlist.instances if instance.name == "clock_gate")
    assert gate.pins == {"CLK": "clk", "GATE": "enable", "GCLK": "gated_clk"}
    flop = next(instance for instance in netlist.instances if instance.name == "_46_")
    assert flop.pins == {"CLK": "gated_clk", "D": "_15_[0]", "Q": "count[0]", "RESET_B": "reset_b"}
    assert foreign_cells(netlist, OWN) == []


def test_foreign_cell_is_found():
    text = edited(lambda module: module["cells"]["_41_"].update(type="sky130_fd_sc_hd__dfrtp_1"))
    assert foreign_cells(mapped(text), OWN) == ["sky130_fd_sc_hd__dfrtp_1"]


def test_garbled_netlist_fails():
    with pytest.raises(PathError, match="not JSON"):
        mapped(case("counter8_mapped.json")[:200])
    with pytest.raises(PathError, match="no module nokit_top"):
        parse_json(case("counter8_mapped.json"), "nokit_top")
    with pytest.raises(PathError, match="undefined bit 99"):
        mapped(edited(lambda module: module["cells"]["_21_"]["connections"].update(A=[99])))
    with pytest.raises(PathError, match="carries 2 bits"):
        mapped(edited(lambda module: module["cells"]["_21_"]["connections"].update(A=[5, 6])))
    with pytest.raises(PathError, match="ports clk and enable of counter8 are joined"):
        mapped(edited(lambda module: module["ports"]["enable"].update(bits=[2])))
    with pytest.raises(PathError, match="port enable of counter8 is inout"):
        mapped(edited(lambda module: module["ports"]["enable"].update(direction="inout")))
