import json

import pytest

from rageflop import cells
from rageflop.checks import fault_move
from rageflop.checks.fault_move import Move, MoveError, group_tables, grid_values, largest, moves, read_group

DFRTP_4 = cells.cell("dfrtp_4")


@pytest.mark.parametrize("reference, moved, past", [
    # 5% of 1 ns is above 2 ps
    (1.0, 1.0501, True), (1.0, 1.0499, False), (1.0, 0.9499, True), (1.0, 0.9501, False),
    # 5% of 20 ps is 1 ps, so 2 ps holds
    (0.02, 0.02201, True), (0.02, 0.02199, False), (0.02, 0.01799, True), (0.02, 0.01801, False),
    # a negative constraint takes 5% of its size
    (-0.1, -0.10501, True), (-0.1, -0.10499, False),
])
def test_bound_is_five_percent_or_two_ps(reference, moved, past):
    assert Move("clear", (0.01, 0.0005), reference, moved).past is past


@pytest.mark.parametrize("first, second", [(1.06, 0.0225), (0.0225, 1.06)])
def test_largest_is_furthest_past_its_bound_in_either_order(first, second):
    # 60 ps on 1 ns is 1.2 bounds, 2.5 ps on 20 ps is 1.25 bounds
    items = [Move("a", (1,), 1.0 if value > 1 else 0.02, value) for value in (first, second)]
    assert largest(items).moved == 0.0225


def test_move_text_takes_the_size_of_a_negative_reference():
    assert "change +1.00 ps (+1.00%, bound 5.00 ps)" in fault_move.move_text(Move("hold", (0.01, 0.01), -0.1, -0.099))


def test_largest_of_nothing_fails():
    with pytest.raises(MoveError, match="no points"):
        largest([])


GRID = dict(index_1=[0.01, 0.5], index_2=[0.0005, 0.12])


def test_grid_values_by_point():
    values = grid_values(GRID, [[0.1, 0.2], [0.3, 0.4]], "t")
    assert values == {(0.01, 0.0005): 0.1, (0.01, 0.12): 0.2, (0.5, 0.0005): 0.3, (0.5, 0.12): 0.4}
    assert grid_values(dict(index_1=[0.01, 0.5]), [0.3, 0.4], "w") == {(0.01,): 0.3, (0.5,): 0.4}


@pytest.mark.parametrize("data, values, message", [
    (GRID, [[0.1, 0.2]], "not 2 x 2"),
    (GRID, [[0.1, 0.2], [0.3]], "not 2 x 2"),
    (GRID, [[0.1, "x"], [0.3, 0.4]], "not a number"),
    (GRID, [[0.1, float("nan")], [0.3, 0.4]], "not a number"),
    (dict(index_2=[0.1]), [[0.1]], "does not read"),
    (dict(index_1=[0.01, 0.5]), [0.3], "1 values for 2 points"),
])
def test_garbled_tables_fail(data, values, message):
    with pytest.raises(MoveError, match=message):
        grid_values(data, values, "t")


def test_delay_group_names_every_table():
    arcs = [dict(tables={name: [[0.1, 0.2], [0.3, 0.4]] for name in fault_move.DELAY_METRICS}),
            dict(tables={name: [[0.1, 0.2], [0.3, 0.4]] for name in ("cell_fall", "fall_transition")})]
    tables = group_tables(DFRTP_4, "delay", dict(GRID, arcs=arcs))
    assert sorted(tables) == ["CLK to Q rising_edge cell_fall", "CLK to Q rising_edge cell_rise",
                              "CLK to Q rising_edge fall_transition", "CLK to Q rising_edge rise_transition",
                              "RESET_B to Q clear cell_fall", "RESET_B to Q clear fall_transition"]


def test_delay_group_without_an_arc_fails():
    with pytest.raises(MoveError, match="holds 1 arcs"):
        group_tables(DFRTP_4, "delay", dict(GRID, arcs=[dict(tables={})]))
    with pytest.raises(MoveError, match="does not read"):
        group_tables(DFRTP_4, "recovery_RESET_B", dict(GRID, tables={}))


def test_moves_need_the_same_tables_and_a_shared_point():
    reference = {"t": {(0.01,): 0.1, (0.5,): 0.2}}
    assert [move.change for move in moves(reference, {"t": {(0.5,): 0.25, (1.5,): 0.3}})] == [pytest.approx(0.05)]
    with pytest.raises(MoveError, match="different tables"):
        moves(reference, {"u": {(0.5,): 0.2}})
    with pytest.raises(MoveError, match="no grid point"):
        moves(reference, {"t": {(1.5,): 0.2}})


def test_read_group_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MoveError, match="missing"):
        read_group(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text("{")
    with pytest.raises(MoveError, match="not JSON"):
        read_group(path)


def write_recovery(build, table):
    path = build / "tables" / "tt_025C_1v80_sp" / DFRTP_4.full_name / "recovery_RESET_B.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(dict(GRID, tables={"rise": table})))


@pytest.mark.parametrize("moved, status, verdict", [(0.2101, 0, "past"), (0.2099, 1, "within")])
def test_command_status_follows_the_bound(tmp_path, capsys, moved, status, verdict):
    write_recovery(tmp_path / "reference", [[0.1, 0.2], [0.3, 0.4]])
    write_recovery(tmp_path / "moved", [[0.1, moved], [0.3, 0.4]])
    arguments = [str(tmp_path / "reference"), str(tmp_path / "moved"), "dfrtp_4", "tt_025C_1v80_sp",
                 "recovery_RESET_B"]
    assert fault_move.main(arguments) == status
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith(f"{verdict} recovery_RESET_B rise at (0.01, 0.12)")
    assert first.endswith(f"; {1 - status} of 4 points past")


def test_command_fails_on_a_missing_build_or_group(tmp_path, capsys):
    write_recovery(tmp_path / "reference", [[0.1, 0.2], [0.3, 0.4]])
    arguments = [str(tmp_path / "reference"), str(tmp_path / "moved"), "dfrtp_4", "tt_025C_1v80_sp"]
    assert fault_move.main(arguments + ["recovery_RESET_B"]) == 1
    assert "missing" in capsys.readouterr().err
    assert fault_move.main(arguments + ["setup_GATE"]) == 1
    assert "no arc group setup_GATE" in capsys.readouterr().err
    assert fault_move.main([str(tmp_path), str(tmp_path), "nokit_1", "tt_025C_1v80_sp"]) == 1
    assert "not in the catalogue" in capsys.readouterr().err
