import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from rageflop import cells
from rageflop.liberty.assemble import (AssemblyError, capacitance, check_delay_group, constraint_timing,
                                       internal_power, load_group)

CASES = Path(__file__).resolve().parents[1] / "cases" / "assemble"
VDD2 = 1.8 ** 2
LEAKAGE_W = 1e-6
DFF = cells.cell("dfxtp_1")


@pytest.fixture
def delay():
    return load_group(CASES, "delay")


def approx(table):
    return pytest.approx(np.array(table), rel=1e-9)


def test_case_values_all_differ(delay):
    for kind, count in (("energy", 24), ("charge", 24)):
        values = [abs(value) for point in delay["points"] for key, value in point["values"].items()
                  if key.split(".")[1].startswith(kind)]
        assert len(values) == len(set(values)) == count


def test_output_power(delay):
    entries = internal_power(DFF, delay, LEAKAGE_W)["outputs"]["Q"]
    assert len(entries) == 1
    output = entries[0]
    assert output["related_pin"] == "CLK"
    assert (output["index_1"], output["index_2"]) == ([0.01, 0.5], [0.0005, 0.03])
    assert output["rise_power"] == approx([
        [(2.31e-14 - 6.2e-15 - 0.0005e-12 * VDD2) * 1e12, (1.218e-13 - 6.4e-15 - 0.03e-12 * VDD2) * 1e12],
        [(2.96e-14 - 8.1e-15 - 0.0005e-12 * VDD2) * 1e12, (1.305e-13 - 8.3e-15 - 0.03e-12 * VDD2) * 1e12],
    ])
    assert output["fall_power"] == approx([
        [(1.87e-14 - 6.2e-15) * 1e12, (2.02e-14 - 6.4e-15) * 1e12],
        [(2.41e-14 - 8.1e-15) * 1e12, (2.63e-14 - 8.3e-15) * 1e12],
    ])


def test_input_power(delay):
    power = internal_power(DFF, delay, LEAKAGE_W)["inputs"]
    assert power["CLK"]["index_1"] == power["D"]["index_1"] == [0.01, 0.5]
    assert power["CLK"]["rise_power"] == approx([(6.2e-15 - 1e-6 * 1.23e-9) * 1e12, (8.1e-15 - 1e-6 * 2.05e-9) * 1e12])
    assert power["CLK"]["fall_power"] == approx([(5.3e-15 - 1e-6 * 1.23e-9) * 1e12, (7.2e-15 - 1e-6 * 2.05e-9) * 1e12])
    assert power["D"]["rise_power"] == approx([(3.1e-15 - 1e-6 * 4.6e-10) * 1e12, (4.4e-15 - 1e-6 * 1.226e-9) * 1e12])
    assert power["D"]["fall_power"] == approx([(2.7e-15 - 1e-6 * 4.7e-10) * 1e12, (3.9e-15 - 1e-6 * 1.236e-9) * 1e12])


def test_capacitance(delay):
    charges = capacitance(DFF, delay)
    clock_rise = (2.12e-15 + 2.05e-15 + 1.98e-15) / 3 / 1.8 * 1e12
    assert charges["CLK"] == approx((clock_rise, 2.03e-15 / 1.8 * 1e12))
    assert charges["D"] == approx((1.61e-15 / 1.8 * 1e12, 1.57e-15 / 1.8 * 1e12))


# several benches: a clear arc, a gate with no still state, and means over side states

def event(label, pin, edge, output=None):
    return dict(label=label, pin=pin, edge=edge, output=output)


def group(benches, values, arcs=(("Q", "RESET_B"),), index_2=(0.0005,)):
    return dict(index_1=[0.01], index_2=list(index_2), benches=benches,
                arcs=[dict(pin=pin, related_pin=related) for pin, related in arcs],
                points=[dict(index_1=0.01, index_2=index_2[0], values=values)])


