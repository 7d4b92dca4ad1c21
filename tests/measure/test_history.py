import dataclasses
import shutil
from pathlib import Path

import jinja2
import pytest

from rageflop import cells
from rageflop.liberty.header import kit_thresholds
from rageflop.liberty.reader import read_constraint
from rageflop.measure import bench, constraint, constraint_layout, history, logic, tables
from rageflop.measure.seeds import PREDICTED_HALF_WIDTH_S
from rageflop.measure.stimulus import Thresholds
from rageflop.spice import decks, netlist, ngspice
from rageflop.spice.switch import SwitchLevel
from tests.conftest import FIXTURES

NS = 1e-9
PS = 1e-12
SAMPLES = Path(__file__).resolve().parents[2] / "doc" / "samples"
CASES = Path(__file__).resolve().parents[1] / "cases"
CONSTRAINT_LIMIT_PS = 5.0


def sample_value(corner, cell, arc, edge, point):
    path = SAMPLES / corner / f"{cell.full_name}.lib"
    data = read_constraint(path, cell.full_name, arc.pin, arc.related_pin, arc.timing_type, None, (edge,))
    return tables.interpolate(data["index_1"], data["index_2"], data["tables"][edge], *point)


def written_job(tmp_path, name, corner):
    job = bench.Job(cells.cell(name), corner, tmp_path)
    job.extracted.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(FIXTURES / f"{job.cell.full_name}.spice", job.extracted)
    bench.write_netlists(job)
    return job


def moved_late(pin, delay_s):
    """constraint_point with the pin's preset move put back until delay_s after the measured pin settles."""
    original = constraint.constraint_point

    def layout(job, arc, edge, index, point, thresholds, *arguments, **keywords):
        entry = original(job, arc, edge, index, point, thresholds, *arguments, **keywords)
        ramp, _ = thresholds.placement(point[1] * NS, edge)
        rise, _ = thresholds.placement(constraint_layout.PRESET_SLEW_NS * NS, "rise")
        settled = constraint_layout.PRESET_START_S + rise + constraint_layout.PRESET_HOLD_S + ramp
        for variant in entry["variants"]:
            level_0, start, _, end, level_1 = variant["fixed_pwl"][pin].split()[1:]
            move = settled + delay_s
            variant["fixed_pwl"][pin] = (f"0 {level_0} {move:.6e} {level_0} "
                                         f"{move + float(end) - float(start):.6e} {level_1}")
        return entry
    return layout


# edfxtp_1 stores Q with DE = 1 and D = Q. After that clock pulse has fallen, DE falls at its data
# slew, and D moves to the other value 0.1 ns after DE has settled; both settle about 2 ns before
# DE rises for the measured edge. No switch starts a floating node: this is one ordinary history.
@pytest.mark.ngspice
@pytest.mark.xfail(reason="listed miss plan:arc:edfxtp_1/DE/setup_rising/tt_025C_1v80_sp in signoff/pending: the SP "
                          "sample leaves the group out while it misses the aged-minus-fresh bound", strict=False)
def test_enable_setup_after_an_ordinary_history_is_within_bound_of_the_sp_sample(tmp_path, monkeypatch):
    corner = "tt_025C_1v80_sp"
    job = written_job(tmp_path, "edfxtp_1", corner)
    cell = job.cell
    monkeypatch.setattr(constraint_layout, "PRESET_HOLD_S", 1.0e-9)
    monkeypatch.setattr(constraint_layout, "DATA_GAP_S", 0.3e-9)
    monkeypatch.setattr(constraint_layout, "SETTLE_S", 2.0e-9)
    monkeypatch.setattr(history.Floating, "clocked", lambda self, *arguments: ())
    monkeypatch.setattr(constraint, "constraint_point", moved_late("d", 0.1e-9))

    arc = cell.constraint_arc("setup_DE")
    arc = dataclasses.replace(arc, criteria={"rise": arc.criteria["rise"]})
    point = (0.02, 0.54)
    table_ps = sample_value(corner, cell, arc, "rise", point) * 1e3
    seeds = {("rise", point): (table_ps * PS, PREDICTED_HALF_WIDTH_S)}
    direct = constraint.search(job, arc, [point], seeds, kit_thresholds(), "history", direct=True,
                               resolution_s=0.02 * PS, max_probes=constraint.MAX_PROBES + 5)
    direct_ps = direct[point]["rise"] / PS
    assert direct_ps - table_ps <= CONSTRAINT_LIMIT_PS, f"direct {direct_ps:.2f} ps against the sample's {table_ps:.2f} ps"


