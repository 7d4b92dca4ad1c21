from pathlib import Path

import pytest

from rageflop.checks import pending

TESTS = Path(__file__).resolve().parents[1]
CASES = TESTS / "cases" / "pending"


def test_project_file_parses_and_holds_no_accuracy_gate():
    rows = pending.read(TESTS.parent / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows) == []


def test_left_out_cell_may_stand():
    rows = pending.read(CASES / "clean")
    assert [row.key for row in rows][0] == "plan:cell:dfrtp_4"
    assert pending.accuracy_rows(rows) == []
    assert pending.main([str(CASES / "clean")]) == 0


def test_parts_not_built_near_a_gate_name_may_stand():
    rows = pending.read(CASES / "near_misses")
    assert len(rows) == 5
    assert pending.accuracy_rows(rows) == []
    assert pending.main([str(CASES / "near_misses")]) == 0


@pytest.mark.parametrize("name", [
    "kit_median", "arcs_delay", "offgrid", "timed_path",
    "arcs_wildcard", "arcs_cell", "arcs_whole", "reference_whole", "kit_median_goal",
    "offgrid_item", "timed_path_kind", "aged_minus_fresh", "check_wildcard",
])
def test_accuracy_gate_on_the_list_fails(name):
    rows = pending.read(CASES / name)
    assert len(pending.accuracy_rows(rows)) == 1
    assert pending.main([str(CASES / name)]) == 1


@pytest.mark.parametrize("name, message", [
    ("no_reason", "needs a key and a reason"),
    ("repeated", "listed twice"),
    ("no_check", "no NAME:CHECK form"),
])
def test_garbled_list_fails(name, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.read(CASES / name)
    assert pending.main([str(CASES / name)]) == 1


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


# rows that leave an arc out of one corner's written library
def test_withheld_groups_of_a_cell_at_a_corner():
    rows = pending.read(CASES / "withheld")
    assert pending.accuracy_rows(rows) == []
    assert pending.withheld(rows, "sdfxtp_1", "tt_025C_1v80_dc") == {
        "setup_SCE": "plan:arc:sdfxtp_1/SCE/setup_rising/tt_025C_1v80_dc",
        "hold_SCE": "plan:arc:sdfxtp_1/SCE/hold_rising/tt_025C_1v80_dc"}
    assert pending.withheld(rows, "sky130_fd_sc_hd__sdfxtp_1", "tt_025C_1v80_dc").keys() == {"setup_SCE", "hold_SCE"}


@pytest.mark.parametrize("cell, corner", [("sdfxtp_1", "tt_025C_1v80_sp"), ("sdfxtp_1", "tt_025C_1v80"),
                                          ("dfxtp_1", "tt_025C_1v80_dc")])
def test_nothing_withheld_elsewhere(cell, corner):
    assert pending.withheld(pending.read(CASES / "withheld"), cell, corner) == {}


@pytest.mark.parametrize("key, message", [
    ("plan:arc:nokit_1/SCE/setup_rising/tt_025C_1v80_dc", "no known cell and corner"),
    ("plan:arc:sdfxtp_1/SCE/setup_rising/nokit", "no known cell and corner"),
    ("plan:arc:sdfxtp_1/Q/setup_rising/tt_025C_1v80_dc", "has no Q setup_rising constraint"),
    ("plan:arc:sdfxtp_1/SCE/recovery_rising/tt_025C_1v80_dc", "has no SCE recovery_rising constraint"),
])
def test_withheld_row_of_no_known_arc_fails(key, message):
    rows = [pending.Row(1, key, "left out")]
    with pytest.raises(pending.PendingError, match=message):
        pending.withheld(rows, "sdfxtp_1", "tt_025C_1v80_dc")
