import re
from dataclasses import replace
from pathlib import Path

import pytest

from rageflop.liberty.header import LibertyError, read_header

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"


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