def test_the_ordinary_history_moves_d_after_de_has_settled(tmp_path, monkeypatch):
    job = bench.Job(cells.cell("edfxtp_1"), "tt_025C_1v80_sp", tmp_path)
    monkeypatch.setattr(constraint_layout, "PRESET_HOLD_S", 1.0e-9)
    monkeypatch.setattr(constraint_layout, "DATA_GAP_S", 0.3e-9)
    arc = job.cell.constraint_arc("setup_DE")
    point = moved_late("d", 0.1e-9)(job, arc, "rise", 0, (0.02, 0.54), Thresholds(), 0.4 * NS, 1 * PS)
    for variant in point["variants"]:
        d_move = float(variant["fixed_pwl"]["d"].split()[2])
        de_settled = float(variant["data_pwl"].split()[4])
        assert d_move == pytest.approx(de_settled + 0.1e-9, abs=1e-15)
        assert d_move > float(point["clock_start"]) - 3.0e-9


def test_every_rail_combination_up_to_three_islands():
    assert history.histories(()) == [()]
    assert history.histories((("n1",),)) == [((("n1",), 0),), ((("n1",), 1),)]
    combinations = history.histories((("n1",), ("n2", "n3"), ("n4",)))
    assert len(set(combinations)) == 8
    with pytest.raises(history.HistoryError, match="4 floating islands"):
        history.histories((("n1",), ("n2",), ("n3",), ("n4",)))


def test_switch_sources_have_plain_names():
    assert history.source_name("a_592_47#", 1) == "hist_a_592_47_1"
    assert history.source_name("A_1077_413", 0) == "hist_a_1077_413_0"


def floating(name):
    cell = cells.cell(name)
    subcircuit = netlist.read_subcircuit(FIXTURES / f"{cell.full_name}.spice", cell.full_name)
    return history.Floating(cell, subcircuit)


# dfrtp_4's a_639_47 and a_805_47 float together, joined by a device that is on (X0), so they are
# started as one island
@pytest.mark.parametrize("name, group, edge, stored, held, islands", [
    ("dfxtp_1", "setup_D", "rise", 0, False, (("a_592_47",),)),
    ("dfxtp_1", "hold_D", "fall", 0, False, (("a_561_413",),)),
    ("edfxtp_1", "setup_DE", "rise", 1, False, (("a_1077_413",), ("a_1500_413",), ("a_381_47",))),
    ("dfrtp_4", "recovery_RESET_B", "rise", 0, True, (("a_1462_47",), ("a_639_47", "a_805_47"))),
    ("dfrtp_4", "removal_RESET_B", "rise", 0, False, (("a_1462_47",), ("a_639_47", "a_805_47"))),
    ("dlxtn_2", "setup_D", "fall", 1, False, (("a_663_47",),)),
])
def test_floating_islands_before_the_measured_edges(name, group, edge, stored, held, islands):
    model = floating(name)
    arc = model.cell.constraint_arc(group)
    plan, = [plan for plan in logic.clocked_plans(model.cell, arc, edge) if plan.stored == stored]
    assert model.clocked(arc, plan, edge, held) == islands


