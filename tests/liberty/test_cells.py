import json
import shutil
import subprocess

import pytest

from rageflop import cells, kit
from rageflop.liberty import assemble
from rageflop.liberty.assemble import AssemblyError
from rageflop.liberty.header import LibertyError, plain
from rageflop.liberty.merge import merge
from rageflop.liberty.writer import library_name, write_cell_library
from rageflop.ageing import corners

from .groups import parse
from .synthetic import catalogue_cells, write_groups

CORNER = corners.FRESH
NAMES = list(cells.CATALOGUE)
# The kit writes the setup and hold of sdfxtp_1 and edfxtp_1 without when, so OpenSTA finds our
# arcs with when and the kit's without it apart, and warns for each.
WHEN_WARNINGS = {"sdfxtp_1", "edfxtp_1"}


def written(tmp_path, kit_header, cell):
    folder = tmp_path / "tables" / cell.full_name
    groups = write_groups(cell, folder)
    path = write_cell_library(assemble.cell_data(cell, CORNER, folder), CORNER, kit_header,
                              tmp_path / "lib" / f"{cell.full_name}.lib")
    return parse(path).get_group("cell", cell.full_name), groups


def pins(group):
    return {pin.args[0]: pin for pin in group.get_groups("pin")}


def attribute(group, name):
    return plain(group[name])


@pytest.mark.parametrize("name", NAMES)
def test_written_cell_follows_the_catalogue(tmp_path, kit_header, name):
    cell = cells.cell(name)
    group, tables = written(tmp_path, kit_header, cell)
    by_name = pins(group)
    assert list(by_name) == ([cell.clock] if cell.clock else []) + \
        [pin for pin in cell.inputs if pin != cell.clock] + cell.outputs + \
        ([cell.state["internal"]] if cell.state and cell.state["kind"] == "clock_gate" else [])

    # inputs, with the clock marked
    for pin in cell.inputs:
        assert by_name[pin]["direction"] == "input"
        assert by_name[pin]["clock"] == ("true" if pin == cell.clock else "false")
        assert by_name[pin]["rise_capacitance"] > 0 and by_name[pin]["fall_capacitance"] > 0

    # delay arcs: one timing group each, with the catalogue's type, sense, when and tables
    for pin in cell.outputs:
        output = by_name[pin]
        key = "state_function" if cell.state and cell.state["kind"] == "clock_gate" else "function"
        assert output[key] == cell.functions[pin]
        arcs = [arc for arc in cell.delay_arcs if arc.pin == pin]
        timings = output.get_groups("timing")
        assert len(timings) == len(arcs)
        for arc, timing in zip(arcs, timings):
            assert timing["related_pin"] == arc.related_pin
            assert timing["timing_type"] == arc.timing_type
            assert timing["timing_sense"] == arc.timing_sense
            assert attribute(timing, "when") == arc.when
            names = sorted(table.group_name for table in timing.groups)
            assert names == sorted(f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}"
                                   for edge in arc.edges for kind in ("cell", "transition"))
        related = list(dict.fromkeys(arc.related_pin for arc in arcs))
        assert [power["related_pin"] for power in output.get_groups("internal_power")] == related

    # constraint arcs on their pins, without when, and the tables of their edges
    for arc in cell.constraint_arcs:
        found = [timing for timing in by_name[arc.pin].get_groups("timing")
                 if timing["related_pin"] == arc.related_pin and timing["timing_type"] == arc.timing_type]
        assert len(found) == 1
        assert attribute(found[0], "when") is None
        assert sorted(table.group_name for table in found[0].groups) == \
            sorted(f"{edge}_constraint" for edge in arc.edges)
        source = tables[arc.group]
        for edge in arc.edges:
            table = found[0].get_group(f"{edge}_constraint")
            dimensions = 1 if arc.timing_type == "min_pulse_width" else 2
            assert len(table.get_array("values")) == (1 if dimensions == 1 else len(source["index_1"]))
            assert ("index_2" in table) == (dimensions == 2)

    # one leakage state per input and stored state, each named
    whens = [plain(entry["when"]) for entry in group.get_groups("leakage_power")]
    assert whens == [state["when"] for state in tables["leakage"]["states"]]
    named = cell.inputs + (cell.outputs if cell.state else [])
    assert all(sorted(part.lstrip("!") for part in when.split("&")) == sorted(named) for when in whens)


