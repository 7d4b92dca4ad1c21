import copy
import math
from pathlib import Path

import numpy as np
import pytest

from rageflop.ageing import corners
from rageflop.liberty.header import LibertyError, read_header
from rageflop.liberty.writer import corner_header, library_name, number_text, write_cell_library

from .groups import parse, pin_group, timing_group

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
CORNER = "tt_025C_1v80"
DFF = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"


def test_number_text():
    assert number_text(1 / 3) == "0.3333333333"
    assert number_text(0.0123456789) == "0.0123456789"
    assert number_text(-1.5) == "-1.5"
    with pytest.raises(ValueError):
        number_text(math.nan)


def test_write_flop(tmp_path, kit_header, flop):
    path = write_cell_library(flop, CORNER, kit_header, tmp_path / "dfxtp_1.lib")
    library = parse(path)

    assert library.args[0] == "rageflop_sky130_fd_sc_hd__tt_025C_1v80_fresh"
    assert library["delay_model"] == "table_lookup"
    assert library["technology"] == ["cmos"]
    assert library["time_unit"] == "1ns"
    assert library["default_operating_conditions"] == CORNER
    conditions = library.get_group("operating_conditions", CORNER)
    assert (conditions["voltage"], conditions["process"], conditions["temperature"]) == (1.8, 1.0, 25.0)

    cell = library.get_group("cell", DFF)
    assert cell["area"] == pytest.approx(20.0192)
    assert cell["cell_leakage_power"] == pytest.approx(0.01025)
    assert [group["when"] for group in cell.get_groups("leakage_power")][0] == "!CLK&!D&!Q"
    state = cell.get_group("ff")
    assert state.args == ["IQ", "IQ_N"] and state["clocked_on"] == "CLK" and state["next_state"] == "D"
    assert "clear" not in state
    assert cell.get_group("pg_pin", "VPWR")["related_bias_pin"] == "VPB"
    assert cell.get_group("pg_pin", "VGND")["related_bias_pin"] == "VNB"
    assert cell.get_group("pg_pin", "VNB")["physical_connection"] == "device_layer"

    clock = pin_group(library, DFF, "CLK")
    assert clock["clock"] == "true" and clock["related_power_pin"] == "VPWR"
    assert clock["rise_capacitance"] == pytest.approx(0.0019)
    width = timing_group(clock, "CLK", "min_pulse_width")
    assert width.get_group("rise_constraint").get_array("values").shape == (1, 3)
    assert "index_2" not in width.get_group("rise_constraint")

    hold = timing_group(pin_group(library, DFF, "D"), "CLK", "hold_rising")
    table = hold.get_group("fall_constraint")
    assert table.args == ["constraint_2x3"]
    assert table.get_array("values") == pytest.approx(np.array(flop["pins"][1]["timing"][1]["fall_constraint"]))

    output = pin_group(library, DFF, "Q")
    assert output["function"] == "IQ" and output["related_ground_pin"] == "VGND"
    arc = timing_group(output, "CLK", "rising_edge")
    assert arc["timing_sense"] == "non_unate"
    source = flop["pins"][2]["timing"][0]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc.get_group(name)
        assert table.get_array("index_1")[0] == pytest.approx(source["index_1"])
        assert table.get_array("index_2")[0] == pytest.approx(source["index_2"])
        assert table.get_array("values") == pytest.approx(np.array(source[name]))
    template = library.get_group("lu_table_template", "delay_3x4")
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    power = output.get_group("internal_power")
    assert power["related_pin"] == "CLK"
    assert library.get_group("power_lut_template", power.get_group("rise_power").args[0])["variable_2"] == \
        "total_output_net_capacitance"


def test_every_table_has_its_template(tmp_path, kit_header, flop):
    library = parse(write_cell_library(flop, CORNER, kit_header, tmp_path / "dfxtp_1.lib"))
    templates = {group.args[0]: group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind)}
    tables = []
    for pin in library.get_group("cell", DFF).get_groups("pin"):
        for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
            tables += group.groups
    assert len(tables) == 16
    for table in tables:
        template = templates[table.args[0]]
        axes = [f"index_{axis}" for axis in (1, 2) if f"index_{axis}" in template]
        assert [f"index_{axis}" for axis in (1, 2) if f"index_{axis}" in table] == axes
        for axis in axes:
            assert len(template.get_array(axis)[0]) == len(table.get_array(axis)[0])