def test_an_island_is_started_at_one_rail(tmp_path):
    point = laid_out(tmp_path, "dfrtp_4", "removal_RESET_B", "rise", (0.04, 0.04))
    base = point["variants"][0]
    forced = [variant for variant in point["variants"] if variant["forced"] and variant["base_key"] == base["key"]]
    assert len(forced) == 4
    for variant in forced:
        levels = {source.rsplit("_", 1)[0]: source.rsplit("_", 1)[1] for source in variant["history"]}
        assert levels["hist_a_639_47"] == levels["hist_a_805_47"]


def test_a_hold_history_measures_its_own_relaxed_delay_and_a_setup_history_keeps_its_base(tmp_path):
    setup = laid_out(tmp_path, "dfxtp_1", "setup_D", "rise", (0.04, 0.04))
    hold = laid_out(tmp_path, "dfxtp_1", "hold_D", "rise", (0.04, 0.04))
    assert [variant.get("relaxed_from") for variant in setup["variants"]] == [None, 0, 0]
    assert all("relaxed_from" not in variant for variant in hold["variants"])


def laid_out(tmp_path, name, group, edge, slews):
    job = bench.Job(cells.cell(name), "tt_025C_1v80", tmp_path)
    arc = job.cell.constraint_arc(group)
    return constraint_layout.clocked_point(job, arc, edge, 0, *slews, Thresholds(), 0.1 * NS, 1 * PS,
                                           floating=floating(name))


def pwl_times(pwl):
    return [float(value) for value in pwl.split()[0::2]]


@pytest.mark.parametrize("slews", [(0.01, 0.01), (1.5, 0.01), (0.01, 1.5)])
def test_flop_history_switch_closes_after_the_preset_and_opens_before_the_first_edge(tmp_path, slews):
    point = laid_out(tmp_path, "dfxtp_1", "setup_D", "rise", slews)
    assert [variant["key"] for variant in point["variants"]] == ["q0", "q0f0", "q0f1"]
    base, *forced = point["variants"]
    assert [variant["relaxed_from"] for variant in forced] == [0, 0]
    assert point["history_sources"] == [("hist_a_592_47_0", "a_592_47", "vgnd"),
                                        ("hist_a_592_47_1", "a_592_47", "vpwr")]
    # the clock's preset pulse has fallen by its fifth point
    clock = pwl_times(base["fixed_pwl"].pop("clk"))[4]
    settled = max([clock] + [time for pwl in base["fixed_pwl"].values() for time in pwl_times(pwl)])
    settled = max(settled, pwl_times(base["data_pwl"].split(" $&")[0])[-1])
    first_edge = float(point["clock_time"]) - float(point["x_max"])
    for variant, rail in zip(forced, (0, 1)):
        (source, control), = variant["history"].items()
        assert source == f"hist_a_592_47_{rail}"
        times = pwl_times(control)
        assert control.split()[1::2] == ["0", "0", "1.8", "1.8", "0"]
        assert times[1] > settled
        assert times[-1] < first_edge


def test_latch_history_switch_is_closed_from_the_operating_point(tmp_path):
    point = laid_out(tmp_path, "dlxtn_2", "setup_D", "fall", (0.04, 0.04))
    _, forced = point["variants"][0], point["variants"][1:]
    for variant in forced:
        control, = variant["history"].values()
        assert control.split()[:2] == ["0", "1.8"]
        assert pwl_times(control)[-1] < constraint_layout.PRESET_START_S


def test_enable_flop_probes_both_stored_values_at_every_rail_combination(tmp_path):
    point = laid_out(tmp_path, "edfxtp_1", "setup_DE", "rise", (0.02, 0.54))
    keys = [variant["key"] for variant in point["variants"]]
    assert len(keys) == len(set(keys)) == 2 + 2 * 8
    assert sum(variant["forced"] for variant in point["variants"]) == 16
    assert len(point["history_sources"]) == 2 * 6


