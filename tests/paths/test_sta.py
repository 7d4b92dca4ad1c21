import pytest

from rageflop.paths.design import PathError
from rageflop.paths.sta import parse_report, worst_path

from .counter8 import case, path_block, paths


def test_report_paths_are_read():
    found = paths()
    assert len(found) == 8
    assert sorted(path.capture_pin for path in found) == sorted(f"_{index}_/D" for index in range(40, 48))
    worst = found[0]
    assert (worst.startpoint, worst.endpoint, worst.clock, worst.clock_edge) == ("_46_", "_40_", "clk", "rise")
    assert worst.arrival == pytest.approx(1.583137, abs=1e-9)


def test_clock_network_is_read_pin_by_pin():
    worst = paths()[0]
    assert [(step.pin, step.edge) for step in worst.steps[:4]] == [
        ("clk", "rise"), ("clock_gate/CLK", "rise"), ("clock_gate/GCLK", "rise"), ("_46_/CLK", "rise")]
    assert worst.steps[0].instance is None and worst.steps[0].cell == "in"
    assert worst.steps[0].slew == pytest.approx(0.1, abs=1e-9)
    assert worst.steps[2].time == pytest.approx(0.209053, abs=1e-9)
    assert worst.launch_index == 3
    assert (worst.launch_clock_pin, worst.launch_edge, worst.capture_pin) == ("_46_/CLK", "rise", "_40_/D")
    assert [step.cell for step in worst.steps[4:]].count("sky130_fd_sc_hd__nor2_1") == 6


def test_worst_path_in_both_orders():
    found = paths()
    assert worst_path(found).capture_pin == "_40_/D"
    assert worst_path(list(reversed(found))).capture_pin == "_40_/D"
    # the two latest arrivals, in both orders of the report's own blocks
    for order in (("_40_/D", "_41_/D"), ("_41_/D", "_40_/D")):
        text = "\n\n".join(path_block(pin) for pin in order)
        assert worst_path(parse_report(text)).capture_pin == "_40_/D"


def test_equal_arrivals_keep_the_first_in_report_order():
    found = parse_report(path_block("_46_/D") + "\n" + path_block("_46_/D"))
    assert len(found) == 2 and found[0] == found[1]
    assert worst_path(found) is found[0]


# garbled or missing sections

def garbled(old, new, count=1):
    text = case("counter8_sta.txt")
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("old, new, message", [
    ("^ clock_gate/GCLK (sky130_fd_sc_hd__dlclkp_2)", "^ clock_gate/GCLK sky130_fd_sc_hd__dlclkp_2",
     "line 12: unparsed line in the path section"),
    ("0.209053 ^ clock_gate/GCLK", "0.20x053 ^ clock_gate/GCLK", "line 12: unparsed line in the path section"),
    ("Path Type: max", "Path Type: min", "path type min is not max"),
    ("Endpoint: _40_", "Finish: _40_", "expected 'Endpoint:'"),
    ("        Cap        Slew       Delay        Time   Description", "        Cap   Delay", "column header"),
])
def test_garbled_report_section_fails(old, new, message):
    with pytest.raises(PathError, match=message):
        parse_report(garbled(old, new))


def test_source_latency_line_may_be_left_out():
    text = garbled("                           0.000000    0.000000   clock source latency\n", "")
    assert parse_report(text)[0].arrival == pytest.approx(1.583137, abs=1e-9)


def test_missing_arrival_fails():
    text = garbled("                                       1.583137   data arrival time\n\n", "\n")
    with pytest.raises(PathError, match="without a data arrival time"):
        parse_report(text)


def test_arrival_unlike_the_last_pin_fails():
    text = garbled("1.583137   data arrival time", "1.683137   data arrival time")
    with pytest.raises(PathError, match="differs from the time"):
        parse_report(text)


def test_missing_launch_clock_edge_fails():
    text = garbled("                           0.000000    0.000000   clock clk (rise edge)\n", "")
    with pytest.raises(PathError, match="unparsed line in the path section: '0.000000    0.000000   clock source"):
        parse_report(text)


def test_clock_network_without_its_port_fails():
    text = garbled("   0.004518    0.100000    0.000000    0.000000 ^ clk (in)\n", "")
    with pytest.raises(PathError, match="clock network of the path from _46_ begins at clock_gate/CLK, not at a port"):
        parse_report(text)


def test_clock_gate_pin_without_its_pair_fails():
    line = "               0.100000    0.000000    0.000000 ^ clock_gate/CLK (sky130_fd_sc_hd__dlclkp_2)\n"
    with pytest.raises(PathError, match="pin without its pair"):
        parse_report(garbled(line, ""))


def test_path_from_two_cells_at_once_fails():
    text = garbled("^ _21_/B (sky130_fd_sc_hd__nand2_1)", "^ _22_/B (sky130_fd_sc_hd__nand2_1)")
    with pytest.raises(PathError, match="_22_/B and _21_/Y of the path from _46_ are not an input and an output"):
        parse_report(text)


def test_truncated_report_fails():
    text = case("counter8_sta.txt").split("library setup time")[0]
    with pytest.raises(PathError, match="report ends inside the path"):
        parse_report(text)


def test_report_without_path_fails():
    with pytest.raises(PathError, match="OpenSTA found no path"):
        parse_report("No paths found.\n")
    with pytest.raises(PathError, match="no path in the report"):
        parse_report("\n\n")


def test_text_outside_a_path_fails():
    with pytest.raises(PathError, match="outside a path: 'Warning 366"):
        parse_report("Warning 366: counter8.sdc line 3, port 'q' not found.\n" + case("counter8_sta.txt"))


def test_worst_of_nothing_fails():
    with pytest.raises(PathError, match="no path"):
        worst_path([])
