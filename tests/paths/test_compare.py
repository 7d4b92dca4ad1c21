import pytest

from rageflop.paths.compare import check, check_change, compare, compare_change
from rageflop.paths.design import PathError, design

from .counter8 import CASES


# comparison

@pytest.mark.parametrize("sta_ns, passed", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
])
def test_compare_at_the_limit(sta_ns, passed):
    result = compare(sta_ns, 1.0)
    assert result.passed is passed
    assert result.error_ns == pytest.approx(sta_ns - 1.0, abs=1e-12)


def test_limit_is_a_share_of_the_ngspice_delay():
    # 0.09 ns off is 9.9% of 0.91 ns but 10.1% of 0.89 ns
    assert compare(1.0, 0.91).passed
    assert not compare(0.98, 0.89).passed


def test_compare_rejects_a_zero_ngspice_delay():
    with pytest.raises(PathError, match="not positive"):
        compare(0.3, 0.0)


# ageing change of the path

ROUTE = ["clk rise in", "clock_gate/CLK rise sky130_fd_sc_hd__dlclkp_2",
         "clock_gate/GCLK rise sky130_fd_sc_hd__dlclkp_2", "_46_/CLK rise sky130_fd_sc_hd__dfrtp_4",
         "_46_/Q fall sky130_fd_sc_hd__dfrtp_4", "_20_/A fall sky130_fd_sc_hd__inv_1",
         "_20_/Y rise sky130_fd_sc_hd__inv_1", "_46_/D rise sky130_fd_sc_hd__dfrtp_4"]


def corner_result(sta, spice, edge="fall", route=ROUTE):
    return dict(launch_clock_pin="_46_/CLK", launch_edge=edge, capture_pin="_46_/D", route=route,
                sta_arrival_ns=sta, ngspice_arrival_ns=spice)


@pytest.mark.parametrize("aged_sta, verdict", [(0.3449, "pass"), (0.3399, "miss"), (0.3501, "miss")])
def test_change_within_a_quarter_of_the_change(aged_sta, verdict):
    # ngspice change 20 ps, so the bound is 5 ps; 0.3449 is inside, 0.3399 and 0.3501 are 0.1 ps past it
    fresh = corner_result(0.3250, 0.3250)
    aged = corner_result(aged_sta, 0.3450)
    assert compare_change(fresh, aged)["verdict"] == verdict


def test_change_floor_for_small_changes():
    fresh = corner_result(0.3250, 0.3250)
    assert compare_change(fresh, corner_result(0.3269, 0.3251))["verdict"] == "pass"
    assert compare_change(fresh, corner_result(0.3272, 0.3251))["verdict"] == "miss"


def test_fresh_library_on_the_aged_corner_is_caught():
    fresh = corner_result(0.326959, 0.326090)
    aged = corner_result(0.326959, 0.345010)
    assert compare_change(fresh, aged)["verdict"] == "miss"


def test_change_of_different_paths_fails():
    with pytest.raises(PathError, match="different paths \\(launch_edge"):
        compare_change(corner_result(0.3, 0.3, "fall"), corner_result(0.32, 0.32, "rise"))
    other = [step.replace("_20_", "_22_") for step in ROUTE]
    with pytest.raises(PathError, match="different paths \\(route"):
        compare_change(corner_result(0.3, 0.3), corner_result(0.32, 0.32, route=other))


def test_missing_corner_result_fails(tmp_path):
    with pytest.raises(PathError, match="missing"):
        check_change(design("counter8"), "tt_025C_1v80", "tt_025C_1v80_sp", tmp_path)


# whole check

def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(PathError, match="timing report .*sta.txt is missing"):
        check(design("counter8"), "tt_025C_1v80", tmp_path)


def test_clock_slew_unlike_the_bench_fails(tmp_path):
    folder = design("counter8").build(tmp_path, "tt_025C_1v80")
    folder.mkdir(parents=True)
    report = (CASES / "counter8_sta.txt").read_text()
    line = "   0.004518    0.100000    0.000000    0.000000 ^ clk (in)"
    assert line in report
    (folder / "sta.txt").write_text(report.replace(line, line.replace("0.100000", "0.200000"), 1))
    with pytest.raises(PathError, match="slew at clk is 0.2 ns, but the bench drives 0.1 ns"):
        check(design("counter8"), "tt_025C_1v80", tmp_path)
