import copy
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from rageflop import corners, kit
from rageflop.liberty import (
    LibertyError, cell_area, corner_header, kit_lef, library_name, merge, number_text, read_header,
    write_cell_library,
)

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "tt_025C_1v80"
DFF = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def kit_header():
    return read_header(kit.tt_liberty())


@pytest.fixture
def flop():
    return json.loads((CASES / "dfxtp_1.json").read_text())


@pytest.fixture
def latch():
    return json.loads((CASES / "dlxtp_1.json").read_text())


def parse(path):
    return parse_liberty(Path(path).read_text())


def pin_group(library, cell, pin):
    return library.get_group("cell", cell).get_group("pin", pin)


def timing_group(pin, related_pin, timing_type):
    groups = [group for group in pin.get_groups("timing")
              if group["related_pin"] == related_pin and group["timing_type"] == timing_type]
    assert len(groups) == 1
    return groups[0]


# header reading

def test_kit_header(kit_header):
    assert kit_header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert kit_header.units["time_unit"] == "1ns"
    assert kit_header.units["leakage_power_unit"] == "1nW"
    assert kit_header.capacitive_load_unit == (1.0, "pf")
    assert kit_header.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert kit_header.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert kit_header.nom_voltage == 1.8
    assert ("VPWR", 1.8) in kit_header.voltage_map and ("VGND", 0.0) in kit_header.voltage_map
    conditions = kit_header.operating_conditions
    assert (conditions["voltage"], conditions["process"], conditions["temperature"]) == (1.8, 1.0, 25.0)
    assert kit_header.time_scale_s() == 1e-9
    assert kit_header.cap_scale_f() == 1e-12


def test_small_header():
    header = read_header(CASES / "header_small.lib")
    assert header.library == "small_header"
    assert header.operating_conditions["name"] == "small_corner"
    assert header.operating_conditions["tree_type"] is None
    assert dict(header.voltage_map) == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}


@pytest.mark.parametrize("time_unit, seconds", [("1ns", 1e-9), ("10ps", 1e-11), ("100ps", 1e-10), ("1ps", 1e-12)])
def test_time_scale(time_unit, seconds):
    header = read_header(CASES / "header_small.lib")
    header = replace(header, units={**header.units, "time_unit": time_unit})
    assert header.time_scale_s() == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("load_unit, farads", [((1.0, "pf"), 1e-12), ((1.0, "ff"), 1e-15), ((10.0, "ff"), 1e-14)])
def test_cap_scale(load_unit, farads):
    header = replace(read_header(CASES / "header_small.lib"), capacitive_load_unit=load_unit)
    assert header.cap_scale_f() == pytest.approx(farads, rel=1e-12)


REQUIRED_LINES = [
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit",
    "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process", "voltage_map",
    "process", "temperature", "voltage",
]


@pytest.mark.parametrize("attribute", REQUIRED_LINES)
def test_missing_attribute(tmp_path, attribute):
    lines = (CASES / "header_small.lib").read_text().splitlines(keepends=True)
    pattern = re.compile(rf"^\s*{attribute}\s*[:(]")
    kept = [line for line in lines if not pattern.match(line)]
    assert len(kept) < len(lines)
    path = tmp_path / "header.lib"
    path.write_text("".join(kept))
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: .*{attribute} is missing"):
        read_header(path)


def test_missing_operating_conditions(tmp_path):
    text = (CASES / "header_small.lib").read_text()
    text = re.sub(r"operating_conditions \(\"small_corner\"\) \{.*?\}\n", "", text, flags=re.DOTALL)
    path = tmp_path / "header.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="operating_conditions is missing"):
        read_header(path)


@pytest.mark.parametrize("case, message", [
    ("header_no_slew_upper_rise.lib", "slew_upper_threshold_pct_rise is missing"),
    ("header_truncated.lib", "no cell group found"),
    ("header_unclosed_group.lib", "does not parse"),
])
def test_broken_header_cases(case, message):
    with pytest.raises(LibertyError, match=rf"header_.*\.lib: .*{message}"):
        read_header(CASES / case)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib: Liberty file is missing"):
        read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("lower, accepted", [(79.99, True), (80, False)])