CLEAR_BENCHES = [
    dict(name="a1s0", arc=0, events=[event("q_fall", "RESET_B", "fall", "fall"), event("reset_b_rise", "RESET_B", "rise"),
                                     event("reset_b_fall", "RESET_B", "fall")]),
    dict(name="a1s1", arc=0, events=[event("q_fall", "RESET_B", "fall", "fall"), event("reset_b_rise", "RESET_B", "rise"),
                                     event("reset_b_fall", "RESET_B", "fall")]),
]
CLEAR_VALUES = {
    "a1s0.energy_q_fall": 9.0e-15, "a1s0.energy_reset_b_rise": 2.0e-15, "a1s0.energy_reset_b_fall": 3.0e-15,
    "a1s1.energy_q_fall": 12.0e-15, "a1s1.energy_reset_b_rise": 2.4e-15, "a1s1.energy_reset_b_fall": 4.0e-15,
    "a1s0.window_q_fall": 1e-9, "a1s0.window_reset_b_rise": 2e-9, "a1s0.window_reset_b_fall": 3e-9,
    "a1s1.window_q_fall": 1e-9, "a1s1.window_reset_b_rise": 4e-9, "a1s1.window_reset_b_fall": 5e-9,
    "a1s0.charge_q_fall": 3.6e-15, "a1s0.charge_reset_b_rise": -3.9e-15, "a1s0.charge_reset_b_fall": 3.3e-15,
    "a1s1.charge_q_fall": 3.0e-15, "a1s1.charge_reset_b_rise": -4.5e-15, "a1s1.charge_reset_b_fall": 2.7e-15,
}
RESET_CELL = cells.Cell("nokit_1", ["RESET_B"], ["Q"], None, None, {"Q": "IQ"}, [], [])


def test_clear_arc_power_subtracts_its_own_bench_and_averages_side_states():
    power = internal_power(RESET_CELL, group(CLEAR_BENCHES, CLEAR_VALUES), 1e-7)
    (entry,) = power["outputs"]["Q"]
    assert entry["related_pin"] == "RESET_B"
    assert "rise_power" not in entry
    assert entry["fall_power"] == approx([[((9.0e-15 - 3.0e-15) + (12.0e-15 - 4.0e-15)) / 2 * 1e12]])
    assert power["inputs"]["RESET_B"]["rise_power"] == approx(
        [((2.0e-15 - 1e-7 * 2e-9) + (2.4e-15 - 1e-7 * 4e-9)) / 2 * 1e12])
    assert power["inputs"]["RESET_B"]["fall_power"] == approx(
        [((3.0e-15 - 1e-7 * 3e-9) + (4.0e-15 - 1e-7 * 5e-9)) / 2 * 1e12])


def test_capacitance_averages_every_edge_of_the_pin():
    charges = capacitance(RESET_CELL, group(CLEAR_BENCHES, CLEAR_VALUES))
    assert charges["RESET_B"] == approx(((3.9e-15 + 4.5e-15) / 2 / 1.8 * 1e12,
                                         (3.6e-15 + 3.3e-15 + 3.0e-15 + 2.7e-15) / 4 / 1.8 * 1e12))


def test_output_with_no_still_state_subtracts_leakage_over_its_window():
    gate = cells.Cell("nokit_1", ["A"], ["X"], None, None, {"X": "A"}, [], [])
    benches = [dict(name="a0s0", arc=0, events=[event("x_rise", "A", "rise", "rise"), event("x_fall", "A", "fall", "fall")])]
    values = {"a0s0.energy_x_rise": 8e-15, "a0s0.energy_x_fall": 5e-15, "a0s0.window_x_rise": 2e-9,
              "a0s0.window_x_fall": 3e-9, "a0s0.charge_x_rise": -1e-15, "a0s0.charge_x_fall": 1.1e-15}
    delay = group(benches, values, arcs=(("X", "A"),), index_2=(0.002,))
    power = internal_power(gate, delay, 1e-6)
    (entry,) = power["outputs"]["X"]
    assert entry["rise_power"] == approx([[(8e-15 - 1e-6 * 2e-9 - 0.002e-12 * VDD2) * 1e12]])
    assert entry["fall_power"] == approx([[(5e-15 - 1e-6 * 3e-9) * 1e12]])
    # no edge of A leaves X still, so A has no power of its own
    assert power["inputs"] == {}


def test_arc_without_a_bench_fails():
    delay = group(CLEAR_BENCHES, CLEAR_VALUES, arcs=(("Q", "RESET_B"), ("Q", "CLK")))
    with pytest.raises(AssemblyError, match="no bench of Q from CLK"):
        internal_power(RESET_CELL, delay, 1e-7)


