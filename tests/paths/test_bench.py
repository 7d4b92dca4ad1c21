import shutil
from pathlib import Path

import pytest

from rageflop import cells, kit
from rageflop.measure.bench import Job, write_netlists
from rageflop.measure.stimulus import Thresholds
from rageflop.paths import bench
from rageflop.paths.bench import LAUNCH_DATA, path_loads, path_stages, stage_times
from rageflop.paths.constraints import read_sdc
from rageflop.paths.design import PathError, design
from rageflop.paths.mapping import parse_json
from rageflop.paths.sta import parse_report, worst_path
from rageflop.spice import decks, ngspice

from .counter8 import CELLS, CORNER, SDC, case, edited, mapped, path_block, path_to, paths, written_sdc

PREFIX = "sky130_fd_sc_hd__"
FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"


# stages of the reported path

def test_stages_of_the_worst_path():
    stages, capture_net = path_stages(mapped(), paths()[0], read_sdc(SDC))
    assert [(stage.instance, stage.cell[len(PREFIX):]) for stage in stages] == [
        ("clock_gate", "dlclkp_2"), ("_46_", "dfrtp_4"), ("_21_", "nand2_1"), ("_23_", "nor2_1"),
        ("_24_", "nand2_1"), ("_26_", "nor2_1"), ("_27_", "nand2_1"), ("_28_", "nor2_1"), ("_29_", "xor2_1")]
    assert stages[0].levels == {"GATE": 1}
    assert (stages[0].input_net, stages[0].output_net) == ("clk", "gated_clk")
    assert stages[1].levels == {"D": LAUNCH_DATA, "RESET_B": 1}
    assert (stages[1].input_edge, stages[1].output_edge, stages[1].output_net) == ("rise", "rise", "count[0]")
    # nand2 B rising needs A at 1, nor2 B falling needs A at 0, xor2 B rising to X rising needs A at 0
    assert [stage.levels for stage in stages[2:]] == [{"A": 1}, {"A": 0}] * 3 + [{"A": 0}]
    assert [stage.output_edge for stage in stages[2:]] == ["fall", "rise"] * 3 + ["rise"]
    assert stages[-1].sta_ns == pytest.approx(1.583137, abs=1e-9)
    assert capture_net == "_16_[7]"


def test_loads_of_the_worst_path():
    stages, capture_net = path_stages(mapped(), paths()[0], read_sdc(SDC))
    loads = path_loads(mapped(), stages, capture_net)
    by_net = {}
    for load in loads:
        by_net.setdefault(load.net, []).append((load.instance, load.pin))
    # seven other flops on the gated clock, each held with its clock arc's side levels
    assert sorted(by_net["gated_clk"]) == [(f"_{index}_", "CLK") for index in range(40, 48) if index != 46]
    assert all(load.levels == {"D": 0, "RESET_B": 1} for load in loads if load.net == "gated_clk")
    assert sorted(by_net["count[0]"]) == [("_20_", "A"), ("_38_", "B")]
    assert by_net["_16_[7]"] == [("_40_", "D")]
    assert next(load for load in loads if load.instance == "_40_" and load.pin == "D").levels == \
        {"CLK": 0, "RESET_B": 1}
    assert "clk" not in by_net


def test_path_through_another_net_fails():
    netlist = mapped(edited(lambda module: module["cells"]["_24_"]["connections"].update(B=[4])))
    with pytest.raises(PathError, match="_24_/B is on net enable, not on _2_"):
        path_stages(netlist, paths()[0], read_sdc(SDC))


def test_side_input_tied_against_the_edge_fails():
    netlist = mapped(edited(lambda module: module["cells"]["_21_"]["connections"].update(A=["0"])))
    with pytest.raises(PathError, match="no level of the other inputs .* A tied to 0"):
        path_stages(netlist, paths()[0], read_sdc(SDC))


