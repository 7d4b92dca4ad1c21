import pytest

from rageflop.measure.stimulus import Thresholds
from rageflop.paths import bench
from rageflop.paths.bench import launch_pattern, read_sdc
from rageflop.paths.design import PathError
from rageflop.paths.sta import parse_report, worst_path
from rageflop.spice import decks

from .shift4 import CELL, SDC, edited, mapped, report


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
    context = bench.bench(mapped(), worst, read_sdc(SDC), "tt_025C_1v80", bench_build(tmp_path), Thresholds())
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
    context = bench.bench(mapped(), worst, read_sdc(SDC), "tt_025C_1v80", bench_build(tmp_path), thresholds)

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
        bench.bench(mapped(), path, read_sdc(SDC), "tt_025C_1v80", bench_build(tmp_path), Thresholds())


def test_bench_without_cell_netlist_raises(tmp_path):
    worst = worst_path(parse_report(report("two_paths.txt")))
    with pytest.raises(PathError, match="transistor netlist .* is missing"):
        bench.bench(mapped(), worst, read_sdc(SDC), "tt_025C_1v80", tmp_path, Thresholds())
