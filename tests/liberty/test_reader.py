import re
from pathlib import Path

import pytest

from rageflop.liberty.header import LibertyError
from rageflop.liberty.reader import read_constraint

SAMPLE = Path(__file__).resolve().parents[2] / "doc" / "samples" / "tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"


def width_group(text):
    """Start and end of the CLK pulse-width timing group in the sample's text."""
    start = text.rindex("timing () {", 0, text.index('timing_type : "min_pulse_width"'))
    depth = 0
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            return start, end + 1
    raise AssertionError("unclosed group")


def copy_with(tmp_path, change):
    text = SAMPLE.read_text()
    start, end = width_group(text)
    path = tmp_path / "changed.lib"
    path.write_text(text[:start] + change(text[start:end]) + text[end:])
    return path


# two indexes and one

def test_setup_tables_read_with_both_indexes():
    data = read_constraint(SAMPLE, CELL, "D", "CLK", "setup_rising")
    assert data["index_1"][0] == pytest.approx(0.01) and data["index_1"][-1] == pytest.approx(1.5)
    assert data["index_2"][0] == pytest.approx(0.01) and data["index_2"][-1] == pytest.approx(1.5)
    for edge in ("rise", "fall"):
        assert len(data["tables"][edge]) == len(data["index_1"])
        assert {len(row) for row in data["tables"][edge]} == {len(data["index_2"])}


def test_pulse_width_reads_as_one_index():
    data = read_constraint(SAMPLE, CELL, "CLK", "CLK", "min_pulse_width")
    assert data["index_2"] is None
    text = SAMPLE.read_text()
    start, end = width_group(text)
    first_rise = re.search(r'rise_constraint[^{]*\{\s*index_1[^;]*;\s*values \("([^,"]+)', text[start:end])[1]
    assert data["tables"]["rise"][0] == pytest.approx(float(first_rise))
    assert len(data["tables"]["rise"]) == len(data["tables"]["fall"]) == len(data["index_1"])


# one edge

def test_group_with_one_edge_reads_that_edge_alone(tmp_path):
    path = copy_with(tmp_path, lambda group: group[:group.index("fall_constraint")] + "}\n")
    assert list(read_constraint(path, CELL, "CLK", "CLK", "min_pulse_width", edges=("rise",))["tables"]) == ["rise"]
    with pytest.raises(LibertyError, match="holds 0 fall_constraint tables"):
        read_constraint(path, CELL, "CLK", "CLK", "min_pulse_width")


# missing or garbled

def test_two_rows_against_one_index_fail(tmp_path):
    def doubled(group):
        values = re.search(r'values \(("[^"]+")\)', group)
        return group.replace(values[0], f"values ({values[1]}, {values[1]})", 1)

    with pytest.raises(LibertyError, match="does not read"):
        read_constraint(copy_with(tmp_path, doubled), CELL, "CLK", "CLK", "min_pulse_width")


def test_missing_file_arc_or_garbled_text_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read_constraint(tmp_path / "absent.lib", CELL, "D", "CLK", "setup_rising")
    with pytest.raises(LibertyError, match="no recovery_rising arc"):
        read_constraint(SAMPLE, CELL, "D", "CLK", "recovery_rising")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SAMPLE.read_text()[:5000])
    with pytest.raises(LibertyError):
        read_constraint(garbled, CELL, "D", "CLK", "setup_rising")