def test_report_cell_unlike_the_netlist_fails():
    text = case("counter8_sta.txt").replace("_23_/B (sky130_fd_sc_hd__nor2_1)", "_23_/B (sky130_fd_sc_hd__nand2_1)", 1)
    with pytest.raises(PathError, match="the report names sky130_fd_sc_hd__nand2_1"):
        path_stages(mapped(), paths(text)[0], read_sdc(SDC))


def test_instance_missing_from_the_netlist_fails():
    netlist = mapped(edited(lambda module: module["cells"].pop("_27_")))
    with pytest.raises(PathError, match="instance _27_ of the timing report is not in the mapped netlist"):
        path_stages(netlist, paths()[0], read_sdc(SDC))


def test_ideal_clock_fails(tmp_path):
    text = SDC.read_text().replace("set_propagated_clock [get_clocks clk]", "")
    constraints = read_sdc(written_sdc(tmp_path, text))
    with pytest.raises(PathError, match="clock clk is ideal"):
        bench.bench(mapped(), paths()[0], constraints, CORNER, netlist_build(tmp_path), Thresholds())


# deck

def netlist_build(tmp_path):
    """Corner netlists with the counter's cells as empty subcircuits, in the ports order of the kit's cells."""
    ports = {"dfrtp_4": "CLK D RESET_B VGND VNB VPB VPWR Q", "dlclkp_2": "CLK GATE VGND VNB VPB VPWR GCLK",
             "inv_1": "A VGND VNB VPB VPWR Y", "buf_1": "A VGND VNB VPB VPWR X",
             "nand2_1": "A B VGND VNB VPB VPWR Y", "nor2_1": "A B VGND VNB VPB VPWR Y",
             "xor2_1": "A B VGND VNB VPB VPWR X", "xnor2_1": "A B VGND VNB VPB VPWR Y"}
    folder = tmp_path / "netlists" / CORNER
    folder.mkdir(parents=True)
    for cell in CELLS:
        (folder / f"{PREFIX}{cell}.sp").write_text(f".subckt {PREFIX}{cell} {ports[cell]}\n.ends\n")
    return tmp_path


def test_bench_of_the_worst_path(tmp_path):
    stages, context = bench.bench(mapped(), paths()[0], read_sdc(SDC), CORNER, netlist_build(tmp_path),
                                  Thresholds())
    assert len(stages) == 9
    instances = context["instances"]
    assert instances[0] == dict(name="xstage0", nodes="net_clk vpwr vgnd vnb vpb vpwr net_gated_clk",
                                cell=f"{PREFIX}dlclkp_2")
    assert instances[1]["nodes"] == "net_gated_clk launch_data vpwr vgnd vnb vpb vpwr net_count_0_"
    assert instances[2]["nodes"] == "vpwr net_count_0_ vgnd vnb vpb vpwr net__0_"
    assert instances[8]["nodes"] == "vgnd net__7_ vgnd vnb vpb vpwr net__16__7_"
    assert len(context["loads"]) == 17
    assert dict(name="xload__40__d", nodes="vgnd net__16__7_ vpwr vgnd vnb vpb vpwr open_xload__40__d_q",
                cell=f"{PREFIX}dfrtp_4") in context["loads"]
    assert context["capacitors"] == [dict(name="cload_net_count_0_", node="net_count_0_", value="5.000000e-15")]
    # the path's five cells and the inverter and xnor2 that load it
    assert len(context["netlists"]) == 7

    # clock edges at 2.5, 5 and 7.5 ns, each a 0.1 ns ramp / 0.6 centred on its crossing
    ramp = 0.1e-9 / 0.6
    assert float(context["start"]) == pytest.approx(7.5e-9 - ramp / 2, rel=1e-6)
    assert float(context["stop"]) == pytest.approx(12.5e-9, rel=1e-6)
    clock = [float(word) for word in context["sources"][0]["pwl"].split()]
    assert clock[-4:] == [pytest.approx(7.5e-9 - ramp / 2, rel=1e-6), 0.0,
                          pytest.approx(7.5e-9 + ramp / 2, rel=1e-6), 1.8]
    # _46_/Q rises, so D is 0 at the first edge and 1 at the launching one
    data = [float(word) for word in context["sources"][1]["pwl"].split()]
    assert data[1] == 0.0 and data[-1] == 1.8 and data[-2] == pytest.approx(6.25e-9 + ramp / 2, rel=1e-6)

    deck = decks.render("path.sp.j2", **context)
    assert "meas tran t_clock when v(net_clk)=0.9 rise=1" in deck
    assert "meas tran stage8_time when v(net__16__7_)=0.9 rise=1" in deck
    assert "meas tran stage2_time when v(net__0_)=0.9 fall=1" in deck
    assert "set num_threads=1" in deck