# The switch leaves the node at its rail once it opens, from wherever the layout's own history left it
@pytest.mark.ngspice
@pytest.mark.parametrize("slews", [(0.01, 0.01), (0.04, 0.04), (1.5, 0.01), (0.01, 1.5)])
def test_history_switch_starts_the_node_at_each_rail(tmp_path, slews):
    job = written_job(tmp_path, "dfxtp_1", "tt_025C_1v80")
    subcircuit, shifts = bench.load_netlists(job)
    arc = job.cell.constraint_arc("setup_D")
    point = constraint_layout.clocked_point(job, arc, "rise", 0, *slews, Thresholds(), 0.1 * NS, 1 * PS,
                                            floating=history.Floating(job.cell, subcircuit))
    controls = [pwl_times(control) for variant in point["variants"] for control in variant["history"].values()]
    held, opened = controls[0][2] + constraint_layout.HISTORY_ON_S / 2, controls[0][-1]
    context = bench.deck_context(job, "history", subcircuit, shifts, [point], tolerance_set="probe")
    environment = decks._environment.overlay(loader=jinja2.ChoiceLoader([
        jinja2.FileSystemLoader(str(CASES / "history")), jinja2.FileSystemLoader(str(decks.DECK_DIR))]))
    deck = environment.get_template("node.sp.j2").render(node="a_592_47", held=f"{held:.6e}",
                                                         opened=f"{opened + 5e-12:.6e}", **context)
    keys = [variant["key"] for variant in point["variants"]]
    names = [f"{key}.{time}" for key in keys for time in ("held", "opened")]
    values = ngspice.run(deck, "history", tmp_path / "runs", tmp_path / "cache", names)
    assert values["q0f0.held"] == pytest.approx(0, abs=0.001)
    assert values["q0f1.held"] == pytest.approx(1.8, abs=0.001)
    assert values["q0f0.opened"] == pytest.approx(0, abs=0.01)
    assert values["q0f1.opened"] == pytest.approx(1.8, abs=0.01)
    assert 0.1 < values["q0.held"] < 1.7


def test_no_workers_fails(tmp_path):
    job = written_job(tmp_path, "dfxtp_1", "tt_025C_1v80")
    arc = job.cell.constraint_arc("setup_D")
    with pytest.raises(bench.CharacterizationError, match="0 workers"):
        constraint.search(job, arc, [(0.04, 0.04)], {}, Thresholds(), "none", workers=0)


# One session a data edge gives the values of one session for both, to within the search's resolution:
# the combined deck also holds the other edge's switches, which move the relaxed delay by about 0.02 ps
@pytest.mark.ngspice
def test_a_session_for_each_edge_finds_the_same_values(tmp_path):
    job = written_job(tmp_path, "dfxtp_1", "tt_025C_1v80")
    arc = job.cell.constraint_arc("hold_D")
    points = [(0.04, 0.04), (0.04, 0.15)]
    seeds = {(edge, point): (-30 * PS, 2 * PS) for edge in arc.edges for point in points}
    together = constraint.search(job, arc, points, seeds, kit_thresholds(), "together")
    apart = constraint.search(job, arc, points, seeds, kit_thresholds(), "apart", workers=2)
    for point in points:
        assert apart[point].keys() == together[point].keys()
        for edge in arc.edges:
            assert apart[point][edge] == pytest.approx(together[point][edge], abs=constraint.SEARCH_RESOLUTION_S)
            relaxed = f"{edge}_relaxed_q{1 if edge == 'rise' else 0}"
            assert apart[point][relaxed] == pytest.approx(together[point][relaxed], abs=0.05 * PS)
    assert sorted(path.name for path in job.run_dir(arc.group).iterdir() if path.is_dir()) == ["fall", "rise"]


