import json

import pytest

from rageflop import cells, cli
from rageflop.checks.aged import aged_changes
from rageflop.checks.offgrid import (CheckError, Row, judge, offgrid, offgrid_points, point_text, read_results,
                                     refuse_seen_points, results_data, results_path, simulated_points, table_rows,
                                     worst, written_group, fresh_grid)
from rageflop.measure import constraint, refine

LIMIT_PS = 5.0


def row(error_ps, edge="rise"):
    return Row("setup_D", edge, (0.07, 0.3), 100.0, 100.0 + error_ps)


@pytest.mark.parametrize("error_ps, fails", [
    (5.01, True), (4.99, False), (-5.01, True), (-4.99, False),
])
def test_judge_at_the_limit(error_ps, fails):
    rows = [row(0.5, "fall"), row(error_ps)]
    assert [item.edge for item in judge(rows, LIMIT_PS)] == (["rise"] if fails else [])


@pytest.mark.parametrize("errors, expected", [
    ((3.0, -4.0), -4.0), ((-4.0, 3.0), -4.0),
    ((-3.0, 4.0), 4.0), ((4.0, -3.0), 4.0),
])
def test_worst_takes_largest_magnitude(errors, expected):
    assert worst([row(error) for error in errors]).error_ps == pytest.approx(expected, abs=1e-9)


def test_empty_rows_raise():
    with pytest.raises(CheckError, match="no rows"):
        worst([])
    with pytest.raises(CheckError, match="no rows"):
        judge([], LIMIT_PS)


GROUP = dict(group="setup_D", index_1=[0.01, 0.5, 1.5], index_2=[0.01, 0.5, 1.5],
             tables={"rise": [[0.10, 0.12, 0.15], [0.11, 0.14, 0.18], [0.13, 0.17, 0.22]],
                     "fall": [[0.20, 0.23, 0.27], [0.21, 0.25, 0.30], [0.24, 0.29, 0.35]]})


def test_table_rows():
    # (0.3, 1.2): dx1 = 0.29 / 0.49, dx2 = 0.7 in the last column interval
    dx1 = 0.29 / 0.49
    rise_ns = ((1 - dx1) * 0.3 * 0.12 + (1 - dx1) * 0.7 * 0.15 + dx1 * 0.3 * 0.14 + dx1 * 0.7 * 0.18)
    rows = table_rows(GROUP, {(0.3, 1.2): {"rise": 150e-12, "fall": 260e-12}}, [(0.3, 1.2)])
    assert [item.edge for item in rows] == ["rise", "fall"]
    assert rows[0].table_ps == pytest.approx(rise_ns * 1e3, rel=1e-12)
    assert rows[0].direct_ps == pytest.approx(150.0, rel=1e-12)


def test_table_rows_missing_direct_point_raises():
    direct = {(0.07, 0.3): {"rise": 110e-12, "fall": 210e-12}}
    with pytest.raises(CheckError, match=r"no direct run at \(1\.2, 0\.02\)"):
        table_rows(GROUP, direct, [(0.07, 0.3), (1.2, 0.02)])


# check points: unequal axes, unequal spacing
AXIS_4 = [0.01, 0.05, 0.2, 0.9]
AXIS_6 = [0.02, 0.03, 0.11, 0.4, 0.75, 1.6]


@pytest.mark.parametrize("index_1, index_2", [(AXIS_4, AXIS_6), (AXIS_6, AXIS_4)])
def test_offgrid_points_first_interior_last(index_1, index_2):
    first, interior, last = offgrid_points(index_1, index_2)
    assert first == (pytest.approx((index_1[0] + index_1[1]) / 2), pytest.approx((index_2[0] + index_2[1]) / 2))
    assert last == (pytest.approx((index_1[-2] + index_1[-1]) / 2), pytest.approx((index_2[-2] + index_2[-1]) / 2))
    for axis, value in zip((index_1, index_2), interior):
        low = max(grid for grid in axis if grid < value)
        high = min(grid for grid in axis if grid > value)
        assert axis.index(low) > 0 and axis.index(high) < len(axis) - 1
        assert value == pytest.approx((low + high) / 2)


