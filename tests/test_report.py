import pytest

from rageflop import report


def group(values, index_1=(0.1, 0.5), index_2=(0.001, 0.01)):
    return {"index_1": list(index_1), "index_2": list(index_2), "tables": {"cell_rise": values}}


def test_change_against_interpolated_fresh_table():
    fresh = group([[0.20, 0.30], [0.40, 0.60]])
    aged = group([[0.21, 0.33]], index_1=(0.3,), index_2=(0.001, 0.01))
    rows = report.changes(fresh, aged, "cell_rise")
    # fresh at 0.3 ns is halfway: 0.30 and 0.45
    assert rows[0]["change"] == pytest.approx(0.21 - 0.30)
    assert rows[1]["percent"] == pytest.approx(100 * (0.33 - 0.45) / 0.45)


@pytest.mark.parametrize("values", [[[0.22, 0.29], [0.40, 0.66]], [[0.18, 0.33], [0.44, 0.60]]])
def test_summary_picks_least_and_greatest_in_either_order(values):
    fresh = group([[0.20, 0.30], [0.40, 0.60]])
    rows = report.changes(fresh, group(values), "cell_rise")
    result = report.summary(rows)
    percents = sorted(row["percent"] for row in rows)
    assert result["least"]["percent"] == percents[0]
    assert result["greatest"]["percent"] == percents[-1]
    assert result["least"]["percent"] < 0 < result["greatest"]["percent"]


def test_missing_group_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.load(tmp_path / "delay.json")