# A block of points and an edge make a session and a run folder of their own
@pytest.mark.ngspice
def test_a_session_for_each_block_and_edge_finds_the_same_values(tmp_path):
    job = written_job(tmp_path, "dfxtp_1", "tt_025C_1v80")
    arc = job.cell.constraint_arc("hold_D")
    points = [(0.04, 0.04), (0.15, 0.04)]
    seeds = {(edge, point): (-30 * PS, 2 * PS) for edge in arc.edges for point in points}
    together = constraint.search(job, arc, points, seeds, kit_thresholds(), "together", workers=2)
    blocks = constraint.search(job, arc, points, seeds, kit_thresholds(), "blocks", workers=3,
                               blocks=[[points[1]], [points[0]]])
    for point in points:
        for edge in arc.edges:
            assert blocks[point][edge] == pytest.approx(together[point][edge], abs=constraint.SEARCH_RESOLUTION_S)
    folders = sorted(path.name for path in job.run_dir(arc.group).iterdir() if path.name.startswith("blocks"))
    assert folders == ["blocks_0_fall", "blocks_0_rise", "blocks_1_fall", "blocks_1_rise"]
    with pytest.raises(bench.CharacterizationError, match="do not partition"):
        constraint.search(job, arc, points, seeds, kit_thresholds(), "short", blocks=[[points[0]]])


# Both nets of dfrtp_4's joined island sit at the island's rail once its switches open
@pytest.mark.ngspice
def test_an_island_stays_at_its_rail_after_the_switches_open(tmp_path):
    job = written_job(tmp_path, "dfrtp_4", "tt_025C_1v80")
    subcircuit, shifts = bench.load_netlists(job)
    arc = job.cell.constraint_arc("removal_RESET_B")
    point = constraint_layout.clocked_point(job, arc, "rise", 0, 0.04, 0.04, Thresholds(), 0.1 * NS, 1 * PS,
                                            floating=history.Floating(job.cell, subcircuit))
    point["variants"] = [variant for variant in point["variants"] if variant["forced"]]
    control = pwl_times(next(iter(point["variants"][0]["history"].values())))
    context = bench.deck_context(job, "history", subcircuit, shifts, [point], tolerance_set="probe")
    environment = decks._environment.overlay(loader=jinja2.ChoiceLoader([
        jinja2.FileSystemLoader(str(CASES / "history")), jinja2.FileSystemLoader(str(decks.DECK_DIR))]))
    names = []
    for node in ("a_639_47", "a_805_47"):
        deck = environment.get_template("node.sp.j2").render(node=node, held=f"{control[2] + 50e-12:.6e}",
                                                             opened=f"{control[-1] + 5e-12:.6e}", **context)
        keys = [variant["key"] for variant in point["variants"]]
        values = ngspice.run(deck, f"island_{node}", tmp_path / "runs", tmp_path / "cache",
                             [f"{key}.opened" for key in keys])
        for variant in point["variants"]:
            level = 1 if f"hist_{node}_1" in variant["history"] else 0
            assert f"hist_{node}_{level}" in variant["history"]
            names.append(variant["key"])
            assert values[f"{variant['key']}.opened"] == pytest.approx(1.8 * level, abs=0.01), (node, variant["key"])
    assert len(names) == 2 * 8


def test_a_latch_switch_that_opens_after_the_first_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(constraint_layout, "LATCH_HISTORY_ON_S", 0.06e-9)
    with pytest.raises(history.HistoryError, match="opens after its first edge"):
        laid_out(tmp_path, "dlxtn_2", "setup_D", "fall", (0.04, 0.04))


def test_a_state_that_fights_fails_naming_the_cell_and_arc():
    model = floating("dfxtp_1")
    model.model = SwitchLevel(netlist.read_subcircuit(CASES / "netlists" / "contention.sp", "nokit_contention"))
    with pytest.raises(history.HistoryError, match="sky130_fd_sc_hd__dfxtp_1 probe: .*driven to both rails"):
        model.islands([{"A": 0, "B": 1}], "probe")
