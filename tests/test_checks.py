import pytest

from rageflop.checks import CheckError, Row, judge, table_rows, worst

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