def test_missing_bench_value_names_it():
    values = dict(CLEAR_VALUES)
    del values["a1s1.energy_reset_b_fall"]
    with pytest.raises(AssemblyError, match=r"no a1s1\.energy_reset_b_fall at 0\.01 ns and 0\.0005 pF"):
        internal_power(RESET_CELL, group(CLEAR_BENCHES, values), 1e-7)


def test_pin_without_edges_has_no_capacitance():
    cell = cells.Cell("nokit_1", ["RESET_B", "D"], ["Q"], None, None, {"Q": "IQ"}, [], [])
    with pytest.raises(AssemblyError, match="no rise edge of D"):
        capacitance(cell, group(CLEAR_BENCHES, CLEAR_VALUES))


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["arcs"].reverse(), "are not the catalogue's"),
    (lambda data: data["arcs"][0]["tables"].pop("fall_transition"), "has no fall_transition table"),
    (lambda data: data.pop("benches"), "has no benches"),
])
def test_delay_group_must_match_the_catalogue(damage, message):
    cell = cells.cell("dfrtp_4")
    data = dict(index_1=[0.01], index_2=[0.0005], benches=[], points=[], arcs=[
        dict(pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type, timing_sense=arc.timing_sense,
             tables={f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}": [[0.1]]
                     for edge in arc.edges for kind in ("cell", "transition")})
        for arc in cell.delay_arcs])
    check_delay_group(cell, data)
    damage(data)
    with pytest.raises(AssemblyError, match=message):
        check_delay_group(cell, data)


def test_pulse_width_is_placed_as_a_one_dimensional_table():
    arc = cells.cell("dfrtp_4").constraint_arc("width_RESET_B")
    timing = constraint_timing(arc, dict(index_1=[0.01, 1.5], tables={"fall": [0.2, 0.4]}))
    assert timing == dict(related_pin="RESET_B", timing_type="min_pulse_width", index_1=[0.01, 1.5],
                          fall_constraint=[0.2, 0.4])


def test_constraint_group_without_an_edge_of_its_arc_fails():
    arc = cells.cell("dfxtp_1").constraint_arc("setup_D")
    with pytest.raises(AssemblyError, match="setup_D has no fall table"):
        constraint_timing(arc, dict(index_1=[0.01, 1.5], index_2=[0.01, 1.5], tables={"rise": [[1, 2], [3, 4]]}))


def test_when_of_a_constraint_arc_stays_out_of_the_file():
    arc = cells.cell("sdfxtp_1").constraint_arc("setup_SCD")
    tables = {"rise": [[1, 2], [3, 4]], "fall": [[5, 6], [7, 8]]}
    timing = constraint_timing(arc, dict(index_1=[0.01, 1.5], index_2=[0.01, 1.5], tables=tables))
    assert arc.when == "SCE"
    assert "when" not in timing and timing["index_2"] == [0.01, 1.5]


def test_missing_group_raises(tmp_path):
    with pytest.raises(AssemblyError, match="setup_D.json is missing"):
        load_group(tmp_path, "setup_D")


def test_group_with_residual_misses_raises(tmp_path):
    data = json.loads((CASES / "delay.json").read_text())
    data["residual"] = [
        dict(point=[0.255, 0.03], metric="a0.cell_rise", measured=4.1e-10, interpolated=4.0e-10),
        dict(point=[0.01, 0.01525], metric="a0.cell_fall", measured=3.0e-10, interpolated=3.3e-10),
    ]
    (tmp_path / "delay.json").write_text(json.dumps(data))
    with pytest.raises(AssemblyError, match=r"still misses at \[0\.01, 0\.01525\] \(a0\.cell_fall\)"):
        load_group(tmp_path, "delay")


def test_case_loads_unchanged(tmp_path):
    shutil.copy(CASES / "delay.json", tmp_path / "delay.json")
    assert load_group(tmp_path, "delay") == json.loads((CASES / "delay.json").read_text())


@pytest.mark.parametrize("content", [b"{\"group\": ", b"\xff\xfe\x00garbled"])
def test_garbled_group_names_the_file(tmp_path, content):
    (tmp_path / "delay.json").write_bytes(content)
    with pytest.raises(AssemblyError, match=r"delay\.json is not a table group"):
        load_group(tmp_path, "delay")