def test_bench_measures_at_the_thresholds_of_each_edge(tmp_path):
    thresholds = Thresholds(input_rise=0.3, input_fall=0.6, output_rise=0.4, output_fall=0.65,
                            slew_lower_rise=0.1, slew_upper_rise=0.9, slew_derate=0.5)
    _, context = bench.bench(mapped(), paths()[0], read_sdc(SDC), CORNER, netlist_build(tmp_path), thresholds)

    # launching clock rise at 7.5 ns: ramp 0.1 ns * 0.5 / 0.8, crossing 30% after 0.3 of it
    start = 7.5e-9 - 0.3 * 0.1e-9 * 0.5 / 0.8
    assert float(context["start"]) == pytest.approx(start, rel=1e-6)
    deck = decks.render("path.sp.j2", **context)
    assert f"meas tran t_clock when v(net_clk)=0.54 rise=1 from={context['start']}" in deck
    # _21_/Y falls and _23_/Y rises, each timed at its own output threshold
    assert f"meas tran stage2_time when v(net__0_)=1.17 fall=1 from={context['start']}" in deck
    assert f"meas tran stage3_time when v(net__2_)=0.72 rise=1 from={context['start']}" in deck


def test_bench_without_cell_netlist_fails(tmp_path):
    with pytest.raises(PathError, match="transistor netlist .* is missing"):
        bench.bench(mapped(), paths()[0], read_sdc(SDC), CORNER, tmp_path, Thresholds())


# stage times

def clean_values(stages):
    values = {"path.clock.time": 7.5e-9}
    for index, stage in enumerate(stages):
        old, new = (0.0, 1.8) if stage.output_edge == "rise" else (1.8, 0.0)
        values.update({f"path.stage{index}.before": old, f"path.stage{index}.after": new,
                       f"path.stage{index}.time": 7.5e-9 + 0.1e-9 * (index + 1)})
    return values


def short_stages():
    return path_stages(mapped(), path_to("_46_/D"), read_sdc(SDC))[0]


def test_stage_times_from_the_clock_crossing():
    stages = short_stages()
    assert [(stage.cell[len(PREFIX):], stage.output_edge) for stage in stages] == [
        ("dlclkp_2", "rise"), ("dfrtp_4", "fall"), ("inv_1", "rise")]
    assert stage_times(clean_values(stages), stages) == pytest.approx([0.1, 0.2, 0.3], abs=1e-9)


@pytest.mark.parametrize("key, value", [
    ("path.stage1.after", 1.8),        # Q stays high
    ("path.stage1.after", 0.2),        # Q stops short of the rail
    ("path.stage2.before", 1.8),       # the inverter is high before the edge
    ("path.stage2.after", 0.0),        # the inverter pulses and returns
])
def test_stage_that_does_not_switch_fails(key, value):
    stages = short_stages()
    values = clean_values(stages)
    values[key] = value
    index = key.split(".")[1][len("stage"):]
    with pytest.raises(PathError, match=f"stage {index} .* does not switch"):
        stage_times(values, stages)


def test_stage_without_a_crossing_fails():
    stages = short_stages()
    values = clean_values(stages)
    del values["path.stage2.time"]
    with pytest.raises(PathError, match="stage 2 .* does not switch"):
        stage_times(values, stages)


@pytest.mark.parametrize("key", ["path.clock.time", "path.stage0.before", "path.stage2.after"])
def test_missing_value_fails(key):
    stages = short_stages()
    values = clean_values(stages)
    del values[key]
    with pytest.raises(PathError, match="printed no"):
        stage_times(values, stages)


