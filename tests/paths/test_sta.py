import pytest

from rageflop.paths.design import PathError
from rageflop.paths.sta import parse_report, worst_path

from .shift4 import report


def test_report_paths_are_read():
    found = parse_report(report("two_paths.txt"))
    assert len(found) == 2
    first = found[0]
    assert first.launch_clock_pin == "_0_/CLK"
    assert first.launch_edge == "fall"
    assert first.capture_pin == "_1_/D"
    assert first.arrival == pytest.approx(0.412345, abs=1e-9)
    assert first.clock == "clk" and first.clock_edge == "rise"
    assert first.steps[0].slew == pytest.approx(0.1, abs=1e-9)
    assert found[1].launch_edge == "rise"
    assert found[1].arrival == pytest.approx(0.398765, abs=1e-9)


def test_worst_path_in_both_orders():
    found = parse_report(report("two_paths.txt"))
    assert worst_path(found).capture_pin == "_1_/D"
    assert worst_path(list(reversed(found))).capture_pin == "_1_/D"


def test_worst_path_with_blocks_swapped_in_the_report():
    first, second = report("two_paths.txt").split("\n\n\nStartpoint:")
    swapped = "Startpoint:" + second + "\n\n" + first
    found = parse_report(swapped)
    assert [path.capture_pin for path in found] == ["_2_/D", "_1_/D"]
    assert worst_path(found).arrival == pytest.approx(0.412345, abs=1e-9)


def test_garbled_report_raises():
    with pytest.raises(PathError, match="line 11: unparsed line in the path section"):
        parse_report(report("garbled.txt"))


def test_report_without_path_raises():
    with pytest.raises(PathError, match="no path"):
        parse_report(report("no_path.txt"))
    with pytest.raises(PathError, match="no path"):
        parse_report("\n\n")


def test_missing_arrival_raises():
    with pytest.raises(PathError, match="without a data arrival time"):
        parse_report(report("no_arrival.txt"))


def test_arrival_unlike_the_last_pin_raises():
    text = report("two_paths.txt").replace("0.412345   data arrival time", "0.512345   data arrival time", 1)
    with pytest.raises(PathError, match="differs from the time"):
        parse_report(text)


def test_truncated_report_raises():
    text = report("two_paths.txt").split("library setup time")[0]
    with pytest.raises(PathError, match="report ends inside the path"):
        parse_report(text)


def test_text_outside_a_path_raises():
    with pytest.raises(PathError, match="outside a path: 'Warning 366"):
        parse_report("Warning 366: shift4.sdc line 3, port 'q' not found.\n" + report("two_paths.txt"))


def test_worst_of_nothing_raises():
    with pytest.raises(PathError, match="no path"):
        worst_path([])
