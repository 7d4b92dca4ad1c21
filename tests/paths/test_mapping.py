import pytest

from rageflop.paths.design import PathError
from rageflop.paths.mapping import foreign_cells, parse_json

from .shift4 import CELL, edited, mapped, report


def test_mapped_netlist_is_read():
    netlist = mapped()
    assert netlist.inputs == ["clk", "d"] and netlist.outputs == ["q"]
    assert [instance.name for instance in netlist.instances] == ["_0_", "_1_", "_2_", "_3_"]
    assert netlist.instances[1].pins == {"CLK": "clk", "D": "stages[0]", "Q": "stages[1]"}
    assert netlist.instances[3].pins["Q"] == "q"
    assert foreign_cells(netlist, {CELL}) == []


def test_foreign_cell_is_found():
    netlist = parse_json(report("foreign_cell.json"), "shift4")
    assert foreign_cells(netlist, {CELL}) == ["sky130_fd_sc_hd__dfxtp_2"]


def test_garbled_netlist_raises():
    with pytest.raises(PathError, match="not JSON"):
        mapped(report("shift4_mapped.json")[:200])
    with pytest.raises(PathError, match="no module nokit_top"):
        parse_json(report("shift4_mapped.json"), "nokit_top")
    with pytest.raises(PathError, match="undefined bit 99"):
        mapped(edited(lambda module: module["cells"]["_2_"]["connections"].update(D=[99])))
    with pytest.raises(PathError, match="carries 2 bits"):
        mapped(edited(lambda module: module["cells"]["_2_"]["connections"].update(D=[5, 6])))
    with pytest.raises(PathError, match="ports clk and d of shift4 are joined"):
        mapped(edited(lambda module: module["ports"]["d"].update(bits=[2])))
    with pytest.raises(PathError, match="port d of shift4 is inout"):
        mapped(edited(lambda module: module["ports"]["d"].update(direction="inout")))
