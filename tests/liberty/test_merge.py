from dataclasses import replace

import pytest

from rageflop.liberty.header import LibertyError, read_header
from rageflop.liberty.merge import merge
from rageflop.liberty.writer import write_cell_library

from .groups import parse, pin_group, timing_group

CORNER = "tt_025C_1v80"
DFF = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"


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