def test_slew_threshold_order(tmp_path, lower, accepted):
    text = (CASES / "header_small.lib").read_text()
    text = text.replace("slew_lower_threshold_pct_fall : 20;", f"slew_lower_threshold_pct_fall : {lower};")
    path = tmp_path / "header.lib"
    path.write_text(text)
    if accepted:
        assert read_header(path).thresholds["slew_lower_threshold_pct_fall"] == lower
    else:
        with pytest.raises(LibertyError, match="slew thresholds for fall"):
            read_header(path)


@pytest.mark.parametrize("old, new, attribute", [
    ('time_unit : "1ns"', 'time_unit : "1parsec"', "time_unit"),
    ('(1, "pf")', '(1, "pfarad")', "capacitive_load_unit"),
    ("nom_voltage : 1.8", 'nom_voltage : "high"', "nom_voltage"),
])
def test_garbled_attribute(tmp_path, old, new, attribute):
    path = tmp_path / "header.lib"
    path.write_text((CASES / "header_small.lib").read_text().replace(old, new))
    with pytest.raises(LibertyError, match=attribute):
        read_header(path)


def _edited_header(tmp_path, old, new):
    text = (CASES / "header_small.lib").read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_duplicate_attribute(tmp_path):
    path = _edited_header(tmp_path, '    time_unit : "1ns";\n', '    time_unit : "1ns";\n    time_unit : "1ps";\n')
    with pytest.raises(LibertyError, match="time_unit is given 2 times"):
        read_header(path)


def test_not_a_library(tmp_path):
    path = _edited_header(tmp_path, 'library ("small_header")', 'libary ("small_header")')
    with pytest.raises(LibertyError, match="does not start with a library group"):
        read_header(path)


SECOND_CONDITIONS = '''    operating_conditions ("hot") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
'''


def test_default_operating_conditions(tmp_path):
    path = _edited_header(tmp_path, '    default_operating_conditions : "small_corner";',
                          SECOND_CONDITIONS + '    default_operating_conditions : "hot";')
    conditions = read_header(path).operating_conditions
    assert (conditions["name"], conditions["temperature"], conditions["voltage"]) == ("hot", 100.0, 1.6)


def test_two_operating_conditions_without_default(tmp_path):
    path = _edited_header(tmp_path, '    default_operating_conditions : "small_corner";', SECOND_CONDITIONS)
    with pytest.raises(LibertyError, match="default_operating_conditions is missing"):
        read_header(path)


# writing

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
                     "tt_025C_1v80_dc": "rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc"}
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


# merging

@pytest.fixture
def two_cells(tmp_path, kit_header, flop, latch):
    return [write_cell_library(flop, CORNER, kit_header, tmp_path / "dfxtp_1.lib"),
            write_cell_library(latch, CORNER, kit_header, tmp_path / "dlxtp_1.lib")]


def test_merge(tmp_path, kit_header, two_cells):
    out = merge(two_cells, tmp_path / "merged" / "library.lib")
    library = parse(out)
    assert [cell.args[0] for cell in library.get_groups("cell")] == [DFF, LATCH]
    assert len(library.get_groups("operating_conditions")) == 1
    assert read_header(out) == read_header(two_cells[0])
    names = [group.args[0] for group in library.get_groups("lu_table_template")]
    assert len(names) == len(set(names))
    assert {"delay_3x4", "delay_2x3", "constraint_2x2", "constraint_3"} <= set(names)
    arc = timing_group(pin_group(library, DFF, "Q"), "CLK", "rising_edge")
    assert arc.get_group("cell_fall").get_array("values").shape == (3, 4)


def test_merge_one_file(tmp_path, two_cells):
    library = parse(merge(two_cells[:1], tmp_path / "one.lib"))
    assert [cell.args[0] for cell in library.get_groups("cell")] == [DFF]


