import json
import sys
from pathlib import Path

import pytest

from rageflop import decks, paths
from rageflop.paths import (PathError, compare, complaints, foreign_cells, launch_pattern, parse_json,
                            parse_report, read_sdc, run_tool, worst_path)
from rageflop.stimulus import Thresholds

CASES = Path(__file__).parent / "cases" / "paths"
SDC = paths.design("shift4").sdc
CELL = "sky130_fd_sc_hd__dfxtp_1"


def report(name):
    return (CASES / name).read_text()


def mapped(text=None):
    return parse_json(text or report("shift4_mapped.json"), "shift4")


def edited(change):
    """The mapped shift register's JSON with one change applied to its module."""
    data = json.loads(report("shift4_mapped.json"))
    change(data["modules"]["shift4"])
    return json.dumps(data)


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


# timing report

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


# tool logs

def test_complaints_of_both_tools():
    log = ("1. Executing Verilog-2005 frontend.\n"
           "Warning: Replacing memory \\stages with list of registers.\n"
           "Warning 198: mapped.v line 3, module foo not found.\n"
           "ERROR: Can't open input file.\n"
           "Warnings: 1 unique messages, 1 total\n"
           "   mapped 4 $_DFF_P_ cells\n")
    assert len(complaints(log)) == 4
    assert complaints("End of script.\nunmapped dff/dlatch cell: $_DLATCHSR_PPN_\n") == []


def test_tool_warning_fails(tmp_path):
    command = [sys.executable, "-c", "print('Warning 366: port q not found.')"]
    with pytest.raises(PathError, match="printed 'Warning 366"):
        run_tool(command, {}, tmp_path / "tool.log")
    assert "Warning 366" in (tmp_path / "tool.log").read_text()