@pytest.mark.parametrize("index_1, index_2", [(AXIS_4, AXIS_6), (AXIS_6, AXIS_4)])
def test_offgrid_points_miss_grid_lines_and_refinement_points(index_1, index_2):
    points = offgrid_points(index_1, index_2)
    refuse_seen_points(points, index_1, index_2, [])
    simulated = refine.check_points(index_1, index_2, set(), constraint.CONSTRAINT_LINES, centres=False)
    assert not set(points) & set(simulated)


def test_offgrid_points_on_the_catalogue_setup_grid():
    index_1, index_2 = cells.cell("dfxtp_1").grids["setup_D"]
    assert offgrid_points(index_1, index_2)[-1] == (1.25, 1.375)


def test_axis_without_interior_cell_raises():
    with pytest.raises(CheckError, match="no interior cell"):
        offgrid_points(AXIS_6, [0.01, 0.5, 1.5])


@pytest.mark.parametrize("point, message", [
    ((0.05, 0.07), "on the index_1 grid"),
    ((0.1, 0.4), "on the index_2 grid"),
    ((0.1, 0.5), "simulated by the fresh corner's refinement"),
])
def test_seen_point_raises(point, message):
    with pytest.raises(CheckError, match=message):
        refuse_seen_points([(0.03, 0.07), point], AXIS_4, AXIS_6, [(0.1, 0.5)])


# tables of one axis: pulse widths

WIDTH = dict(group="width_CLK", index_1=[0.01, 0.04, 0.15, 0.5, 1.5],
             tables={"rise": [0.16, 0.165, 0.25, 0.833333, 2.5], "fall": [0.235, 0.238, 0.283, 0.833333, 2.5]})


def test_offgrid_points_of_one_axis_are_centres_of_the_first_an_interior_and_the_last_interval():
    assert offgrid_points(WIDTH["index_1"]) == [(0.025,), (0.325,), (1.0,)]
    assert offgrid_points([0.01, 0.5, 1.5, 2.0]) == [(0.255,), (1.0,), (1.75,)]


def test_offgrid_points_of_one_axis_miss_the_refinement_points():
    points = offgrid_points(WIDTH["index_1"])
    thirds = [(x,) for low, high in zip(WIDTH["index_1"], WIDTH["index_1"][1:]) for x in refine.thirds(low, high)]
    refuse_seen_points(points, WIDTH["index_1"], None, thirds)
    with pytest.raises(CheckError, match="simulated"):
        refuse_seen_points(points, WIDTH["index_1"], None, thirds + [(0.325,)])
    with pytest.raises(CheckError, match="on the index_1 grid"):
        refuse_seen_points([(0.5,)], WIDTH["index_1"], None, [])


def test_axis_of_two_intervals_has_no_interior_interval():
    with pytest.raises(CheckError, match="no interior cell"):
        offgrid_points([0.01, 0.5, 1.5])


def test_table_rows_of_one_axis_interpolate_in_the_last_interval():
    # 1.0 ns lies halfway into the last interval
    rows = table_rows(WIDTH, {(1.0,): {"rise": 1.7e-9, "fall": 1.6e-9}, (0.1,): {"rise": 0.2e-9, "fall": 0.3e-9}},
                      [(1.0,), (0.1,)])
    assert [(row.point, row.edge) for row in rows] == [((1.0,), "rise"), ((1.0,), "fall"), ((0.1,), "rise"),
                                                        ((0.1,), "fall")]
    assert rows[0].table_ps == pytest.approx((0.833333 + 2.5) / 2 * 1e3, rel=1e-12)
    assert rows[1].error_ps == pytest.approx(1600 - (0.833333 + 2.5) / 2 * 1e3, rel=1e-12)
    # 0.1 ns: 0.06 / 0.11 into the second interval, whose ends differ between the edges
    share = 0.06 / 0.11
    assert rows[2].table_ps == pytest.approx((0.165 + share * (0.25 - 0.165)) * 1e3, rel=1e-12)
    assert rows[3].table_ps == pytest.approx((0.238 + share * (0.283 - 0.238)) * 1e3, rel=1e-12)