def test_header_round_trip(tmp_path, kit_header, flop):
    path = write_cell_library(flop, CORNER + "_dc", kit_header, tmp_path / "dfxtp_1.lib")
    written = read_header(path)
    assert written == corner_header(kit_header, CORNER + "_dc")
    assert written.library == "rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc"
    assert written.operating_conditions["name"] == "tt_025C_1v80_dc"


@pytest.mark.parametrize("corner, message", [
    ("tt_100C_1v80", "100 C"),
    ("tt_025C_1v60", "1.6 V"),
    ("typical", "not of the form"),
    ("tt_025C_1v80_nokit", "corner tt_025C_1v80_nokit is not defined"),
])
def test_corner_must_match_header(tmp_path, kit_header, flop, corner, message):
    with pytest.raises(LibertyError, match=message):
        write_cell_library(flop, corner, kit_header, tmp_path / "out.lib")


def test_every_corner_has_a_library_of_its_own(kit_header):
    names = {corner: corner_header(kit_header, corner).library for corner in corners.CORNERS}
    assert names == {"tt_025C_1v80": "rageflop_sky130_fd_sc_hd__tt_025C_1v80_fresh",
                     "tt_025C_1v80_dc": "rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc",
                     "tt_025C_1v80_sp": "rageflop_sky130_fd_sc_hd__tt_025C_1v80_sp"}
    assert kit_header.library not in names.values()
    assert [corner_header(kit_header, corner).operating_conditions["name"] for corner in names] == list(names)


@pytest.mark.parametrize("name, method, library", [
    ("tt_025C_1v80_sp", "sp", "rageflop_sky130_fd_sc_hd__tt_025C_1v80_sp"),
    ("tt_025C_1v80_sp_d25", "duty", "rageflop_sky130_fd_sc_hd__tt_025C_1v80_sp_d25_duty"),
])
def test_library_name_of_later_corners(name, method, library):
    assert library_name(corners.Corner(name, method)) == library


def test_latch_and_absent_tables(tmp_path, kit_header, latch):
    library = parse(write_cell_library(latch, CORNER, kit_header, tmp_path / "dlxtp_1.lib"))
    state = library.get_group("cell", LATCH).get_group("latch")
    assert state["enable"] == "GATE" and state["data_in"] == "D"
    output = pin_group(library, LATCH, "Q")
    through = timing_group(output, "D", "combinational")
    assert [group.group_name for group in through.groups] == ["cell_rise", "cell_fall"]
    assert len(timing_group(output, "GATE", "rising_edge").groups) == 4
    assert library.get_group("lu_table_template", "delay_2x3")["variable_1"] == "input_net_transition"


def test_units_follow_the_header(tmp_path, flop):
    header = read_header(CASES / "header_ps_ff.lib")
    library = parse(write_cell_library(flop, CORNER, header, tmp_path / "dfxtp_1.lib"))
    assert library["time_unit"] == "1ps"
    cell = library.get_group("cell", DFF)
    assert cell["cell_leakage_power"] == pytest.approx(10.25)
    assert pin_group(library, DFF, "CLK")["capacitance"] == pytest.approx(1.8)
    output = pin_group(library, DFF, "Q")
    source = flop["pins"][2]["timing"][0]
    table = timing_group(output, "CLK", "rising_edge").get_group("cell_rise")
    assert table.get_array("index_1")[0] == pytest.approx(np.array(source["index_1"]) * 1000)
    assert table.get_array("index_2")[0] == pytest.approx(np.array(source["index_2"]) * 1000)
    assert table.get_array("values") == pytest.approx(np.array(source["cell_rise"]) * 1000)
    power = output.get_group("internal_power").get_group("rise_power")
    assert power.get_array("values") == pytest.approx(np.array(flop["pins"][2]["internal_power"][0]["rise_power"]) * 1000)


def _pin(data, name):
    return next(pin for pin in data["pins"] if pin["name"] == name)


def _drop_column(data):
    arc = _pin(data, "Q")["timing"][0]
    arc["cell_rise"] = [row[:-1] for row in arc["cell_rise"]]


def _nan(data):
    _pin(data, "D")["timing"][0]["fall_constraint"][1][0] = math.nan


def _short_index(data):
    _pin(data, "Q")["internal_power"][0]["index_2"] = [0.0005, 0.13]


def _no_capacitance(data):
    del _pin(data, "CLK")["capacitance_pf"]


def _no_index(data):
    del _pin(data, "D")["timing"][1]["index_1"]


def _unknown_type(data):
    _pin(data, "D")["timing"][0]["timing_type"] = "setup_rizing"