KIT_STATES = {"dfxtp_1": 8, "dfrtp_4": 12, "sdfxtp_1": 32, "edfxtp_1": 16, "dlxtn_2": 6, "dlclkp_2": 6,
              "inv_1": 2, "buf_1": 2, "nand2_1": 4, "nor2_1": 4, "xor2_1": 4, "xnor2_1": 4}


@pytest.mark.parametrize("name", NAMES)
def test_leakage_states_count_as_the_function_allows(tmp_path, kit_header, name):
    group, _ = written(tmp_path, kit_header, cells.cell(name))
    assert len(group.get_groups("leakage_power")) == KIT_STATES[name]


def test_flop_with_clear(tmp_path, kit_header):
    group, _ = written(tmp_path, kit_header, cells.cell("dfrtp_4"))
    state = group.get_group("ff")
    assert (state["clocked_on"], state["next_state"], state["clear"]) == ("CLK", "D", "!RESET_B")
    assert "preset" not in state
    output = pins(group)["Q"]
    clear = [timing for timing in output.get_groups("timing") if timing["timing_type"] == "clear"]
    assert len(clear) == 1 and clear[0]["related_pin"] == "RESET_B"
    assert sorted(table.group_name for table in clear[0].groups) == ["cell_fall", "fall_transition"]
    powers = {power["related_pin"]: power for power in output.get_groups("internal_power")}
    assert [table.group_name for table in powers["RESET_B"].groups] == ["fall_power"]
    assert sorted(table.group_name for table in powers["CLK"].groups) == ["fall_power", "rise_power"]
    # every state with reset held holds Q at 0
    for entry in group.get_groups("leakage_power"):
        if "!RESET_B" in plain(entry["when"]).split("&"):
            assert plain(entry["when"]).endswith("!Q")


def test_latch(tmp_path, kit_header):
    group, _ = written(tmp_path, kit_header, cells.cell("dlxtn_2"))
    state = group.get_group("latch")
    assert state.args == ["IQ", "IQ_N"]
    assert (state["enable"], state["data_in"]) == ("!GATE_N", "D")
    timings = {timing["related_pin"]: timing for timing in pins(group)["Q"].get_groups("timing")}
    assert (timings["GATE_N"]["timing_type"], timings["GATE_N"]["timing_sense"]) == ("falling_edge", "non_unate")
    assert (timings["D"]["timing_type"], timings["D"]["timing_sense"]) == ("combinational", "positive_unate")


def test_clock_gate(tmp_path, kit_header):
    group, _ = written(tmp_path, kit_header, cells.cell("dlclkp_2"))
    assert group["clock_gating_integrated_cell"] == "latch_posedge"
    by_name = pins(group)
    assert by_name["CLK"]["clock_gate_clock_pin"] == "true"
    assert by_name["GATE"]["clock_gate_enable_pin"] == "true"
    assert by_name["GCLK"]["clock_gate_out_pin"] == "true"
    assert by_name["GCLK"]["state_function"] == "CLK&M0" and "function" not in by_name["GCLK"]
    assert (by_name["M0"]["direction"], by_name["M0"]["internal_node"]) == ("internal", "M0")
    table = group.get_group("statetable")
    assert table.args == ["CLK GATE", "M0"]
    assert table["table"] == cells.CLOCK_GATE_STATE
    assert not group.get_groups("ff") and not group.get_groups("latch")