def test_tool_exit_fails(tmp_path):
    with pytest.raises(PathError, match="exited with 3"):
        run_tool([sys.executable, "-c", "raise SystemExit(3)"], {}, tmp_path / "tool.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(PathError, match="not on PATH"):
        run_tool(["nokit-sta"], {}, tmp_path / "tool.log")


# mapped netlist

def test_mapped_netlist_is_read():
    netlist = mapped()
    assert netlist.inputs == ["clk", "d"] and netlist.outputs == ["q"]
    assert [instance.name for instance in netlist.instances] == ["_0_", "_1_", "_2_", "_3_"]
    assert netlist.instances[1].pins == {"CLK": "clk", "D": "stages[0]", "Q": "stages[1]"}
    assert netlist.instances[3].pins["Q"] == "q"
    assert foreign_cells(netlist, {CELL}) == []


def test_foreign_cell_is_found():
    netlist = parse_json(report("foreign_cell.json"), "shift4")
    assert foreign_cells(netlist, {CELL}) == ["sky130_fd_sc_hd__dfxtp_2"]


def test_garbled_netlist_raises():
    with pytest.raises(PathError, match="not JSON"):
        mapped(report("shift4_mapped.json")[:200])
    with pytest.raises(PathError, match="no module nokit_top"):
        parse_json(report("shift4_mapped.json"), "nokit_top")
    with pytest.raises(PathError, match="undefined bit 99"):
        mapped(edited(lambda module: module["cells"]["_2_"]["connections"].update(D=[99])))
    with pytest.raises(PathError, match="carries 2 bits"):
        mapped(edited(lambda module: module["cells"]["_2_"]["connections"].update(D=[5, 6])))
    with pytest.raises(PathError, match="ports clk and d of shift4 are joined"):
        mapped(edited(lambda module: module["ports"]["d"].update(bits=[2])))
    with pytest.raises(PathError, match="port d of shift4 is inout"):
        mapped(edited(lambda module: module["ports"]["d"].update(direction="inout")))


# constraints

def test_design_constraints():
    constraints = read_sdc(SDC)
    assert (constraints.clock, constraints.clock_port) == ("clk", "clk")
    assert constraints.period_ns == 10.0
    assert constraints.clock_slew_ns == 0.1
    assert constraints.loads_pf == {"q": 0.005}
    assert constraints.propagated


def test_unknown_sdc_command_raises(tmp_path):
    path = tmp_path / "extra.sdc"
    text = SDC.read_text() + "set_clock_uncertainty 0.05 [get_clocks clk]\n"
    path.write_text(text)
    line = len(text.splitlines())
    with pytest.raises(PathError, match=f"line {line}: the path bench cannot repeat 'set_clock_uncertainty"):
        read_sdc(path)


def test_sdc_without_clock_transition_raises(tmp_path):
    path = tmp_path / "bare.sdc"
    path.write_text("create_clock -name clk -period 10 [get_ports clk]\n")
    with pytest.raises(PathError, match="no set_input_transition on clock port clk"):
        read_sdc(path)


# data pattern

@pytest.mark.parametrize("instance, edge, pattern, index", [
    ("_0_", "rise", [0, 0, 0, 0, 1], 4),
    ("_2_", "rise", [0, 0, 0, 0, 1, 1, 1], 6),
    ("_2_", "fall", [1, 1, 1, 1, 0, 0, 0], 6),
    ("_3_", "fall", [1, 1, 1, 1, 0, 0, 0, 0], 7),
])
def test_launch_pattern(instance, edge, pattern, index):
    assert launch_pattern(mapped(), "clk", instance, "Q", edge) == (pattern, index)


def test_undriven_data_pin_raises():
    def loosen(module):
        module["netnames"]["loose"] = {"hide_name": 0, "bits": [40]}
        module["cells"]["_2_"]["connections"]["D"] = [40]
    with pytest.raises(PathError, match="net loose has no driver"):
        launch_pattern(mapped(edited(loosen)), "clk", "_2_", "Q", "rise")


# bench

def bench_build(tmp_path):
    folder = tmp_path / "netlists" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.sp").write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    return tmp_path


def test_bench_of_the_worst_path(tmp_path):
    worst = worst_path(parse_report(report("two_paths.txt")))
    context = paths.bench(mapped(), worst, read_sdc(SDC), "tt_025C_1v80", bench_build(tmp_path), Thresholds())
    assert context["instances"][0] == dict(name="x_0_", nodes="clk d vgnd vnb vpb vpwr stages_0_", cell=CELL)
    assert context["instances"][3]["nodes"].endswith(" q")
    assert context["loads"] == [dict(name="cload_q", node="q", value="5.000000e-15")]
    assert (context["clock"], context["data"], context["edge"]) == ("clk", "stages_0_", "fall")

    # _0_ falls at edge 4: last rise at 45 ns, ramp 0.1 ns / 0.6
    assert float(context["start"]) == pytest.approx(45e-9 - 0.5 * 0.1e-9 / 0.6, rel=1e-6)
    clock = [float(word) for word in context["sources"][0]["pwl"].split()]
    assert clock[-2:] == [pytest.approx(45e-9 + 0.5 * 0.1e-9 / 0.6, rel=1e-6), 1.8]
    data = [float(word) for word in context["sources"][1]["pwl"].split()]
    assert data[1] == 1.8 and data[-1] == 0.0

    deck = decks.render("path.sp.j2", **context)
    assert "meas tran t_data when v(stages_0_)=0.9 fall=1" in deck
    assert 'echo "path.arrival = $&arrival"' in deck
    assert "set num_threads=1" in deck


def test_bench_measures_at_the_thresholds_of_each_pin(tmp_path):
    thresholds = Thresholds(input_rise=0.3, input_fall=0.6, output_rise=0.4, output_fall=0.65,
                            slew_lower_rise=0.1, slew_upper_rise=0.9, slew_derate=0.5)
    worst = worst_path(parse_report(report("two_paths.txt")))
    context = paths.bench(mapped(), worst, read_sdc(SDC), "tt_025C_1v80", bench_build(tmp_path), thresholds)

    # last clock rise at 45 ns: ramp 0.1 ns * 0.5 / 0.8, crossing 30% after 0.3 of it
    start = 45e-9 - 0.3 * 0.1e-9 * 0.5 / 0.8
    assert float(context["start"]) == pytest.approx(start, rel=1e-6)
    deck = decks.render("path.sp.j2", **context)
    assert f"meas tran t_clock when v(clk)=0.54 rise=1 from={context['start']}" in deck
    # _0_/Q falls, so the capture D pin is timed at the output threshold for fall, 0.65 * 1.8 V
    assert f"meas tran t_data when v(stages_0_)=1.17 fall=1 from={context['start']}" in deck


def test_bench_of_a_path_through_other_nets_raises(tmp_path):
    text = report("two_paths.txt").split("\n\n\nStartpoint:")[0].replace("_1_/D", "_2_/D").replace(
        "Endpoint: _1_", "Endpoint: _2_")
    path = parse_report(text)[0]
    with pytest.raises(PathError, match="not on the net of _0_/Q"):
        paths.bench(mapped(), path, read_sdc(SDC), "tt_025C_1v80", bench_build(tmp_path), Thresholds())


def test_bench_without_cell_netlist_raises(tmp_path):
    worst = worst_path(parse_report(report("two_paths.txt")))
    with pytest.raises(PathError, match="transistor netlist .* is missing"):
        paths.bench(mapped(), worst, read_sdc(SDC), "tt_025C_1v80", tmp_path, Thresholds())


# ageing change of the path

def corner_result(sta, spice, edge="fall"):
    return dict(launch_clock_pin="_0_/CLK", launch_edge=edge, capture_pin="_1_/D",
                sta_arrival_ns=sta, ngspice_arrival_ns=spice)


@pytest.mark.parametrize("aged_sta, verdict", [(0.3449, "pass"), (0.3399, "miss"), (0.3501, "miss")])
def test_change_within_a_quarter_of_the_change(aged_sta, verdict):
    # ngspice change 20 ps, so the bound is 5 ps; 0.3449 is inside, 0.3399 and 0.3501 are 0.1 ps past it
    fresh = corner_result(0.3250, 0.3250)
    aged = corner_result(aged_sta, 0.3450)
    assert paths.compare_change(fresh, aged)["verdict"] == verdict


def test_change_floor_for_small_changes():
    fresh = corner_result(0.3250, 0.3250)
    assert paths.compare_change(fresh, corner_result(0.3269, 0.3251))["verdict"] == "pass"
    assert paths.compare_change(fresh, corner_result(0.3272, 0.3251))["verdict"] == "miss"


def test_fresh_library_on_the_aged_corner_is_caught():
    fresh = corner_result(0.326959, 0.326090)
    aged = corner_result(0.326959, 0.345010)
    assert paths.compare_change(fresh, aged)["verdict"] == "miss"


def test_change_of_different_paths_fails():
    with pytest.raises(paths.PathError, match="different paths"):
        paths.compare_change(corner_result(0.3, 0.3, "fall"), corner_result(0.32, 0.32, "rise"))


def test_missing_corner_result_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.check_change(paths.design("shift4"), "tt_025C_1v80", "tt_025C_1v80_dc", tmp_path)