@pytest.mark.parametrize("changed", [0, 1])
def test_merge_unequal_headers(tmp_path, kit_header, flop, latch, changed):
    headers = [kit_header, kit_header]
    headers[changed] = replace(kit_header, thresholds={**kit_header.thresholds, "slew_lower_threshold_pct_rise": 10.0})
    paths = [write_cell_library(flop, CORNER, headers[0], tmp_path / "dfxtp_1.lib"),
             write_cell_library(latch, CORNER, headers[1], tmp_path / "dlxtp_1.lib")]
    with pytest.raises(LibertyError, match=rf"dlxtp_1.lib: library header differs from .*dfxtp_1.lib in thresholds"):
        merge(paths, tmp_path / "merged.lib")


def test_merge_two_corners(tmp_path, kit_header, flop, latch):
    paths = [write_cell_library(flop, CORNER, kit_header, tmp_path / "dfxtp_1.lib"),
             write_cell_library(latch, CORNER + "_dc", kit_header, tmp_path / "dlxtp_1.lib")]
    with pytest.raises(LibertyError, match="dlxtp_1.lib: library header differs .* library, operating_conditions"):
        merge(paths, tmp_path / "merged.lib")


def test_merge_duplicate_cell(tmp_path, two_cells):
    with pytest.raises(LibertyError, match=f"cell {DFF} is also in"):
        merge([two_cells[0], two_cells[1], two_cells[0]], tmp_path / "merged.lib")


def test_merge_template_conflict(tmp_path, two_cells):
    old = 'lu_table_template ("constraint_2x3") {\n        variable_1 : "related_pin_transition";\n' \
          '        variable_2 : "constrained_pin_transition";'
    text = two_cells[0].read_text()
    assert old in text
    text = text.replace(old, old.replace("constrained_pin_transition", "total_output_net_capacitance"))
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(text.replace(DFF, "renamed_cell"))
    with pytest.raises(LibertyError, match="renamed.lib: lu_table_template constraint_2x3 differs"):
        merge([two_cells[0], renamed], tmp_path / "merged.lib")


def test_merge_nothing(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        merge([], tmp_path / "merged.lib")


def test_merge_missing_file(tmp_path, two_cells):
    with pytest.raises(LibertyError, match="absent.lib: Liberty file is missing"):
        merge([two_cells[0], tmp_path / "absent.lib"], tmp_path / "merged.lib")


# cell area

def _lef_size(cell):
    text = kit_lef().read_text()
    block = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.MULTILINE | re.DOTALL).group(1)
    width, height = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.MULTILINE).groups()
    return float(width), float(height)


def test_cell_area():
    width, height = _lef_size(DFF)
    assert cell_area(DFF) == pytest.approx(width * height, rel=1e-12)
    assert cell_area("dfxtp_1") == cell_area(DFF)


def test_cell_area_differs_between_cells():
    assert cell_area(LATCH) == pytest.approx(math.prod(_lef_size(LATCH)), rel=1e-12)
    assert cell_area(LATCH) != cell_area(DFF)


def _fake_kit(tmp_path, monkeypatch, lef_text):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    if lef_text is not None:
        lef = tmp_path / "sky130A" / "libs.ref" / kit.LIBRARY / "lef" / f"{kit.LIBRARY}.lef"
        lef.parent.mkdir(parents=True)
        lef.write_text(lef_text)


def test_missing_lef(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, None)
    with pytest.raises(kit.KitError, match="kit LEF .* is missing"):
        cell_area(DFF)


def test_macro_without_size(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, f"MACRO {DFF}\n  CLASS CORE ;\nEND {DFF}\n")
    with pytest.raises(LibertyError, match=f"macro {DFF} in .* has no SIZE"):
        cell_area(DFF)


@pytest.mark.parametrize("size_line", ["SIZE 7.360 2.720 ;", "SIZE wide BY 2.720 ;"])
def test_garbled_size(tmp_path, monkeypatch, size_line):
    _fake_kit(tmp_path, monkeypatch, f"MACRO {DFF}\n  {size_line}\nEND {DFF}\n")
    with pytest.raises(LibertyError, match=f"macro {DFF} has a garbled SIZE line"):
        cell_area(DFF)


def test_cell_not_in_kit():
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__nokit is not a macro"):
        cell_area("nokit")
