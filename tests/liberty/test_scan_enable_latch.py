import dataclasses
import functools

import pytest

from rageflop import cells, kit
from rageflop.ageing import corners
from rageflop.liberty import assemble
from rageflop.liberty.header import LibertyError, plain
from rageflop.liberty.writer import write_cell_library

from .groups import parse
from .synthetic import write_groups

CORNER = corners.FRESH
NEW_CELLS = ["sdfxtp_1", "edfxtp_1", "dlxtn_2"]


def written_cell(tmp_path, kit_header, cell):
    folder = tmp_path / "tables" / cell.full_name
    write_groups(cell, folder)
    path = write_cell_library(assemble.cell_data(cell, CORNER, folder), CORNER, kit_header,
                              tmp_path / "lib" / f"{cell.full_name}.lib")
    return parse(path).get_group("cell", cell.full_name)


def text(group, name):
    return plain(group[name]) if name in group else None


def timing_keys(group):
    """(pin, related_pin, timing_type, timing_sense, when) of every timing group of the written cell."""
    keys = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            keys.append((pin.args[0], text(timing, "related_pin"), text(timing, "timing_type"),
                         text(timing, "timing_sense"), text(timing, "when")))
    return sorted(keys, key=str)


def catalogue_keys(cell):
    """The catalogue's arcs as the file holds them: a constraint's when is its measuring state alone."""
    keys = [(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when) for arc in cell.delay_arcs]
    keys += [(arc.pin, arc.related_pin, arc.timing_type, None, None) for arc in cell.constraint_arcs]
    return sorted(keys, key=str)


@functools.lru_cache(maxsize=1)
def kit_library():
    return parse(kit.tt_liberty())


def kit_keys(name):
    """(pin, related_pin, timing_type, timing_sense, when) of every timing group of the kit's own cell."""
    return timing_keys(kit_library().get_group("cell", kit.full_name(name)))


# the kit's forms of the three cells' state groups, as the catalogue states them
STATE = {
    "sdfxtp_1": ("ff", {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}),
    "edfxtp_1": ("ff", {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"}),
    "dlxtn_2": ("latch", {"enable": "!GATE_N", "data_in": "D"}),
}
# the states in which the catalogue measures the scan and enable constraints
WHEN = {
    "sdfxtp_1": {"setup_D": "!SCE", "hold_D": "!SCE", "setup_SCD": "SCE", "hold_SCD": "SCE"},
    "edfxtp_1": {"setup_D": "DE", "hold_D": "DE"},
    "dlxtn_2": {},
}


@pytest.mark.parametrize("name", NEW_CELLS)
def test_timing_groups_read_back_as_the_catalogue_gives_them_without_when(tmp_path, kit_header, name):
    cell = cells.cell(name)
    group = written_cell(tmp_path, kit_header, cell)
    assert timing_keys(group) == catalogue_keys(cell)
    assert not [key for key in timing_keys(group) if key[4]]
    assert {arc.group: arc.when for arc in cell.constraint_arcs if arc.when} == WHEN[name]


# OpenSTA warns (1111) for every timing group whose pins, role or when differ between two libraries'
# cells of one name, so the written groups must be the kit's own
@pytest.mark.parametrize("name", ["dfxtp_1", "dfrtp_4", "dlclkp_2", *NEW_CELLS])
def test_timing_groups_match_the_kit_cell(tmp_path, kit_header, name):
    cell = cells.cell(name)
    written = {(pin, related, timing_type, when) for pin, related, timing_type, _, when
               in timing_keys(written_cell(tmp_path, kit_header, cell))}
    assert written == {(pin, related, timing_type, when) for pin, related, timing_type, _, when in kit_keys(name)}


@pytest.mark.parametrize("name", NEW_CELLS)
def test_state_group_and_pin_functions_read_back(tmp_path, kit_header, name):
    cell = cells.cell(name)
    group = written_cell(tmp_path, kit_header, cell)
    kind, attributes = STATE[name]
    state = group.get_group(kind)
    assert state.args == cell.state["names"]
    assert {key: text(state, key) for key in attributes} == attributes
    assert {key: cell.state[key] for key in attributes} == attributes
    assert not any(key in state for key in ("clear", "preset"))
    functions = {pin.args[0]: text(pin, "function") for pin in group.get_groups("pin")}
    assert functions == {**{pin: None for pin in cell.inputs}, **cell.functions}


def test_scan_flop_test_cell_reads_back(tmp_path, kit_header):
    cell = cells.cell("sdfxtp_1")
    test_cell = written_cell(tmp_path, kit_header, cell).get_group("test_cell")
    state = test_cell.get_group("ff")
    assert state.args == ["IQ", "IQ_N"]
    assert (text(state, "clocked_on"), text(state, "next_state")) == ("CLK", cell.state["test_cell"]["next_state"])
    pins = {pin.args[0]: pin for pin in test_cell.get_groups("pin")}
    assert {name: text(pin, "direction") for name, pin in pins.items()} == \
        {"CLK": "input", "D": "input", "SCD": "input", "SCE": "input", "Q": "output"}
    assert {name: text(pin, "signal_type") for name, pin in pins.items() if "signal_type" in pin} == \
        cell.state["test_cell"]["signal_types"]
    assert text(pins["Q"], "function") == "IQ"
    assert not test_cell.get_groups("timing")


def test_garbled_when_of_a_delay_arc_fails(tmp_path, kit_header):
    cell = cells.cell("sdfxtp_1")
    garbled = [dataclasses.replace(arc, when='SCE"') for arc in cell.delay_arcs]
    cell = dataclasses.replace(cell, delay_arcs=garbled)
    with pytest.raises(LibertyError, match="when is not a plain non-empty string"):
        written_cell(tmp_path, kit_header, cell)


def test_withheld_group_is_left_out_of_the_written_cell(tmp_path, kit_header):
    cell = cells.cell("sdfxtp_1")
    folder = tmp_path / "tables" / cell.full_name
    write_groups(cell, folder)
    data = assemble.cell_data(cell, CORNER, folder, withheld={"setup_SCE": "plan:arc:sdfxtp_1/SCE/setup_rising/CORNER"})
    path = write_cell_library(data, CORNER, kit_header, tmp_path / "lib" / f"{cell.full_name}.lib")
    keys = timing_keys(parse(path).get_group("cell", cell.full_name))
    assert ("SCE", "CLK", "setup_rising", None, None) not in keys
    assert ("SCE", "CLK", "hold_rising", None, None) in keys
    assert len(keys) == len(catalogue_keys(cell)) - 1