def test_table_rows_of_a_one_edge_arc_ask_for_that_edge_alone():
    group = dict(WIDTH, tables={"fall": WIDTH["tables"]["fall"]})
    rows = table_rows(group, {(0.1,): {"fall": 0.3e-9}}, [(0.1,)], ("fall",))
    assert [row.edge for row in rows] == ["fall"]
    with pytest.raises(CheckError, match="rise edge is missing"):
        table_rows(group, {(0.1,): {"rise": 0.3e-9, "fall": 0.3e-9}}, [(0.1,)], ("rise", "fall"))


def test_point_text_names_one_or_two_slews():
    assert point_text((0.325,)) == "0.325 ns slew"
    assert point_text((0.025, 1.375)) == "clock 0.025 ns, data 1.375 ns"


def test_table_step_source_reads_the_group_file(tmp_path):
    cell = cells.cell("dfxtp_1")
    folder = tmp_path / "tables" / "tt_025C_1v80" / cell.full_name
    folder.mkdir(parents=True)
    (folder / "width_CLK.json").write_text(json.dumps(dict(WIDTH, points=[])))
    data = written_group(cell, cell.constraint_arc("width_CLK"), "tt_025C_1v80", tmp_path, "tables")
    assert data == dict(index_1=WIDTH["index_1"], index_2=None, tables=WIDTH["tables"])
    with pytest.raises(CheckError, match="neither liberty nor tables"):
        written_group(cell, cell.constraint_arc("width_CLK"), "tt_025C_1v80", tmp_path, "nokit")
    (folder / "width_CLK.json").write_text("{\"index_1\": [0.01, 1.5]}")
    with pytest.raises(CheckError, match="does not read"):
        written_group(cell, cell.constraint_arc("width_CLK"), "tt_025C_1v80", tmp_path, "tables")


def test_simulated_points_of_one_axis(tmp_path):
    cell = cells.cell("dfxtp_1")
    folder = tmp_path / "tables" / "tt_025C_1v80" / cell.full_name
    folder.mkdir(parents=True)
    (folder / "width_CLK.json").write_text(json.dumps(dict(WIDTH, points=[{"index_1": 0.01, "values": {}},
                                                                           {"index_1": 0.02, "values": {}}])))
    assert simulated_points(cell, "width_CLK", tmp_path) == [(0.01,), (0.02,)]


def test_unknown_group_raises(tmp_path):
    with pytest.raises(CheckError, match="has no constraint group recovery_D"):
        offgrid("dfxtp_1", "tt_025C_1v80", "recovery_D", tmp_path)


def test_missing_fresh_table_raises(tmp_path):
    with pytest.raises(CheckError, match="setup_D.json is missing"):
        simulated_points(cells.cell("dfxtp_1"), "setup_D", tmp_path)


# aged minus fresh
AGED_LIMIT_PS = 1.0


def corner_rows(direct_ps, table_ps=(100.0, 200.0), points=((0.025, 0.025), (1.25, 1.375))):
    return [Row("hold_D", edge, point, table, direct)
            for point in points for edge, table, direct in zip(("rise", "fall"), table_ps, direct_ps)]


@pytest.mark.parametrize("error_ps, fails", [
    (1.01, True), (0.99, False), (-1.01, True), (-0.99, False),
])
def test_aged_change_at_the_limit(error_ps, fails):
    # tables move by -8.2 ps and -20 ps; the direct rise change is off by error_ps
    fresh = corner_rows((101.0, 203.0))
    aged = corner_rows((101.0 - 8.2 + error_ps, 203.0 - 20.0), table_ps=(100.0 - 8.2, 200.0 - 20.0))
    rows = aged_changes(fresh, aged)
    assert [row.error_ps for row in rows] == pytest.approx([error_ps, 0.0] * 2, abs=1e-9)
    missed = judge(rows, AGED_LIMIT_PS)
    assert [row.edge for row in missed] == (["rise", "rise"] if fails else [])


