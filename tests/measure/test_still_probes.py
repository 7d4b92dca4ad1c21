import jinja2
import pytest

from rageflop import cells
from rageflop.measure import bench, constraint_layout
from rageflop.measure.stimulus import Thresholds
from rageflop.spice import decks, ngspice
from tests.measure.test_search import CASES

VDD = 1.8
LIMIT = constraint_layout.STILL_SHARE * VDD
CELL_BENCH = decks._environment.overlay(loader=jinja2.ChoiceLoader([
    jinja2.FileSystemLoader(str(CASES / "glitch")), jinja2.FileSystemLoader(str(decks.DECK_DIR))]))
PROBES = """{% extends "cell_bench.sp.j2" %}
{% from "probe.sp.j2" import probe %}
{% from "judge.sp.j2" import judge %}
{% block control %}
let t_1 = 0
let t_2 = 0
let x = {{ x }}
let excursion = 0
let back = 0
let vstate = 0
let vg = 0
{% for variant in variants %}
{{ probe(point, variant) }}
{{ judge(point, 0) }}
echo "v{{ loop.index0 }}.state = $&vstate"
echo "v{{ loop.index0 }}.excursion = $&excursion"
{% endfor %}
{% endblock %}
"""


def still_point(tmp_path, name, group, edge):
    job = bench.Job(cells.cell(name), "tt_025C_1v80", tmp_path)
    arc = job.cell.constraint_arc(group)
    assert arc.criteria[edge] == cells.STILL
    return job.cell, constraint_layout.constraint_point(job, arc, edge, 0, (0.04, 0.04), Thresholds(), 0.0, 1e-12)


def output(stored, loaded_at, glitch_at, height):
    """Q at its stored level from loaded_at (from the start for None), with a 100 ps pulse of the given
    height towards the other rail from glitch_at."""
    rail, away = stored * VDD, (VDD - height if stored else height)
    start = f"0 {rail:g}" if loaded_at is None else f"0 {(1 - stored) * VDD:g} {loaded_at:.6e} {(1 - stored) * VDD:g} " \
                                                     f"{loaded_at + 50e-12:.6e} {rail:g}"
    return f"{start} {glitch_at:.6e} {rail:g} {glitch_at + 50e-12:.6e} {away:g} {glitch_at + 100e-12:.6e} {rail:g}"


def probed(tmp_path, cell, point, outputs):
    """State and excursion of each variant of the point, with Q drawn by the given waveforms."""
    variants = [dict(variant, fixed_pwl={**variant["fixed_pwl"], "q": pwl})
                for variant in point["variants"] for pwl in outputs[variant["stored"]]]
    deck = CELL_BENCH.from_string(PROBES).render(point=dict(point, output="q"), variants=variants,
                                                 x=point["x_max"], inputs=[pin.lower() for pin in cell.inputs])
    expect = [f"v{index}.{item}" for index in range(len(variants)) for item in ("state", "excursion")]
    values = ngspice.run(deck, "still", tmp_path / "runs", tmp_path / "cache", expect)
    return [(variant["stored"], values[f"v{index}.state"], values[f"v{index}.excursion"])
            for index, variant in enumerate(variants)]


# edfxtp_1 with DE falling before CLK and D unequal to Q: Q is loaded by the preset pulse before the
# window and must keep that value through the clock edge
@pytest.mark.ngspice
def test_de_falling_setup_judges_a_glitch_of_either_stored_value_at_a_tenth_of_the_swing(tmp_path):
    cell, point = still_point(tmp_path, "edfxtp_1", "setup_DE", "fall")
    window, clock = float(point["window_start"]), float(point["clock_time"])
    loaded = window - 1.5e-9
    heights = (LIMIT - 0.0001, LIMIT + 0.0001)
    outputs = {stored: [output(stored, loaded, clock + 0.2e-9, height) for height in heights] for stored in (0, 1)}
    results = probed(tmp_path, cell, point, outputs)
    assert [(stored, state) for stored, state, _ in results] == [(0, 1), (0, 2), (1, 1), (1, 2)]
    assert [excursion for _, _, excursion in results] == pytest.approx([*heights, *heights], abs=1e-6)


@pytest.mark.ngspice
def test_de_falling_setup_leaves_out_the_preset_load_before_the_window(tmp_path):
    cell, point = still_point(tmp_path, "edfxtp_1", "setup_DE", "fall")
    window = float(point["window_start"])
    # the full-swing load ends 0.5 ns before the window, a pulse at the limit starts 0.1 ns into it
    outputs = {stored: [output(stored, window - 0.55e-9, window + 0.1e-9, LIMIT + 0.0001)] for stored in (0, 1)}
    assert [state for _, state, _ in probed(tmp_path, cell, point, outputs)] == [2, 2]
    outputs = {stored: [output(stored, window - 0.55e-9, window + 0.1e-9, 0.0)] for stored in (0, 1)}
    assert [state for _, state, _ in probed(tmp_path, cell, point, outputs)] == [1, 1]


# dlxtn_2 with D moving after GATE_N rises: the open latch holds Q at the old D from the start
@pytest.mark.ngspice
@pytest.mark.parametrize("edge, stored", [("rise", 0), ("fall", 1)])
def test_latch_hold_judges_a_glitch_at_a_tenth_of_the_swing(tmp_path, edge, stored):
    cell, point = still_point(tmp_path, "dlxtn_2", "hold_D", edge)
    assert [variant["stored"] for variant in point["variants"]] == [stored]
    clock = float(point["clock_time"])
    heights = (LIMIT - 0.0001, LIMIT + 0.0001, VDD)
    results = probed(tmp_path, cell, point, {stored: [output(stored, None, clock + 0.2e-9, height)
                                                      for height in heights]})
    assert [state for _, state, _ in results] == [1, 2, 2]
    assert [excursion for _, _, excursion in results] == pytest.approx(heights, abs=1e-6)