# the bench in ngspice, against a deck of the same path built apart from it

def fixture_netlists(tmp_path):
    """Fresh corner netlists of the counter's cells, written from the extracted fixtures."""
    for name in CELLS:
        job = Job(cells.cell(name), CORNER, tmp_path)
        job.extracted.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(FIXTURES / f"{PREFIX}{name}.spice", job.extracted)
        write_netlists(job)
    return tmp_path


def short_path_bench(tmp_path):
    build = fixture_netlists(tmp_path)
    return build, bench.bench(mapped(), path_to("_46_/D"), read_sdc(SDC), CORNER, build, Thresholds())


@pytest.mark.ngspice
def test_arrival_matches_a_deck_built_apart(tmp_path):
    build, (stages, context) = short_path_bench(tmp_path)
    values = ngspice.run(decks.render("path.sp.j2", **context), "path", tmp_path / "runs" / "bench",
                         tmp_path / "cache")
    times = stage_times(values, stages)

    folder = build / "netlists" / CORNER
    includes = "\n".join(f'.include "{(folder / f"{PREFIX}{name}.sp").resolve()}"'
                         for name in ("dfrtp_4", "dlclkp_2", "inv_1", "nand2_1", "nor2_1"))
    deck = case("counter8_short_path.sp").format(models=kit.model_library(), includes=includes)
    second = ngspice.run(deck, "short", tmp_path / "runs" / "second", tmp_path / "cache")["short.arrival"] / 1e-9

    # both decks time the inverter's rise from the launching clock's 50% point
    assert 0.3 < second < 1.5
    assert times[-1] == pytest.approx(second, abs=0.001)
    assert times[0] < times[1] < times[2]


@pytest.mark.ngspice
def test_stage_that_does_not_switch_in_ngspice_fails(tmp_path):
    _, (stages, context) = short_path_bench(tmp_path)
    gate = context["instances"][0]
    assert gate["nodes"].startswith("net_clk vpwr ")
    # GATE held low keeps the gated clock low, so no stage switches
    gate["nodes"] = gate["nodes"].replace("net_clk vpwr ", "net_clk vgnd ", 1)
    values = ngspice.run(decks.render("path.sp.j2", **context), "path", tmp_path / "runs" / "bench",
                         tmp_path / "cache")
    assert "path.stage0.time" not in values
    with pytest.raises(PathError, match="stage 0 .*dlclkp_2.* does not switch"):
        stage_times(values, stages)


# a path whose clock network is the port alone

def test_stages_of_the_shift_register():
    netlist = parse_json(case("shift4_mapped.json"), "shift4")
    path = worst_path(parse_report(case("shift4_sta.txt")))
    constraints = read_sdc(design("shift4").sdc)
    stages, capture_net = path_stages(netlist, path, constraints)
    assert len(stages) == 1
    assert (stages[0].instance, stages[0].input_net, stages[0].output_edge) == ("_2_", "clk", "fall")
    assert stages[0].levels == {"D": LAUNCH_DATA}
    loads = path_loads(netlist, stages, capture_net)
    assert sorted((load.instance, load.pin, load.net) for load in loads) == [
        ("_0_", "CLK", "clk"), ("_1_", "CLK", "clk"), ("_1_", "D", capture_net), ("_3_", "CLK", "clk")]


def test_report_of_an_ideal_clock_fails():
    block = path_block("_40_/D")
    lines = [line for line in block.splitlines() if not line.endswith(("^ clk (in)", "(sky130_fd_sc_hd__dlclkp_2)"))]
    text = "\n".join(lines).replace("clock source latency", "clock network delay (ideal)") + "\n"
    path = parse_report(text)[0]
    assert path.launch_index == 0 and path.steps[0].pin == "_46_/CLK"
    with pytest.raises(PathError, match="no clock network from the clock port, so OpenSTA timed an ideal clock"):
        path_stages(mapped(), path, read_sdc(SDC))