def test_scan_flop_test_cell(tmp_path, kit_header):
    group, _ = written(tmp_path, kit_header, cells.cell("sdfxtp_1"))
    assert group.get_group("ff")["next_state"] == "(D&!SCE) | (SCD&SCE)"
    test_cell = group.get_group("test_cell")
    assert test_cell.get_group("ff")["next_state"] == "D"
    test_pins = pins(test_cell)
    assert list(test_pins) == ["CLK", "D", "SCD", "SCE", "Q"]
    signal_types = {name: pin["signal_type"] for name, pin in test_pins.items() if "signal_type" in pin}
    assert signal_types == {"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out"}
    assert test_pins["Q"]["function"] == "IQ"


@pytest.mark.parametrize("name", ["xor2_1", "xnor2_1"])
def test_gate_with_two_timing_groups_of_one_related_pin(tmp_path, kit_header, name):
    group, _ = written(tmp_path, kit_header, cells.cell(name))
    cell = cells.cell(name)
    output = pins(group)[cell.outputs[0]]
    assert not group.get_groups("ff") and "clock_gating_integrated_cell" not in group
    senses = [(timing["related_pin"], timing["timing_sense"]) for timing in output.get_groups("timing")]
    assert senses == [(arc.related_pin, arc.timing_sense) for arc in cell.delay_arcs]
    assert [power["related_pin"] for power in output.get_groups("internal_power")] == ["A", "B"]
    # every input edge moves the output, so no input has energy of its own
    assert not any(pins(group)[pin].get_groups("internal_power") for pin in cell.inputs)


def test_missing_constraint_group_fails(tmp_path):
    cell = cells.cell("dfrtp_4")
    folder = tmp_path / "tables"
    write_groups(cell, folder)
    (folder / "width_RESET_B.json").unlink()
    with pytest.raises(AssemblyError, match="width_RESET_B.json is missing"):
        assemble.cell_data(cell, CORNER, folder)


def test_garbled_leakage_state_fails(tmp_path, kit_header):
    cell = cells.cell("inv_1")
    folder = tmp_path / "tables"
    write_groups(cell, folder)
    data = json.loads((folder / "leakage.json").read_text())
    data["states"][0]["when"] = 'A"'
    (folder / "leakage.json").write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="when is not a plain non-empty string"):
        write_cell_library(assemble.cell_data(cell, CORNER, folder), CORNER, kit_header, tmp_path / "inv_1.lib")


# the kit's library and every written cell, read together by OpenSTA

def sta_warnings(tmp_path, library):
    script = tmp_path / "load.tcl"
    script.write_text(f"read_liberty {kit.tt_liberty()}\nread_liberty {library}\n"
                      f"puts \"cells [llength [get_lib_cells {library_name(corners.corner(CORNER))}/*]]\"\nexit\n")
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 0, "\n".join(lines[-20:])
    return lines


def merged(tmp_path, kit_header, names):
    paths = []
    for name in names:
        cell = cells.cell(name)
        folder = tmp_path / "tables" / cell.full_name
        write_groups(cell, folder)
        paths.append(write_cell_library(assemble.cell_data(cell, CORNER, folder), CORNER, kit_header,
                                        tmp_path / "lib" / f"{cell.full_name}.lib"))
    return merge(paths, tmp_path / "lib" / f"{CORNER}.lib")


def test_opensta_reads_every_cell_beside_the_kit_with_no_warning(tmp_path, kit_header):
    names = NAMES
    lines = sta_warnings(tmp_path, merged(tmp_path, kit_header, names))
    assert f"cells {len(names)}" in lines
    assert [line for line in lines if line.lower().startswith(("warning", "error"))] == []


# the kit's setup and hold groups of these cells carry no when, and ours held the catalogue's until
# OpenSTA's warnings for each pair took it out of the file
@pytest.mark.parametrize("name", sorted(WHEN_WARNINGS))
def test_opensta_reads_scan_and_enable_flops_beside_the_kit_with_no_warning(tmp_path, kit_header, name):
    lines = sta_warnings(tmp_path, merged(tmp_path, kit_header, [name]))
    assert [line for line in lines if line.lower().startswith(("warning", "error"))] == []


def test_catalogue_cells_are_all_written(tmp_path, kit_header):
    assert [cell.name for cell in catalogue_cells()] == NAMES