def _unknown_table(data):
    arc = _pin(data, "Q")["timing"][0]
    arc["cell_rize"] = arc.pop("cell_rise")


def _constraint_in_delay_arc(data):
    arc = _pin(data, "Q")["timing"][0]
    arc["rise_constraint"] = arc["cell_rise"]


def _delay_without_index_2(data):
    del _pin(data, "Q")["timing"][0]["index_2"]


def _no_table(data):
    arc = _pin(data, "D")["timing"][0]
    del arc["rise_constraint"], arc["fall_constraint"]


def _foreign_related_pin(data):
    _pin(data, "Q")["timing"][0]["related_pin"] = "CLKX"


def _unknown_sense(data):
    _pin(data, "Q")["timing"][0]["timing_sense"] = "unate"


def _zero_capacitance(data):
    _pin(data, "D")["capacitance_pf"] = 0.0


def _negative_transition(data):
    _pin(data, "Q")["max_transition_ns"] = -1.5


def _string_leakage(data):
    data["leakage"][2]["value_nw"] = "0.01"


def _clock_gate(data):
    data["state"] = {"kind": "clock_gate", "names": ["IQ", "IQ_N"]}


def _one_state_name(data):
    data["state"]["names"] = ["IQ"]


def _no_power_pin(data):
    data["pg_pins"]["VPWR"] = "nwell"


def _quote_in_when(data):
    data["leakage"][0]["when"] = 'CLK"'


def _two_pins(data):
    data["pins"].append(copy.deepcopy(_pin(data, "D")))


def _bad_direction(data):
    _pin(data, "Q")["direction"] = "inout"


@pytest.mark.parametrize("damage, message", [
    (_drop_column, r"pin Q, timing 0 \(CLK rising_edge\), table cell_rise: values have shape \(3, 3\)"),
    (_nan, r"pin D, timing 0 \(CLK setup_rising\), table fall_constraint: .*NaN"),
    (_short_index, r"pin Q, internal_power 0, table rise_power: values have shape \(3, 3\), the indexes need \(3, 2\)"),
    (_no_capacitance, "pin CLK: required key capacitance_pf is missing"),
    (_no_index, "pin D, timing 1: required key index_1 is missing"),
    (_unknown_type, r"pin D, timing 0 \(CLK setup_rizing\): unknown timing_type"),
    (_unknown_table, "pin Q, timing 0: unknown key cell_rize"),
    (_constraint_in_delay_arc, "table rise_constraint does not belong to a rising_edge arc"),
    (_delay_without_index_2, "table cell_rise: a delay table needs index_2"),
    (_no_table, r"pin D, timing 0 \(CLK setup_rising\): no table is given"),
    (_foreign_related_pin, "related_pin CLKX is not a pin of the cell"),
    (_unknown_sense, "unknown timing_sense 'unate'"),
    (_zero_capacitance, "pin D: capacitance_pf must be above zero"),
    (_negative_transition, "pin Q: max_transition_ns must be above zero"),
    (_string_leakage, "leakage 2: value_nw is not a finite number"),
    (_clock_gate, "state: kind 'clock_gate' is not one of ff, latch"),
    (_one_state_name, "names must hold two state variables"),
    (_no_power_pin, "pin VPWR must be primary_power"),
    (_quote_in_when, "leakage 0: when is not a plain non-empty string"),
    (_two_pins, "pin D is listed twice"),
    (_bad_direction, "pin Q: direction 'inout'"),
])
def test_cell_data_errors(tmp_path, kit_header, flop, damage, message):
    damage(flop)
    path = tmp_path / "out.lib"
    with pytest.raises(LibertyError, match=f"^{DFF}[,:] .*{message}"):
        write_cell_library(flop, CORNER, kit_header, path)
    assert not path.exists()


def test_missing_cell_key(tmp_path, kit_header, flop):
    del flop["cell_leakage_nw"]
    with pytest.raises(LibertyError, match=f"{DFF}: required key cell_leakage_nw is missing"):
        write_cell_library(flop, CORNER, kit_header, tmp_path / "out.lib")


def test_pg_pin_outside_voltage_map(tmp_path, flop):
    flop["pg_pins"]["KAPWR"] = "primary_power"
    header = read_header(CASES / "header_small.lib")
    with pytest.raises(LibertyError, match="pin KAPWR: no voltage_map entry"):
        write_cell_library(flop, CORNER, header, tmp_path / "out.lib")
