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