@pytest.mark.parametrize("direct_ps, expected", [
    ((100.3, 199.4), -0.6), ((99.4, 200.3), -0.6), ((100.6, 199.7), 0.6), ((99.7, 200.6), 0.6),
])
def test_aged_worst_change_in_both_orders(direct_ps, expected):
    rows = aged_changes(corner_rows((100.0, 200.0)), corner_rows(direct_ps))
    assert worst(rows).error_ps == pytest.approx(expected, abs=1e-9)


def test_aged_change_of_swapped_tables_fails():
    # each corner written with the other's table: the table change has the wrong sign
    fresh = corner_rows((-100.0, -300.0), table_ps=(-108.0, -380.0))
    aged = corner_rows((-108.0, -380.0), table_ps=(-100.0, -300.0))
    assert len(judge(aged_changes(fresh, aged), AGED_LIMIT_PS)) == 4


@pytest.mark.parametrize("fresh_points, aged_points", [
    (((0.025, 0.025),), ((0.025, 0.025), (1.25, 1.375))),
    (((0.025, 0.025), (1.25, 1.375)), ((0.025, 0.025),)),
    (((0.025, 0.025), (1.25, 1.375)), ((0.025, 0.025), (1.25, 1.3))),
])
def test_aged_points_that_differ_raise(fresh_points, aged_points):
    with pytest.raises(CheckError, match="differ in their points"):
        aged_changes(corner_rows((100.0, 200.0), points=fresh_points), corner_rows((100.0, 200.0), points=aged_points))


def test_aged_point_listed_twice_raises():
    rows = corner_rows((100.0, 200.0))
    with pytest.raises(CheckError, match="twice"):
        aged_changes(rows + rows[:1], rows)


# off-grid results files
def write_results(build, corner, rows):
    path = results_path(build, "dfxtp_1", corner, "hold_D")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results_data(rows)))
    return path


@pytest.mark.parametrize("points", [((0.025, 0.025), (1.25, 1.375)), ((0.025,), (1.0,))], ids=["grid", "one_axis"])
def test_results_read_back(tmp_path, points):
    rows = corner_rows((101.0, 203.0), points=points)
    back = read_results(write_results(tmp_path, "tt_025C_1v80", rows))
    assert [(row.edge, row.point, row.table_ps, row.direct_ps) for row in back] == \
        [(row.edge, row.point, row.table_ps, row.direct_ps) for row in rows]


@pytest.mark.parametrize("text, message", [
    ("{\"rows\": [", "does not read"),
    ("{\"resolution_ps\": 0.02}", "does not read"),
    ("{\"resolution_ps\": 0.02, \"rows\": [{\"group\": \"hold_D\", \"edge\": \"rise\"}]}", "does not read"),
    ("{\"resolution_ps\": 0.02, \"rows\": [{\"group\": \"hold_D\", \"edge\": \"rise\", \"point_ns\": [0.1, 0.2, 0.3], "
     "\"table_ps\": 1, \"direct_ps\": 1}]}", "does not read"),
    ("{\"resolution_ps\": 0.02, \"rows\": [{\"group\": \"hold_D\", \"edge\": \"rise\", \"point_ns\": 0.1, "
     "\"table_ps\": 1, \"direct_ps\": 1}]}", "does not read"),
    ("{\"resolution_ps\": 0.02, \"rows\": []}", "no rows"),
    ("{\"resolution_ps\": 0.5, \"rows\": []}", "coarser"),
])
def test_garbled_results_raise(tmp_path, text, message):
    path = tmp_path / "offgrid.json"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        read_results(path)


def test_missing_results_raise(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        read_results(tmp_path / "offgrid.json")


@pytest.mark.parametrize("error_ps, status, misses", [(0.99, 0, 0), (1.01, 1, 2)])
def test_check_aged_command(tmp_path, capsys, error_ps, status, misses):
    write_results(tmp_path, "tt_025C_1v80", corner_rows((101.0, 203.0)))
    write_results(tmp_path, "tt_025C_1v80_dc", corner_rows((101.0 + error_ps, 203.0)))
    assert cli.main(["--build", str(tmp_path), "check-aged", "dfxtp_1", "tt_025C_1v80_dc", "hold_D"]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert sum(line.startswith("miss aged") for line in lines) == misses
    assert sum(line.startswith("pass aged") for line in lines) == 4 - misses


@pytest.mark.parametrize("corner, error_ps, status, verdict", [
    ("tt_025C_1v80_dc", 1.01, 0, "pending (miss) aged"), ("tt_025C_1v80_sp", 1.01, 1, "miss aged"),
    ("tt_025C_1v80_dc", 0.99, 1, "pending (pass) aged")])
def test_check_aged_of_a_withheld_group_is_pending_at_its_corner_while_it_misses(tmp_path, capsys, corner, error_ps,
                                                                                status, verdict):
    listed = tmp_path / "pending"
    listed.write_text("plan:arc:dfxtp_1/D/hold_rising/tt_025C_1v80_dc   left out: aged minus fresh misses\n")
    write_results(tmp_path, "tt_025C_1v80", corner_rows((101.0, 203.0)))
    write_results(tmp_path, corner, corner_rows((101.0 + error_ps, 203.0)))
    assert cli.main(["--build", str(tmp_path), "--pending", str(listed), "check-aged", "dfxtp_1", corner,
                     "hold_D"]) == status
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith(verdict) for line in lines) == (4 if error_ps < 1 else 2)
    assert (lines[-1] == f"pending aged sky130_fd_sc_hd__dfxtp_1.{corner}.hold_D: left out of the written library, "
            f"plan:arc:dfxtp_1/D/hold_rising/tt_025C_1v80_dc in {listed}") == (status == 0)
    assert lines[-1].endswith("remove the row") == (verdict.startswith("pending (pass)"))


def test_check_offgrid_with_a_garbled_withheld_row_fails(tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text("plan:arc:nokit_1/D/hold_rising/tt_025C_1v80   left out\n")
    write_results(tmp_path, "tt_025C_1v80", corner_rows((101.0, 203.0)))
    assert cli.main(["--build", str(tmp_path), "--pending", str(listed), "check-offgrid", "dfxtp_1", "tt_025C_1v80",
                     "hold_D"]) == 1
    assert "no known cell and corner" in capsys.readouterr().err


def test_check_aged_command_without_fresh_results_fails(tmp_path, capsys):
    write_results(tmp_path, "tt_025C_1v80_dc", corner_rows((101.0, 203.0)))
    assert cli.main(["--build", str(tmp_path), "check-aged", "dfxtp_1", "tt_025C_1v80_dc", "hold_D"]) == 1
    assert "missing" in capsys.readouterr().err
    with pytest.raises(CheckError, match="missing"):
        cli.main(["--build", str(tmp_path), "--debug", "check-aged", "dfxtp_1", "tt_025C_1v80_dc", "hold_D"])


def test_check_aged_command_on_the_fresh_corner_fails(tmp_path, capsys):
    write_results(tmp_path, "tt_025C_1v80", corner_rows((101.0, 203.0)))
    assert cli.main(["--build", str(tmp_path), "check-aged", "dfxtp_1", "tt_025C_1v80", "hold_D"]) == 1
    assert "is the fresh corner" in capsys.readouterr().err


@pytest.mark.parametrize("error_ps, status, misses", [(4.99, 0, 0), (5.01, 1, 1), (-5.01, 1, 1)])
def test_check_offgrid_command_judges_stored_results(tmp_path, capsys, error_ps, status, misses):
    rows = corner_rows((101.0, 203.0))
    rows[0].direct_ps = rows[0].table_ps + error_ps
    write_results(tmp_path, "tt_025C_1v80", rows)
    assert cli.main(["--build", str(tmp_path), "check-offgrid", "dfxtp_1", "tt_025C_1v80", "hold_D"]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(rows)
    assert sum(line.startswith("miss offgrid") for line in lines) == misses


def test_check_offgrid_command_without_results_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "check-offgrid", "dfxtp_1", "tt_025C_1v80", "hold_D"]) == 1
    assert "missing" in capsys.readouterr().err


def test_check_points_of_an_aged_width_table_come_from_the_fresh_grid(tmp_path):
    # the aged table added a bend's thirds to the fresh grid; its own simulated points are refused too
    cell = cells.cell("dfxtp_1")
    for corner, index_1, seen in (("tt_025C_1v80", [0.01, 0.04, 0.15, 0.5, 1.5], [0.02]),
                                  ("tt_025C_1v80_sp", [0.01, 0.04, 0.15, 0.266667, 0.383333, 0.5, 1.5], [0.2])):
        folder = tmp_path / "tables" / corner / cell.full_name
        folder.mkdir(parents=True)
        points = [{"index_1": value, "values": {}} for value in index_1 + seen]
        (folder / "width_CLK.json").write_text(json.dumps(dict(WIDTH, index_1=index_1, points=points)))
    assert offgrid_points(*fresh_grid(cell, "width_CLK", tmp_path)) == [(0.025,), (0.325,), (1.0,)]
    assert simulated_points(cell, "width_CLK", tmp_path, "tt_025C_1v80_sp")[-1] == (0.2,)
    assert (0.02,) in simulated_points(cell, "width_CLK", tmp_path, "tt_025C_1v80_sp")


# sdfxtp_1's D setup is measured with SCE at 0 but written without when, as the kit writes it
def test_written_group_of_a_measured_condition_reads_from_the_written_library(tmp_path):
    from rageflop import kit
    from rageflop.liberty import assemble
    from rageflop.liberty.header import read_header
    from rageflop.liberty.writer import write_cell_library
    from tests.liberty.synthetic import write_groups

    kit_header = read_header(kit.tt_liberty())

    cell = cells.cell("sdfxtp_1")
    arc = cell.constraint_arc("setup_D")
    folder = tmp_path / "tables" / "tt_025C_1v80" / cell.full_name
    groups = write_groups(cell, folder)
    write_cell_library(assemble.cell_data(cell, "tt_025C_1v80", folder), "tt_025C_1v80", kit_header,
                       tmp_path / "lib" / "tt_025C_1v80" / f"{cell.full_name}.lib")
    data = written_group(cell, arc, "tt_025C_1v80", tmp_path, "liberty")
    assert arc.when == "!SCE"
    assert data["index_1"] == pytest.approx(groups["setup_D"]["index_1"])
    for written, source in zip(data["tables"]["fall"], groups["setup_D"]["tables"]["fall"]):
        assert written == pytest.approx(source)


# a left-out group's row is stale once every check that judges its corner passes
@pytest.mark.parametrize("corner, status", [("tt_025C_1v80_dc", 0), ("tt_025C_1v80", 1)])
def test_check_offgrid_of_a_passing_left_out_group_is_stale_at_the_fresh_corner_alone(tmp_path, capsys, corner,
                                                                                      status):
    listed = tmp_path / "pending"
    listed.write_text(f"plan:arc:dfxtp_1/D/hold_rising/{corner}   left out: misses\n")
    write_results(tmp_path, corner, corner_rows((101.0, 203.0)))
    assert cli.main(["--build", str(tmp_path), "--pending", str(listed), "check-offgrid", "dfxtp_1", corner,
                     "hold_D"]) == status
    assert capsys.readouterr().out.splitlines()[-1].endswith("remove the row") == (status == 1)


@pytest.mark.parametrize("offgrid_error_ps, status", [(5.01, 0), (4.99, 1)])
def test_check_aged_of_a_left_out_group_is_stale_only_when_its_corner_passes_off_the_grid(tmp_path, capsys,
                                                                                          offgrid_error_ps, status):
    listed = tmp_path / "pending"
    listed.write_text("plan:arc:dfxtp_1/D/hold_rising/tt_025C_1v80_dc   left out: misses\n")
    fresh = corner_rows((101.0, 203.0))
    aged = corner_rows((101.0, 203.0))
    for row in fresh + aged:
        row.direct_ps = row.table_ps + offgrid_error_ps
    write_results(tmp_path, "tt_025C_1v80", fresh)
    write_results(tmp_path, "tt_025C_1v80_dc", aged)
    assert cli.main(["--build", str(tmp_path), "--pending", str(listed), "check-aged", "dfxtp_1", "tt_025C_1v80_dc",
                     "hold_D"]) == status
